Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, and the faults
below were shown with a failing case each. R1 to R12 come from the first review of the
plan. S1 to S6 come from a second reading of the plan and the specification. R13 to R16
and the reopened R6 come from a review of the channel's netlists, records and waveforms,
D1 to D4 from a review of the plan's second stage, and D5 from a review of its third
stage. R17 to R23 come from a release review of the built channel, F1 to F5 from a review
of the plan's fourth stage, R24 to R26 from a review of the release run, and P1 from a
review of the power row. The last column names the test or run that covers each fault, and
says where that run is not made yet. Records outside CI are in ``doc/records-*.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - P-side aux amps held the cascode source at VDD - 0.2 V. At ss_cold and 1.08 V the
       output window was 0.40 to 0.78 V, so the swing was about 260 mV against 400 mV.
     - critical
     - vrp at VDD - Vdsat,p - 30 mV from a replica, and vcmo at the middle of the replica's
       window.
     - gm_ac (swing_mv) and droop at every corner in CI. The operating-point table of the Gm
       stack, with vds - vdsat of every device, is in ``doc/records-core.md``.
   * - R2
     - A fixed input common mode of 0.75 V with V_X at 0.3 V drives the input pair into
       triode at ff_hot and starves the tail at ss_cold.
     - critical
     - vicm, vrn and vcmo come from replicas in zardi_bias and track Vth. The squarer follows
       vicm.
     - Operating-point table at ss_cold, ff_hot and ff 85 C 1.08 V (``benches/gm_op.sp``,
       outside CI, in ``doc/records-core.md``); gm_ac at every corner in CI.
   * - R3
     - A swing row read as "centred on vcm" passes a cell that clips at 260 mV of unipolar
       output.
     - major
     - swing_mv is the largest vod reached from zero with both outputs symmetric about vcmo.
     - gm_ac prints the gain at each vod step from 0 to 400 mV.
   * - R4
     - The top-plate switch opened on the edge that turned the reset gates on, and the DAC
       reset opened on the edge that closed the input switches. A 20 ps overlap loses 13 LSB.
     - critical
     - Integrator reset turns on at 55 ns after the input switches open. Gate-delay
       non-overlap in zardi_drv wherever one switch opens and another closes on a node.
     - channel prints the delays between the gate crossings. The 30 ps skew runs at
       ss_cold and ff_hot (``make channel-skew``, ``doc/records-timing.md``) keep every
       code with top late, and with top early code_err moves by 0.17 and 0.12 LSB, over
       the 0.1 LSB allowed, because the delayed reset release shortens a window that starts
       in a pulse. That miss is listed in ``signoff/pending``.
   * - R5
     - With the bottom plates on the integrator until 55 ns the LSB resolves near 134 ns at
       ss_cold, after a 130 ns latch.
     - major
     - Half-cycle timing, code and valid at 135 ns, DAC reset 135 to 140 ns.
     - sar_tb checks the edge order. The ss_cold channel run 0.3 LSB from a code edge
       (``make channel-edge``) is in ``doc/records-timing.md``.
   * - R6
     - v_held read at the clock edge is 1.15 LSB off after a 150 ps driver delay, because the
       output ramps 1 LSB in 130 ps during a pulse.
     - major
     - v_held is read when the top-plate gate crosses mid-supply, and the window ends in a
       pulse gap.
     - channel (code_err_lsb) at every corner. Reopened below: at the other pulse phase the
       DAC's input path lagged the ramp.
   * - R7
     - A 50 ns window held 23.3 or 26.7 ns of pulse, and a +30 % Gm/C spread then clipped the
       8/8 level above code 255.
     - major
     - The bench phases the pulses so every window holds exactly 25 ns. Gm/C spread budget
       of +30 %.
     - channel (range_top, code_top at most 239) at every corner. The channel at ss and tt,
       -20 C with bcs passives (``make crossings``, ``doc/records-crossings.md``) reads
       code 227 at 8/8.
   * - R8
     - A 100 ohm reset gate leaves 1 to 2 LSB at release, and a transmission gate at vcm
       barely conducts at ss_cold and 1.08 V.
     - major
     - The residual is a gain error below 2 % at a pulse peak. Every switch conducts at its
       signal level at ss_cold and 1.08 V.
     - Conductance sweep of each switch from 0.45 to 0.85 V at ss_cold and 1.08 V
       (``benches/switch_sweep.sp``, outside CI, in ``doc/records-dac.md``). The channel at
       two pulse phases is the run of R6.
   * - R9
     - A small input pair has 3.4 mV of offset sigma, 22 LSB held, so a low sample clips
       the 1/8 level.
     - major
     - Held offset at most 20 LSB at 3 sigma, about 25 um2 per input device. Zero input reads
       a small code, clamped at 0.
     - inl_mismatch (5 samples) in CI. The model's 200-sample run waits for the model.
   * - R10
     - The start-up bench read the CM with the reset gates on, so a latched boost or CMFB
       state passed. The logic's reset state was undefined.
     - major
     - startup holds the reset through the ramp and releases it for one zero-input window.
       rst_n holds integrator and DAC in reset, and the first valid comes from the first
       whole window.
     - startup at every corner and sar_reset in CI. The stuck-vcmfb run
       (``benches/startup_stuck.sp``, ``make crossings``) withholds cm_err_mv at the three
       corners and the six crossings, as it must.
   * - R11
     - A 1.14 x 1.14 um MIM is under the 1.30 um2 of rule MIM.f.
     - minor
     - 1.15 x 1.15 um unit.
     - signoff's DRC of the drawn core (``signoff/zardi_core.toml``).
   * - R12
     - 1 % Gm linearity needs about 140 uW in the Gm branch, and 11 channel runs fit 30
       minutes only below about 8 minutes each.
     - minor
     - Budgets raised to about 255 uW in all. One channel run is timed first, at most 6
       minutes.
     - channel (power_uw) at tt. The CPU time of one channel run is in
       ``doc/design_notes.md``.
   * - S1
     - The eight levels applied in rising order let a slow memory or droop trend fit the
       endpoint line, so INL hides it.
     - major
     - The channel applies a zero window first and then the levels in the order 4, 8, 1,
       5, 2, 7, 3, 6. INL is an endpoint fit of code against level.
     - channel (inl_lsb) at every corner.
   * - S2
     - No row bounded the codes at the ends of the sweep, so a gain or offset that pushes
       the 8/8 level into code 255 or the 1/8 level into code 0 passed until it clipped. With
       20 % Gm/C spread and 15 LSB of offset, 192 x 1.2 + 15 = 245 and 24 x 0.8 - 15 = 4
       must both stay within codes 1 to 254.
     - major
     - Project rows range_top (code of the 8/8 level at most 239) and range_bottom (code of
       the 1/8 level at least 16).
     - channel (code_top, code_bottom) at every corner.
   * - S3
     - A start-up bench that reads only the output CM passes when an aux loop has latched
       or a branch is starved, because the CMFB alone can hold the CM.
     - major
     - startup withholds cm_err_mv unless every aux sense node is within 50 mV of its
       reference and both branch currents are within 20 % of design.
     - startup (project rows startup_aux and startup_branch) at every corner.
   * - S4
     - code_err with "the DAC offset removed" cancels any common offset of the converter,
       so a shifted transfer passes.
     - major
     - code_err is computed directly as abs(code + 0.5 - v_held / LSB) with 0 mV at the
       bottom of code 0.
     - channel (code_err_lsb), with its known-answer tests in ``tests/``.
   * - S5
     - Before the rejoin the output runs on C_int alone, where the CMFB loop has less load
       and less phase margin than with the DAC joined.
     - major
     - cmfb_loop runs with the DAC joined and with C_int alone and prints the lower margin.
     - cmfb_loop (pm_deg) at every corner.
   * - S6
     - The plan gave tsel to zardi_sar and to the DAC, and no run showed the test path.
     - minor
     - zardi_dac alone decodes tsel and zardi_sar has no tsel. The channel adds one
       conversion with tsel high and atp - atn = 150 mV, which must read code 96.
     - channel (project row test_path, tsel_err_lsb at most 1).
   * - R6 (again)
     - With the pulse train moved by half a pulse period, every window ends in a pulse and
       code_err was 1.42 LSB at tt, because the DAC's input path (about 0.45 ns) lags a ramp
       of 1 LSB per 130 ps.
     - major
     - The Gm cell's inputs are shorted at 50 ns and the top plates open at 55 ns, so the
       output is still when it is sampled (D3). zardi_drv chains the gate lines of the
       55 ns edge, and the comparator is clocked only while the top plates are open.
     - function_phase (channel_phase, code_err_lsb at most 1) at every corner, and sar_tb
       for the new order.
   * - R13
     - 30 mV of full scale held 236 mV at code 151 at tt against 300 mV at code 192, because
       each output carried about 3.7 pF.
     - major
     - Smaller reset gate (40/80 um, since the inputs are shorted through the reset), a
       narrower DAC input path and C_int units of 15.9 um, sized on the extracted core.
     - full_scale (code of 8/8 at tt from 182 to 202) and rejoin_peak (at most 400 mV) at
       every corner in CI.
   * - R14
     - The startup bench left out the 2 pF of vcmo decoupling, and with it the first
       window at ss_cold ended with vcmo at 0.40 V and both outputs at 0.11 V.
     - major
     - The startup bench carries the bias, the DAC and the analog top's wiring. The vcmo
       divider is 25 kohm with its decoupling in zardi_bias, and rst_n must stay low for
       1.1 us after the supply is up (README timing).
     - startup, startup_aux and startup_branch at every corner in CI; startup_stuck at
       every corner and crossing (``make crossings``). At the bcs and wcs crossings the
       output CM error reaches 38 mV, which is listed in ``signoff/pending``.
   * - R15
     - Five mismatch samples gave 1/8 codes from 8 to 30, about 8 LSB sigma of held offset,
       and the test path read up to 4.5 LSB off.
     - major
     - The held_offset bench splits the offset by block. Input pair 140 um2 a device,
       PMOS sources at L = 1.2 um, charge dummies on the input short.
     - held_offset (30 samples, 3 sigma at most 15 LSB) and converter_offset (30 samples,
       3 sigma at most 8 LSB) in CI. held_offset stays listed with its attempts.
   * - R16
     - The input devices sat at their saturation edge (vds - vdsat from -12 to +29 mV).
     - minor
     - vicm's replica is scaled to the 0.7 um input device, which now sits 9 to 72 mV
       inside saturation over the corners (38 mV at tt).
     - The operating-point table of the Gm stack in ``doc/records-core.md``
       (``benches/gm_op.sp``, schematic).
   * - D1
     - The startup guard and gm_lin read device currents inside the core, which an extracted
       netlist renumbers, so both runs would be void once the core is drawn.
     - critical
     - Each Gm branch has its own supply pin (vdd_a, vdd_b), joined in zardi_afe, and gm_lin
       reads the output currents with the outputs held.
     - startup and gm_lin on the extracted core at every corner in CI.
   * - D2
     - With C_before / C_total near 0.70, the 8/8 peak before the rejoin reaches 400 mV at
       +17 % Gm/C, while the plan allowed +30 %.
     - major
     - One Gm/C spread budget of +17 % and -10 % from tt over corners and crossings.
     - rejoin_peak and range_top at every corner in CI, and the channel at every crossing
       (``doc/records-crossings.md``).
   * - D3
     - Sizing the DAC input path cannot close the pulse phase without undoing the
       full-scale fix.
     - major
     - The Gm current stops at 50 ns and the top plate opens at 55 ns.
     - function_phase at every corner in CI.
   * - D4
     - The input pair alone gave 17 LSB of held offset at 3 sigma at 38.5 um2 a device.
     - major
     - 140 um2 a device, with the PMOS sources and the aux amplifiers budgeted, and the
       loops checked again.
     - held_offset, boost_pm and cmfb_pm at every corner in CI.
   * - D5
     - adc_dnl would read 256 nominal units from the netlist in every sample, because
       the mismatch exists only as the header's seed; DNL would be zero whatever the
       array.
     - major
     - Each sample's bit weights are measured in an ngspice run under its own header,
       from the carry steps between adjacent codes, and the DNL over all 256 codes comes
       from the converter model (nominal units read 0.004 LSB).
     - dnl over 20 fixed-seed samples at every corner in CI;
       ``tests/test_converter.py::test_two_seeds_give_two_arrays``; the planted fault
       dac_unit_missing fails dnl.
   * - R17
     - The converter read about half an LSB high: code_err was 0.91 LSB at tt and 1.28 and
       1.13 LSB at ss and tt, -20 C, bcs, where the function limit was missed and not
       listed.
     - major
     - The DAC bench separates offset, bit weights and carry transitions from SAR
       conversions. The top-plate coupling returned through gates that conduct unequally
       at the two outputs' levels: the sampling and select gates take 1.5 times as much
       pmos as nmos width, the top-plate switch is one differential 40 um pmos with 10 um
       to vcm, and a pmos equalizes the comparator's drains while clk is low.
     - function and function_tt at every corner in CI; the channel prints sample_err_lsb,
       the sample taken by the DAC against the held voltage; the dac bench at the corners
       and crossings (``doc/records-dac.md``); ``make crossings`` with the edge sweeps. The
       comparator's remaining decision bias is listed in ``signoff/pending``.
   * - R18
     - Gm/C spread +20.7 % at -20 C bcs and -18.1 % at ff 85 C wcs against +17 / -10 %,
       with the 8/8 peak before the rejoin at 386.5 of 400 mV.
     - major
     - The held offset is within 15 LSB, the branch current is held (R19), and full scale
       is set again with C_int units of 16.4 um.
     - rejoin_peak, range_top and range_bottom at every corner in CI; the channel at the
       cold bcs crossings (``doc/records-crossings.md``).
   * - R19
     - The Gm branch carried 68 uA at tt, 63 at ss_cold and 73 at ff_hot against 75,
       because the tails were mirrored from a diode at another vds.
     - major
     - The tails' reference has its drain held at the tails' own source node by a copy of
       the input device with its gate on vicm, and the tails use the reference's finger
       width.
     - Project row branch_current (within 3 % of 7.5 x ibias) at every corner in CI, from
       the startup bench; the crossings in ``doc/design_notes.md``.
   * - R20
     - The held-offset shares added to 13.1 LSB at 3 sigma against 18.4 measured, and a
       design note blamed extraction for splitting fingers.
     - major
     - Every group with a mismatch draw is split (``benches/held_offset_split.py``), the
       shares add up, the mean has no systematic part, and the note says that the kit's
       mismatch follows total gate area.
     - held_offset (30 samples) in CI; the split record in ``doc/records-core.md``. The
       200-sample record at tt and the 30-sample records at ss_cold and ff_hot are not
       made yet, and are listed.
   * - R21
     - The switch sweep modelled the integrator reset as 160 / 320 um, while the gate is
       40 / 80 um (1204 ohm at ss_cold).
     - major
     - The sweep instantiates zardi_intcap, and the residual at release is budgeted from
       the new record.
     - switch_sweep at ss_cold, 1.08 V, and the residual at release in
       ``doc/records-dac.md``: at most about 0.6 LSB, an offset, against 3.8 LSB.
   * - R22
     - Comments and notes did not follow the netlist (the channel deck's reltol comment,
       the input pair's finger count).
     - minor
     - Both follow the netlist.
     - Reading.
   * - R23
     - The skew record's 0.1 LSB target could not tell a shorter window from an overlap
       loss at the sampling instant.
     - minor
     - The channel reads the sample that reached the DAC from its top plates beside the
       held voltage, and the record compares the two with and without 30 ps of skew.
     - ``make channel-skew`` at ss_cold and ff_hot (``doc/records-timing.md``): the
       overlap loss is at most 0.03 LSB.
   * - R24
     - The held_offset row runs the core released by ideal sources, while the channel's
       zero window read sigma 6.66 LSB against 5.3.
     - major
     - A record of the whole channel's first zero windows over the same 30 seeds stands
       beside the row.
     - held_offset in CI, and channel_zero (``benches/records.toml``) in
       ``doc/records-core.md``.
   * - R25
     - The droop bench's output ended above its line at every corner: a gain that grows
       with the output.
     - minor
     - The rising output loses capacitance in the converter's select gate as it nears the
       gate's cutoff. The pmos-heavy select gate of R17 keeps more of it.
     - droop at every corner in CI, printing the slope at the start and end of the window;
       out_cap in ``doc/design_notes.md``. The stretch row stays missed at tt.
   * - R26
     - A change of tsel corrupts the window in which it falls (28.7 mV at ff_hot).
     - major
     - Not built yet: break-before-make select switches and tsel taken at the start of a
       bit period. The datasheet's tester procedure discards that window.
     - Listed in ``signoff/pending`` (tsel_changeover); no row yet.
   * - F1
     - An ideal quantizer already reads 0.5 LSB of code_err, so a 0.3 + 0.3 LSB budget
       gives 1.1 LSB.
     - major
     - 0.2 LSB of offset and 0.2 LSB of weight error, code_err within 0.9 LSB, and a level
       just above a code edge at the cold bcs crossings.
     - dac bench (offset, weights, systematic error) and the edge sweeps of
       ``make crossings`` (``doc/records-dac.md``, ``doc/records-crossings.md``).
   * - F2
     - A common tail under two degeneration halves costs 60 mV of headroom and adds more
       offset than it removes.
     - major
     - No common tail. The tails' area on their own gate line is not built yet, since the
       reference line is shared with every NMOS sink of the bias.
     - held_offset in CI; the split record. Listed in ``signoff/pending`` (tail_area).
   * - F3
     - The plan's shares left the unassigned part out and treated the mean as random.
     - major
     - Sigma budget (15 - abs(mean)) / 3 less 13 %, every share measured, the mean's cause
       named.
     - held_offset (30 samples) in CI and the split record.
   * - F4
     - Holding 75 uA at every corner widens the Gm/C spread by 1 to 3 % at each end.
     - major
     - The branch_current row holds the mirror's accuracy, ibias stays constant, and full
       scale is set low in its window with C_int units of 16.4 um.
     - branch_current and rejoin_peak at every corner in CI; the channel at the cold bcs
       crossings.
   * - F5
     - Once zardi_conv is drawn, every bench that instantiates the DAC, comparator or
       drivers alone would stop or measure a schematic.
     - major
     - Not built yet: the converter is not drawn.
     - The drawing's own configuration, when it lands.
   * - P1
     - The power row omitted the SAR control's routed gates, 225 uW at tt.
     - major
     - Clock gating, a Johnson counter and a buf_1 tree give 133 uW. The row, at 458 uW, is
       listed.
     - channel power_uw at tt in CI.
