# ZARDI datasheet

ZARDI is the integrate-and-dump read-out channel of a non-coherent UWB impulse-radio
energy receiver, for a 10 Mb/s reader chip on IHP SG13G2. In every 100 ns bit period a
Gm-C integrator collects the squarer's differential output over a 50 ns window, and an
8-bit SAR ADC converts the held voltage during the next eight periods of the 100 MHz
clock, while the integrator resets and starts the next window. It runs from 1.2 V
(1.08 to 1.32 V) between -20 and 85 C, with sg13_lv MOS, cap_cmim and rppd.

Full scale is 30 mV differential DC-equivalent at the input (pulse peaks of 60 mV at
50 % duty), which gives 300 mV differential held, near code 192. One LSB is
400 mV / 256 = 1.5625 mV, and the 1/8 and 8/8 levels keep 15 LSB from either end of the
code range so that the held offset cannot clip them.

## Block diagram

```
 squarer --inp/inn--> zardi_core: Gm cell ---------------------- outp/outn --+
                       telescopic NMOS pair, split tails, rppd                |
    ^                  regulated cascodes (2 x zardi_boostn, 2 x zardi_boostp)|
    | vicm             zardi_cmfb (DDA), zardi_intcap (cmim, reset gate)      |
 zardi_bias <-- ibias   replicas: vicm, vrn, vrp, vcmo                        |
                                                                              v
 atp/atn --(tsel)--> zardi_dac   bottom-plate-sampled binary cmim DAC, 400 mV span
                          | top plates
                          v
                     zardi_comp  StrongARM and SR latch --> cmp
                          |
 clk, rst_n --> zardi_sar (SystemVerilog) --> code[7:0], valid
                     switch controls through zardi_drv (buffers, interlocks)
```

The analog top is the subcircuit `zardi_afe` in `ip/zardi_afe.spice`, and the logic is
`zardi_sar` in `rtl/zardi_sar.sv`. The core (Gm cell, aux amplifiers, CMFB, integration
capacitors and reset gate) is drawn in `layout/zardi_core.py`.

![Layout of the core](zardi_core_layout.png)

## Ports

| Name | Direction | Level | Meaning |
|---|---|---|---|
| inp, inn | in | vicm +- 30 mV (pulse peaks +- 30 mV a side at full scale) | squarer output, through about 2 kohm and 100 fF a side |
| vicm | out | analog, follows the input devices' threshold over corners | input common mode that the squarer's common-mode loop must follow |
| atp, atn | in | 0.6 V +- 0.2 V | test inputs, converted in place of the integrator while tsel is high |
| tsel | in | CMOS, 0 or vdd | selects the test inputs |
| ibias | in | 10 uA into the pin | master bias current |
| vrefp, vrefn | in | 0.8 V and 0.4 V, at most 50 ohm | DAC references, 400 mV span |
| vcm | in | 0.6 V, at most 50 ohm | DAC top-plate and zero level |
| clk | in | CMOS, 100 MHz, 50 % duty | bit clock, both edges used |
| rst_n | in | CMOS, active low | holds integrator and DAC in reset |
| code[7:0] | out | CMOS | result of the previous window, valid on the falling edge at 135 ns |
| valid | out | CMOS | high for one clock period with each new code |
| outp, outn | out (observation) | vcmo +- 200 mV | integrator outputs, for probing only |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | one analog supply for the channel |

## Timing of one bit period

The clock has rising edges at 0, 10, ... 90 ns of the bit period, and the falling edges
in between are used too.

| Time (ns) | Edge | Action |
|---|---|---|
| 0 | rise | integrator reset opens, then the input short opens, and the window starts |
| 35 | fall | DAC reset to vcmo (bottom plates) and vcm (top plates) |
| 40 | rise | DAC reset opens, then the DAC input switches close (rejoin) |
| 50 | rise | input short closes (hold), which ends the window |
| 55 | fall | top-plate switches open (the sampling instant), then the DAC input switches open, then the integrator reset closes and the MSB trial is applied |
| 60 to 130 | rise | eight comparisons, one a clock period |
| 65 to 125 | fall | next trial applied after each decision |
| 135 | fall | code[7:0] and valid (35 ns of the next period) |

The order within the 0, 40 and 55 ns edges is held by interlocks in zardi_drv, so skew of
the logic edges cannot reverse it. After rst_n rises the first valid code comes from the
first complete window. At power-up rst_n must stay low for at least 1.1 us after vdd and
ibias have settled, so that vcmo and its 2 pF of decoupling settle before the first
window.

## Supplies and bias

| Quantity | Value |
|---|---|
| vdd | 1.2 V nominal, 1.08 to 1.32 V |
| ibias | 10 uA, drawn from vdd by the pin |
| vrefp, vrefn, vcm | 0.8 V, 0.4 V and 0.6 V |
| Power at tt | 458.5 uW: 325.2 uW from vdd and the references, ibias included, and 133.3 uW of the SAR control (row power, CI run of 2026-12-26, commit 8629148) |
| Power at ss_cold and ff_hot | 383.0 and 557.8 uW, of which the SAR control takes 103.4 and 177.5 uW (same run) |
| Temperature | -20 to 85 C |

The analog figure comes from the whole channel on transistors with the extracted core.
The SAR control's figure comes from its routed netlist on transistors with the routed
wiring capacitance, clocked and loaded as in the channel, with the comparator's decisions
flipping on every clock cycle (122 uW with them held, `make sar-power`,
`doc/records-logic.md`). The power row's 350 uW is missed,
as `signoff/pending` lists.

## Results

Every figure below names its source: the schematic (transistors with estimated wiring),
the extracted core with the other blocks as schematics, the model, or a logic
simulation. The table is written from the spec table of the run it names by
`doc/results_table.py --readme doc/datasheet.md`.

<!-- results table: written by doc/results_table.py -->

Figures from `signoff run signoff/zardi.toml in .ci/run on a clean clone, 2026-12-26, commit 8629148`. Source says whether a figure comes from the schematic (transistors with estimated wiring), the extracted core with the other blocks as schematics, the model or a logic simulation. Status is copied from signoff's table, which says 'on the schematic' for every simulated row of a configuration whose top cell is not drawn, also where the benches ran the extracted core.

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Droop at full-scale DC input, isolated 50 ns window, DAC connected throughout, against the line of the first 5 ns (transistors) | at most 2 | 0.64182 | % | tt | extracted core | met on the schematic |
| Droop, stretch target (transistors) | at most 0.5 | 0.64182 | % | tt | extracted core | missed on the schematic (stretch) |
| Gm cell differential DC gain, loaded by the integration and DAC capacitance (transistors) | at least 55 | 78.669 | dB | ff_hot | extracted core | met on the schematic |
| Largest differential output, reached from zero with both outputs symmetric about the output common mode, up to which the Gm cell's gain stays at least 55 dB (transistors) | at least 400 | 475 | mV | ss_cold | extracted core | met on the schematic |
| CMFB loop phase margin (transistors) | at least 50 | 57.169 | deg | ff_hot | extracted core | met on the schematic |
| Phase margin of each auxiliary (cascode-boost) loop (transistors) | at least 45 | 51.678 | deg | ss_cold | extracted core | met on the schematic |
| Start-up: output common-mode error from its reference at the end of the first window with zero input, after a 1 us ramp of supply and bias with the reset held (transistors) | at most 20 | 14.896 | mV | ss_cold | extracted core | met on the schematic |
| Codes follow the held charge at typical: worst \|code + 0.5 - held/LSB\| over the eight-level sweep, held voltage read at the sampling instant (whole channel, transistors) | at most 1 | 0.6808 | LSB | tt | extracted core | met on the schematic |
| Codes follow the held charge at every corner (whole channel, transistors) | at most 1 | 0.6808 | LSB | tt | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, endpoint fit, typical (whole channel, transistors) | at most 2 | 0.57143 | LSB | tt | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, endpoint fit, every corner (whole channel, transistors) | at most 3 | 0.85714 | LSB | ff_hot | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, fixed-seed mismatch samples at typical (whole channel, transistors) | at most 3 | 0.85714 | LSB | tt sample 3 | extracted core | met on the schematic |
| Channel power at typical from the supply, the DAC references and the SAR control, ibias included; the SAR control's own gates count (whole channel, transistors) | at most 350 | 458.46 | uW | tt | extracted core | missed on the schematic |
| Largest difference between the model's held codes and the transistors' over the eight-level sweep (model against transistors) | at most 1 | 1 | LSB | tt | model | met on the schematic |
| ADC DNL over all codes, worst over fixed-seed mismatch runs (model, DAC and comparator parameters from block runs) | at most 0.7 | 0.1922 | LSB | tt sample 7 | model | met on the schematic |
| Dynamic range: 300 mV over .noise-estimated plus quantization noise (model) | at least 45 | 51.78 | dB | ff_hot | model | met on the schematic |
| Dynamic range, stretch target (model) | at least 48 | 51.78 | dB | ff_hot | model | met on the schematic (stretch) |
| Self-checking SAR control bench around the converter model: failures | at most 0 | 0 |  | tt | logic | met |
| Self-checking SAR control bench: codes checked | at least 256 | 266 |  | tt | logic | met |
| Icarus reset test: unknown outputs after reset | at most 0 | 0 |  | tt | logic | met |
| SAR control through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | logic | met |
| SAR control: worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.234 | ns | tt | logic | met |
| SAR control: worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.101 | ns | tt | logic | met |
| SAR control: on-chip-variation derate that the flow's timing used | at least 5 | 5 | % | tt | logic | met |
| Code of the 8/8 level, at most 254 - 15 so that 15 LSB of offset cannot clip it (whole channel, transistors) | at most 239 | 195 |  | ff_hot | extracted core | met on the schematic |
| Code of the 1/8 level, at least 1 + 15 so that 15 LSB of offset cannot clip it (whole channel, transistors) | at least 16 | 23 |  | tt | extracted core | met on the schematic |
| Code of the 8/8 level (30 mV peaks) at tt, 192 within 5 %: C_int against the Gm cell's gm (whole channel, transistors) | at least 182, at most 202 | 188 |  | tt | extracted core | met on the schematic |
| Differential output just before the DAC rejoins, at 8/8, within the swing up to which the Gm cell keeps its gain (whole channel, transistors) | at most 400 | 326.96 | mV | ff_hot | extracted core | met on the schematic |
| Codes follow the held charge with the pulse train moved by half a pulse period, so that every window ends in the middle of a pulse, at every corner (whole channel, transistors) | at most 1 | 0.88304 | LSB | ss_cold | extracted core | met on the schematic |
| Start-up: worst aux sense node against its reference at the end of the first window (transistors) | at most 50 | 4.0487 | mV | ss_cold | extracted core | met on the schematic |
| Start-up: worst Gm branch current against its design value at the end of the first window (transistors) | at most 20 | 1.3659 | % | ss_cold | extracted core | met on the schematic |
| Test path: abs(code + 0.5 - 96) of a conversion of 150 mV on atp/atn with tsel high (whole channel, transistors) | at most 1 | 0.5 | LSB | tt | extracted core | met on the schematic |
| Held differential output at zero input after one 50 ns window, 3 sigma over fixed-seed mismatch samples (integrator, transistors) | at least -15, at most 15 | -13.594 | LSB | tt, 3sigma of 30 samples | extracted core | met on the schematic |
| Converter offset referred to the held input: mean of code + 0.5 - held/LSB over four held levels spread over one LSB at code 96, 3 sigma over fixed-seed mismatch samples (DAC, comparator, drivers and SAR control, transistors) | at least -8, at most 8 | 6.0832 | LSB | tt, 3sigma of 30 samples | schematic | met on the schematic |
| Gm branch current at the end of the first window against the bench's 10 uA reference times the tail mirror ratio of 7.5, worse branch, signed, read at the branch supply pins (transistors) | at least -3, at most 3 | -1.3659 | % | ss_cold | extracted core | met on the schematic |

<!-- end of results table -->

The swing row holds at 1.08 V slow and cold. At slow, 85 C and 1.08 V the gain falls below
55 dB under 400 mV, which the channel's smaller full scale there does not reach.

The rows not yet met, with their best figures and reasons, are in `signoff/pending`.

The model's records outside CI, its transfer over all 256 codes at tt, ss_cold and ff_hot
and the held offset and 1/8 code over 200 mismatch samples, are in
`doc/records-model.md`. Over those samples the model gives a held offset of 17.2 LSB at
3 sigma and a 1/8 code below 16 in 22 of 200, in line with the held_offset row on
`signoff/pending`.

## Curves

The curves are drawn by `doc/plots.py` from the run folders of the run named in the
results table, at tt, ss_cold and ff_hot. All three come from the extracted core with
the other blocks as schematics.

![Codes against input level](datasheet_codes.png)

Codes of the eight-level sweep against the DC-equivalent input (bench channel).

![Droop window](datasheet_droop.png)

Differential output over the window at full-scale DC input, with the DAC joined
throughout (bench droop).

![Gain against swing](datasheet_gain.png)

DC gain of the Gm cell against the differential output (bench gm_ac).

## Tester procedure

The procedure checks the rows that can be measured at the pins. Each step names the
row that it checks, and the pass limit is that row's.

1. Supplies and references. Apply vdd at 1.2 V, then 1.08 V and 1.32 V for the corner
   steps. Source 10 uA into ibias. Drive vrefp, vrefn and vcm at 0.8, 0.4 and 0.6 V from
   sources of at most 50 ohm, decoupled at the pins.
2. Clock and reset. Run clk at 100 MHz with 50 % duty and edges of at most 0.1 ns. Hold
   rst_n low for at least 1.1 us after the supplies and ibias have settled, then release
   it. Discard the first code after release.
3. Test path. Set tsel high from 10 ns into a bit period until its conversion has ended,
   with atp and atn at 0.675 V and 0.525 V (150 mV differential). The code must be 96
   within 1 LSB (row test_path, 1 LSB). Step the differential input by a quarter LSB
   from 96.125 to 96.875 LSB: the mean of code + 0.5 - input / LSB over the four steps is
   the converter's own offset (row converter_offset, 8 LSB at 3 sigma over parts).
   Discard the code of the bit period after tsel falls: the select switches join the
   test pins to the integrator while they change over, so that window holds up to about
   30 mV of the test level.
4. Offset at zero input. With tsel low and inp = inn = vicm, the zero window reads code
   0 when the held offset is negative. Apply the 1/8 level of step 5 instead and compare
   its code with 23, the 1/8 code of the extracted core at tt: the difference, less the
   converter offset, is the held offset (row held_offset, 15 LSB at 3 sigma over parts).
5. Eight-level sweep. Drive inp and inn through 2 kohm a side from a pulse source
   centred on vicm: 150 MHz, 50 % duty, peaks of k/8 x 60 mV differential for k = 1 to 8,
   one level per bit period in the order 4, 8, 1, 5, 2, 7, 3, 6, phased so that each
   window starts in the middle of a pulse. The 8/8 code must lie between 182 and 202 at
   room temperature (row full_scale) and at most 239 at every corner (row range_top),
   the 1/8 code at least 16 (row range_bottom), and the codes must lie within 3 LSB of
   the line through the 1/8 and 8/8 codes, 2 LSB at room temperature (rows inl and
   inl_tt). Repeat with the pulse train moved by half a pulse period, so each window
   ends in a pulse. The codes then move by more than 1 LSB, because the window's ends
   cut the pulses elsewhere, and the sweep is judged on rows inl and inl_tt only.
6. Power. With the sweep running at 1.2 V and room temperature, the power drawn from
   vdd, vrefp, vrefn and vcm and by the SAR control, ibias included, must be at most
   350 uW (row power).

Droop, gain, swing, loop stability, start-up, DNL and dynamic range are not measurable at
the pins. They are covered by the benches and the model named in the results table.
