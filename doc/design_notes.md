# ZARDI design notes

Every block of the channel is a hand-written schematic with estimated wiring, and the
whole channel converts on transistors with the SAR control running in Icarus. These notes
keep the records that the design review asks for and the failures met while bringing each
block up, each with its cause and fix. Every figure below comes from the schematic. The
full tables, with the command that made each one, are in `records-core.md`,
`records-dac.md` and `records-logic.md`.

## Records

### Regulated against fixed cascodes

The gm_ac bench was run with the boost loops, and `gm_ac_fixed` with the cascode gates of
a second Gm stack held at the voltages that the boost amplifiers give at vod = 0.

    signoff sim signoff/zardi.toml gm_ac --corner CORNER
    signoff sim signoff/zardi.toml gm_ac_fixed --corner CORNER

| Corner | gain_db, boosted | gain_db, fixed gates |
|---|---|---|
| tt | 74.9 | 46.2 |
| ss_cold | 75.5 | 45.9 |
| ff_hot | 71.3 | 45.6 |

The boost loops give about 29 dB. With fixed gates the cell would miss the 55 dB row at
every corner.

### Over-range and zero input

`make channel-range` runs the sweep at tt followed by windows at 1.5 and 2.5 x full scale
and one at zero input.

| Window | Held (mV) | Held (LSB) | Code |
|---|---|---|---|
| 1.5 x full scale | 349.8 | 223.9 | 224 |
| 2.5 x full scale | 565.4 | 361.9 | 255 |
| Zero, after the two above | 0.00 | 0.00 | 0 |

Neither end wraps. Because Gm/C is low (below), 1.5 x full scale stays inside the 400 mV
span and reads code 224 rather than 255, so the 2.5 x window was added to take the held
voltage past 400 mV and show the clamp at 255. The zero window of the sweep itself reads
code 0 at every corner.

### Channel run time

One channel run (1.15 us of the whole channel with the SAR in Icarus) takes 187 to 240 s
of ngspice analysis time at any corner or mismatch sample with two runs sharing the
machine, inside the 6-minute budget. The deck sets reltol to 1e-3. On the same sweep the
configured 1e-4 gave equal codes in every window and held voltages within 0.18 mV, but took
364 s for 100 ns less simulated time. The whole `signoff run` of `signoff/zardi.toml`
(every bench at three corners and five mismatch samples of the channel) took 5 min 54 s of
wall time on 8 cores.

### Pulse phase

`make channel-phase` runs the sweep at tt with the pulse train moved by half a pulse
period, so that each window starts in a gap and ends in the middle of a pulse, with the
same 25 ns of pulse.

| Phase | code_err_lsb | inl_lsb | Code of 8/8 | Held at 8/8 (mV) |
|---|---|---|---|---|
| window ends in a gap (the channel bench) | 0.62 | 0.00 | 151 | 235.8 |
| window ends in a pulse | 1.42 | 0.57 | 147 | 232.1 |

The held voltage is read when the top-plate gate crosses mid-supply, but the DAC's input
path has a time constant of about 0.45 ns, so during a pulse its bottom plates lag the
ramping output by about 2 LSB at full scale. The channel bench ends every window in a gap,
where the lag has settled, so the function row holds. The fault of R6 is therefore shown
and not mended, and it stands on the pending list. A faster input path costs integrating
capacitance, which the next point already lacks.

### Open points

- gm1/C_total is about 0.16 per ns at tt against 0.2, so full scale (30 mV) holds 236 mV
  at code 151 in place of 300 mV at code 192 (`signoff run signoff/zardi.toml`, channel at
  tt). The DAC's input path and the core's own devices load each output with about 3.7 pF
  against the 2.9 pF of the plan. Even with no switch at all the array holds only 291 mV
  (droop bench at tt, see the DAC notes), so the fix lies in the core (a smaller C_int,
  within the peak-before-rejoin limit, or a larger gm1 within the power row).
- gm1 falls 1.18 % at 60 mV peak at ss_cold against the 1 % budget (`signoff sim
  signoff/zardi.toml gm_lin --corner ss_cold`).
- The five mismatch samples at tt show a converter offset of up to 4.5 LSB in code_err
  (`signoff sim signoff/zardi.toml channel --corner tt`, blocks of commit 9c4c960; the
  test pin's error follows it), so it lies in the DAC and the comparator. No locked row
  bounds code_err under mismatch, and inl_mismatch holds at 0.71 LSB.
- code_err_lsb at ss_cold is 0.92 against the limit of 1, and power at tt is 311 uW of 350
  (both from `signoff run signoff/zardi.toml`). The Gm cell takes about 180 uW against 140
  budgeted, and the comparator and drivers 44 uW against 40 (block benches at tt, see the
  records).

## Core and bias

The core is a telescopic NMOS-input Gm cell with regulated cascodes on both sides, a
differential-difference CMFB, and integration capacitors with one differential reset gate.
The bias block makes vicm, vrn, vrp and vcmo from replicas, so that each tracks its
devices over the corners. Every bench in `benches/` loads the core with the real
zardi_dac in its joined state and feeds the input through the squarer model (2 kohm and
100 fF a side).

### Operating point at tt

| Quantity | Value |
|---|---|
| Gm tail current, each side | 75 uA (15 fingers of the 8 um bias diode finger) |
| Input device | 110/0.35 um, weak inversion, degenerated by rppd 1 x 6 um between the split tails |
| gm1 (small signal) | 661 uS |
| gm1 drop at 60 mV | 0.92 % |
| Integrating capacitance, each side | about 3.7 pF (2.3 pF MIM, the rest is the DAC, its switches and the core's own devices) |
| Boost amplifiers | 4 uA tails, N side PMOS-input, P side NMOS-input folded |
| CMFB | four 5 uA tails, cascoded on vicm, 70 kohm degeneration |
| Supply current of bias and core | 210 uA (252 uW) |

### Failures met and their fixes

- **Droop reported with a sign.** At tt the output ends 0.29 % above the line of the first
  5 ns, because the switch capacitance on the outputs falls with voltage and the slope grows
  over the window. The droop bench printed -0.29 %, which a limit of at most 2 % would pass
  only by its sign. droop_pct is now the size of the error, and droop_signed_pct is printed
  beside it.
- **Reset gates to vcmo blinded the CMFB.** With the reset gates shorting each output to
  vcmo, the CMFB saw no error during reset, the Gm cell's current mismatch flowed into the
  85 kohm vcmo divider, and vcmo fell from 0.67 V to 0.52 V. After release both outputs ran
  down to 0.12 V. The reset is now one transmission gate from outp to outn, and the CMFB
  holds the common mode during reset as well.
- **CM offset of 28 mV at tt, up to 45 mV at the corners.** The 5:1 mirror from the CMFB
  load into the Gm PMOS sources ran at 0.46 V against 0.2 V of vds, and the CMFB tails sat
  at 0.35 to 0.54 V against 0.2 V for the Gm tails. We cascoded the CMFB loads on vbpc (vds
  near that of the Gm sources), moved every NMOS mirror from ibias to L = 2 um, and
  cascoded each CMFB tail with a device at the input pair's density whose gate is on vicm,
  so the CMFB tails sit at the Gm tail voltage. The offset is now -1 to +4 mV at the three
  corners and -6 mV at ff_hot, 1.08 V. This adds a vicm port to zardi_core.
- **vcmo decoupling slowed start-up.** A 0.6 pF decoupling capacitor on vcmo (85 kohm)
  left vcmo and the whole bias 15 mV short at the end of the start-up window at ss_cold,
  and cm_err reached 32 mV. It is now 96 fF.
- **N boost loop margin of 43 degrees.** The cascode gate alone did not make the output
  pole of zardi_boostn dominant over its 1 uA mirrors. A 96 fF MIM capacitor at the
  output gives 54 to 64 degrees at twice the current.
- **Reset gate at ss_cold, 1.08 V.** The first gate (20/40 um) measured 2.4 kohm at vcmo,
  which leaves a residual of 18 % of full scale at a pulse peak. A PMOS well on vcmo
  conducted better but loaded the weak vcmo divider, so we kept the well on vdd and widened
  the gate to 160/320 um: 301 ohm worst from 0.45 to 0.85 V at ss_cold.
- **gm1 compression of 3.3 % at 60 mV.** The weakly degenerated weak-inversion pair
  compressed three times more than the 1 % budget. We raised the tail to 75 uA and the
  degeneration to 6 um of rppd, which gives 0.84 to 1.18 % over the corners.
- **Droop of 1.2 to 2.2 % after the current increase.** The output ramp couples into the
  cascode gates, and the boost amplifiers hold the sense node only to their velocity error.
  At 0.12 V of vds the input device's gds is high, so a 5 mV move at xa changed its current
  by 1 %. Doubling the current of every boost amplifier brought droop to -0.4 to +0.2 %.

### Open points

- The DAC's input-select and sampling switches first added about 1.4 pF a side to the
  0.57 pF of its array, so gm1/C_total was 0.15 per ns and 30 mV of input held about
  210 mV. After the DAC's input path was narrowed it holds 236 mV (see the DAC notes and
  the open points above). Raising gm1 instead would cost linearity or power.
- The swing at ff_hot, 1.08 V is 435 mV, with both cascodes about 80 mV into triode at the
  window edges (see the records). Weaker followers for vicm and vrn moved 30 mV from the
  tails, which kept about 55 mV more than they needed, to the N cascodes.
- The input device runs at its saturation edge (vds - vdsat from -12 to +29 mV). The
  regulated cascode hides it in the gain, and it is the main path of the ramp-tracking
  droop.

## DAC, comparator and switch drivers

The converter is a differential binary cap_cmim DAC with bottom-plate sampling, a
StrongARM comparator with an SR latch, and the transistor buffers of zardi_drv that turn
the SAR's logic levels into switch gates with gate-delay non-overlap. These notes keep
the failures met while bringing the three blocks up, each with its cause and fix.

### Comparator kickback on the floating top plates

- Symptom: in the drv bench at tt, trial 180 was decided low with +1.36 mV on the top
  plates. The top plates dropped by about 35 mV common mode in the first 100 ps of the
  evaluation, and the difference moved by up to 10 mV against the input.
- Cause: the StrongARM's input pair pulls gate charge from the top plates when the tail
  falls and again when its drains fall. The top plates float after sampling, so the
  charge must flow through the bottom-plate switches. The P side reaches vrefp through
  pmos and the N side reaches vrefn through nmos, so the two sides answer the same
  common-mode kick with different time constants, and part of it becomes differential
  within the comparator's integration time.
- Fix, in three parts:
  - nmos cascodes (gate on vdd) between the input pair and the latch, so that the pair's
    drains hold still while xp and xn fall through the integration phase;
  - an nmos gate capacitor on each input with source and drain on clk, a quarter of the
    pair's gate area, which returns gate charge as clk rises. Three 2 fF cap_cmim units
    from clk did the same at tt, but overcompensated by 14 mV at ss_cold and fell 10 mV
    short at ff_hot, because the pair's charge follows Vth and a fixed capacitor does not;
  - the bottom-plate switches resized so that the vrefp pmos and the vrefn nmos have
    comparable conductance at their reference levels (refp 0.16 um, refn 0.12 um, and
    mid-scale 0.4 um per unit). The balance cannot hold at every corner, because the
    nmos gate drive (vdd - 0.4 V) moves with the supply and the pmos drive (0.8 V) does not.
- What is left: the common-mode kick 250 ps after the edge is about -1 mV at tt, -4 mV
  at ff_hot and +14 mV at ss_cold. The difference then moves by a few percent of itself
  (the pair's gate charge) plus a nearly constant negative step. Where the difference is
  small the move is at most 0.6 mV at tt, 0.7 mV at ss_cold and 1.6 mV at ff_hot, which
  the drv bench prints as drv_kick_mv. The constant part acts as a comparator offset,
  and the drv bench made no wrong decision at any of the three corners.

### Decision check in the drv bench

- Symptom: the draft bench failed trial 179 at tt although the comparator was right.
- Cause: the bench assumed the held input was exactly code 179.5, but the DAC's offset
  at the time put it within 0.05 mV of trial 179, so that decision was arbitrary.
- Fix: each decision is now checked against the sign of the top-plate difference just
  before its clock edge, and differences under half an attenuated LSB are skipped.

### Comparator figures per input sign

The comp bench now prints the resolve time and the decision sign for negative and
positive inputs separately (resolve_neg_ns, resolve_pos_ns, sign_neg, sign_pos), each
after a decision of the opposite sign. The input step is half an LSB times the
top-plate attenuation that the dac bench measures (dac_gain_pct, 86.3 % at tt).

### Test path sampled the wrong input

- Symptom: with tsel high and 150 mV on atp/atn, the dac bench found the zero crossing
  near code 105 in place of 96.
- Cause: the tsel decode used minimum-size inverters to drive about 0.3 pF of select
  gates (four 150 um switches), so tseli took more than 20 ns to rise, and the test
  switches were still half off at the sampling instant.
- Fix: the decode inverters are 2 um and 3 um wide. The bench also raises tsel 23 ns
  before the DAC reset, since the pin is static in use.

### Input path loaded the integrator outputs

- Symptom: in the core's droop bench at tt, 30 mV of DC input held 205 mV after 50 ns
  with the DAC joined, where the full-scale 300 mV was intended.
- Cause: with the DAC joined, everything on the bus and the bottom plates is part of the
  integrating capacitance. The four 150 um select switches a side (nmos at l=0.3u) and the
  0.25 um a unit sampling switches added about 1.15 pF a side of channel and junction
  capacitance (1.88 pF measured into vip at 10 MHz, against 0.61 pF for the array and
  its wiring alone). The select switches had been made wide because their gates are static.
- Fix: select switches 60 um, sampling switches 0.2 um a unit, and the top-plate pmos
  widened from 50 um to 80 um, since its capacitance is on the top plate and not on the
  integrator. At 100 um the top-plate pmos moved the sampled input by 0.3 LSB in the dac
  bench at tt (dac_err_lsb 0.29), and at 50 um the droop at ss_cold rose to 0.65 %.
  The nmos keep l=0.3u: at l=0.13u they conduct less at ss_cold near 0.47 V.
- Limit on the resize: the series resistance of the path, about 0.9 kohm at ss_cold with
  both sides near vcmo, delays the DAC's share of the ramp after the reset opens. The droop
  bench fits its line to the first 5 ns, so a slower path reads as droop at ss_cold:
  30 um select and 0.15 um sampling switches gave 252 mV at tt but 1.6 % droop at ss_cold,
  and 30 um with 0.12 um gave 255 mV and 1.9 %. The chosen sizes keep the droop under the
  0.5 % stretch target, and 236 mV is 21 % short of 300 mV.
- What is left: even with no switch at all the array alone holds 291 mV at tt, since the
  core's own output capacitance (reset gate, Gm and CMFB devices) is about 0.5 pF a side
  more than the 2.3 pF of C_int. Reaching 300 mV needs a change in the core (a smaller
  C_int or a larger gm1), not in the DAC.

| Droop bench | v50 at tt (mV) | droop_pct at tt | v50 at ss_cold (mV) | droop_pct at ss_cold |
|---|---|---|---|---|
| 150 um select, 0.25 um a unit sampling switches | 205.0 | 0.16 | 200.2 | 0.01 |
| 60 um select, 0.2 um a unit sampling switches, 80 um top-plate pmos | 236.3 | 0.14 | 224.2 | 0.46 |

## SAR control and channel bench

The SAR control (`rtl/zardi_sar.sv`) runs inside ngspice as a d_cosim instance on Icarus
in the channel bench (`benches/channel.sp`). It reads the comparator through an
adc_bridge and drives the logic-level inputs of zardi_drv through dac_bridges and 1 kohm,
which stands for the output resistance of the logic's drivers. These notes keep the
failures met while bringing the bench up, each with its cause and fix.

### Operating point with the logic in Icarus

- Symptom: the first channel run stopped with "Transient op failed, timestep too small",
  and every node was nan.
- Cause: d_cosim outputs are low during the operating point, because Icarus has not run
  yet. With rsti, rstd and top low, the integrator runs open loop and the DAC's top and
  bottom plates float, so the circuit has no well-posed DC solution.
- Fix: the bench holds rsti, rstd and top high until 0.6 ns through a power-on source
  (the larger of the bridge output and the power-on level). The SAR's own asynchronous
  reset is asserted at 0.3 ns, so it has taken over before the power-on level falls.

### Bridge and cosimulation delays

- Symptom: in a first trial deck every control moved about 2 ns after its clock edge.
- Cause: adc_bridge and d_cosim each default to a 1 ns delay.
- Fix: rise_delay, fall_delay and the d_cosim delay are set to 10 ps. The logic's edges
  then follow the clock crossing by about 90 ps, including the 100 ps bridge edge.

### Run time

- Symptom: a channel run of 1150 ns took 17 minutes at tt.
- Cause: the print step of 20 ps also bounded the internal step, and ngspice lowers the
  truncation-error tolerance (trtol) from 7 to 1 whenever XSPICE devices are present.
- Fix: the step bound is 500 ps and `.options xtrtol=7` restores the usual tolerance.
  On the first 200 ns at tt this took the run from 175 s to 50 s. Keeping reltol at 1e-4
  was preferred over a further 25 % from reltol 1e-3.

### Post script reading the wrong folder

- Symptom: the post script found no table although the deck had written it.
- Cause: a post script starts in the project root, not in the run folder.
- Fix: the script reads `$SIGNOFF_DIR/channel.txt`.

### Test-pin select moving during a window

- Symptom: in the first range run, a window at 1.5 x full scale held 426 mV but read
  code 115. In the test-pin window the integrator, which should have held zero, held
  51 mV.
- Cause: tsel is a static pin, so zardi_dac decodes it with minimum inverters into wide
  select switches, which take about 20 ns to change over. While they do, the test pin
  and the integrator outputs are joined through the bus. The bench had dropped tsel at
  137 ns of the test-pin period, so the next window's DAC sampled the bus at 180 mV,
  still on its way from the test pin to the integrator. Code 115 is right for 180 mV.
- Fix: the bench treats the window after the test pin as lost and starts the range
  windows one period later. The test-pin window itself is unaffected, because the DAC
  samples the test pin and the integrator is reset before the next window. The DAC's
  tsel decode has since been made stronger, and the bench keeps the unused window as a
  margin.

### Time reversal in the Icarus shim

- Symptom: after the blocks were updated, every channel run printed "Error: time
  reversal (2.68e-10->2.656e-10) in Icarus Shim VPI!" once, near 0.27 ns, and signoff
  voided the run although the table was complete.
- Cause: the clock rose at 0 ns, before the SAR's reset at 0.3 ns, so its outputs went
  unknown and then settled at the reset. ngspice took back 2.4 ps of the step in which
  this happened, after Icarus had already run to its end. The shim allows a take-back of
  one Icarus time step only, which was 1 ps.
- Fix: the clock's first rising edge is now at 10 ns, and zardi_sar's time precision is
  10 ps. A 30 ns run and the full channel run show no such message.
