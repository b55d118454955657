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
  at ff_hot and +14 mV at ss_cold. The difference moves by a few percent of itself (the
  pair's gate charge) plus a constant -0.3 mV at tt, -0.6 mV at ss_cold and -1.2 mV at
  ff_hot. The constant part acts as a comparator offset and gives no wrong decision in
  the drv bench at any of the three corners. The drv bench prints it as drv_kick_mv.

## Decision check in the drv bench

- Symptom: the draft bench failed trial 179 at tt although the comparator was right.
- Cause: the bench assumed the held input was exactly code 179.5, but the DAC's own
  offset puts it within 0.05 mV of trial 179, so that decision is arbitrary.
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
