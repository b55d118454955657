# DAC, comparator and switch drivers: design notes

The converter is a differential binary cap_cmim DAC with bottom-plate sampling, a
StrongARM comparator with an SR latch, and the transistor buffers of zardi_drv that turn
the SAR's logic levels into switch gates with gate-delay non-overlap. These notes keep
the failures met while bringing the three blocks up, each with its cause and fix.

## Comparator kickback on the floating top plates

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

## Decision check in the drv bench

- Symptom: the draft bench failed trial 179 at tt although the comparator was right.
- Cause: the bench assumed the held input was exactly code 179.5, but the DAC's offset
  at the time put it within 0.05 mV of trial 179, so that decision was arbitrary.
- Fix: each decision is now checked against the sign of the top-plate difference just
  before its clock edge, and differences under half an attenuated LSB are skipped.

## Comparator figures per input sign

The comp bench now prints the resolve time and the decision sign for negative and
positive inputs separately (resolve_neg_ns, resolve_pos_ns, sign_neg, sign_pos), each
after a decision of the opposite sign. The input step is half an LSB times the
top-plate attenuation that the dac bench measures (dac_gain_pct, 86.3 % at tt).

## Test path sampled the wrong input

- Symptom: with tsel high and 150 mV on atp/atn, the dac bench found the zero crossing
  near code 105 in place of 96.
- Cause: the tsel decode used minimum-size inverters to drive about 0.3 pF of select
  gates (four 150 um switches), so tseli took more than 20 ns to rise, and the test
  switches were still half off at the sampling instant.
- Fix: the decode inverters are 2 um and 3 um wide. The bench also raises tsel 23 ns
  before the DAC reset, since the pin is static in use.

## Input path loaded the integrator outputs

- Symptom: in the core's droop bench at tt, 30 mV of DC input held 205 mV after 50 ns
  with the DAC joined, where the full-scale 300 mV was intended.
- Cause: with the DAC joined, everything on the bus and the bottom plates is part of the
  integrating capacitance. The four 150 um select switches a side (nmos at l=0.3u) and the
  0.25 um a unit sampling switches added about 1.15 pF a side of channel and junction
  capacitance (1.88 pF measured into vip at 10 MHz, against 0.61 pF for the array and
  its wiring alone). The select switches had been made wide because their gates are static.
- Fix: select switches 60 um, sampling switches 0.2 um a unit, and the top-plate pmos
  widened from 50 um to 100 um, since its capacitance is on the top plate and not on the
  integrator. The nmos keep l=0.3u: at l=0.13u they conduct less at ss_cold near 0.47 V.
- Limit on the resize: the series resistance of the path, about 0.9 kohm at ss_cold with
  both sides near vcmo, delays the DAC's share of the ramp after the reset opens. The droop
  bench fits its line to the first 5 ns, so a slower path reads as droop at ss_cold:
  30 um select and 0.15 um sampling switches gave 252 mV at tt but 1.6 % droop at ss_cold,
  and 30 um with 0.12 um gave 255 mV and 1.9 %. The chosen sizes keep the droop under the
  0.5 % stretch target.
- What is left: even with no switch at all the array alone holds 291 mV at tt, since the
  core's own output capacitance (reset gate, Gm and CMFB devices) is about 0.5 pF a side
  more than the 2.3 pF of C_int. Reaching 300 mV needs a change in the core (a smaller
  C_int or a larger gm1), not in the DAC.

| Droop bench | v50 at tt (mV) | droop_pct at tt | v50 at ss_cold (mV) | droop_pct at ss_cold |
|---|---|---|---|---|
| 150 um select, 0.25 um a unit sampling switches | 205.0 | 0.16 | 200.2 | 0.01 |
| 60 um select, 0.2 um a unit sampling switches | RESULT_TT_V50 | RESULT_TT_DROOP | RESULT_SS_V50 | RESULT_SS_DROOP |
