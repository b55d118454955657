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
  - three 2 fF cap_cmim units from clk to each input, which push back about the charge
    that the pair pulls when the tail turns on;
  - the bottom-plate switches resized so that the vrefp pmos and the vrefn nmos have
    comparable conductance at their reference levels (refp 0.16 um, refn 0.12 um, and
    mid-scale 0.4 um per unit).
- What is left: the common-mode kick is about 2 mV at tt, and some mV at ss_cold and
  ff_hot, where the cancellation charge and the kick do not scale alike. Its differential
  part stays near 1 mV within 250 ps of the edge at those corners. The drv bench made no
  wrong decision at tt, ss_cold and ff_hot, but a residual near half an LSB remains to be
  measured in the channel bench.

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
top-plate attenuation that the dac bench measures (dac_gain_pct, about 88.6 %).
