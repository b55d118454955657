Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, and the faults
below were shown with a failing case each. R1 to R12 come from the first review of the
plan. S1 to S6 come from a second reading of the plan and the specification. The last
column names the test or run that covers each fault, and says where that run is not made
yet.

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
       ss_cold and ff_hot are not made yet.
   * - R5
     - With the bottom plates on the integrator until 55 ns the LSB resolves near 134 ns at
       ss_cold, after a 130 ns latch.
     - major
     - Half-cycle timing, code and valid at 135 ns, DAC reset 135 to 140 ns.
     - sar_tb checks the edge order. The ss_cold channel run 0.3 LSB from a code edge is not
       made yet.
   * - R6
     - v_held read at the clock edge is 1.15 LSB off after a 150 ps driver delay, because the
       output ramps 1 LSB in 130 ps during a pulse.
     - major
     - v_held is read when the top-plate gate crosses mid-supply, and the window ends in a
       pulse gap.
     - channel (code_err_lsb). The half-period phase-shift run (``make channel-phase``)
       was made at tt and moves code_err from 0.62 to 1.42 LSB, because the DAC's input
       path lags the ramping output. It is not mended yet and stands on the pending list.
   * - R7
     - A 50 ns window held 23.3 or 26.7 ns of pulse, and a +30 % Gm/C spread then clipped the
       8/8 level above code 255.
     - major
     - The bench phases the pulses so every window holds exactly 25 ns. Gm/C spread budget
       of +30 %.
     - channel (range_top, code_top at most 239) at every corner. The -20 C crossing run with
       bcs capacitors is not made yet.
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
       (``benches/startup_stuck.sp``) was made once at tt outside CI and withholds cm_err_mv
       as it must.
   * - R11
     - A 1.14 x 1.14 um MIM is under the 1.30 um2 of rule MIM.f.
     - minor
     - 1.15 x 1.15 um unit.
     - The DRC run of the drawn core, which is not drawn yet.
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
