# DAC switch records

## Switch conductance at ss_cold, 1.08 V

Every switch of the DAC, and the integrator's reset gate, must conduct at its signal
level in the slowest corner. The switch_sweep bench holds 1 mV across each switch, with
its gate at the on level, and sweeps the signal from 0.40 to 0.85 V. The bottom-plate switches are taken at the size
of one 16-unit group (bit 4), and the top-plate and input-select switches at full size.
The top-plate column is one of the two 10 um pmos from a top plate to vcm, the sampling
and select gates have 1.5 times as much pmos as nmos width.
The integrator's reset gate is zardi_intcap itself (schematic, 40 um nmos and 80 um pmos,
both l=0.13u), so the record follows the netlist. The table was made with:

    signoff sim signoff/zardi.toml switch_sweep --corner ss_cold

Conductance in uS:

| Level (mV) | Input (smp) | DAC reset | vrefp pmos | vrefn nmos | Mid-scale pmos | Top plate | Input select | Integrator reset |
|---|---|---|---|---|---|---|---|---|
| 400 | 699 | 410 | 0.0435 | 294 | 2.9 | 6.4 | 14384 | 7891 |
| 450 | 499 | 289 | 0.299 | 148 | 14.2 | 43.1 | 10492 | 4297 |
| 500 | 321 | 182 | 2.0 | 53.7 | 56.7 | 241 | 6973 | 1831 |
| 550 | 186 | 99.2 | 11.7 | 11.8 | 157 | 864 | 4198 | 831 |
| 600 | 131 | 59.7 | 45.4 | 1.8 | 317 | 1983 | 2878 | 1506 |
| 650 | 178 | 74.2 | 110 | 0.254 | 521 | 3472 | 3484 | 3450 |
| 700 | 298 | 124 | 198 | 0.0347 | 751 | 5198 | 5592 | 6147 |
| 750 | 447 | 188 | 299 | 0.00475 | 996 | 7048 | 8366 | 9283 |
| 800 | 610 | 257 | 409 | 0.000649 | 1245 | 8938 | 11395 | 12652 |
| 850 | 777 | 328 | 521 | 8.93e-05 | 1491 | 10805 | 14506 | 16108 |

Each switch works at its own level: the input and reset switches from 0.45 to 0.85 V,
the vrefp pmos at 0.8 V, the vrefn nmos at 0.4 V, and the mid-scale and top-plate
pmos at vcm (0.6 V). The bench prints the unit time constant (2 fF on its share of the
group switch) at those levels:

| Figure | Value at ss_cold | Meaning |
|---|---|---|
| tau_smp_ps | 245 | input switch, worst from 0.45 to 0.85 V |
| tau_rst_ps | 536 | DAC reset, worst from 0.45 to 0.85 V, against a 5 ns reset phase |
| tau_refp_ps | 78 | vrefp pmos at 0.8 V |
| tau_refn_ps | 109 | vrefn nmos at 0.4 V |
| tau_zer_ps | 101 | mid-scale pmos at 0.6 V |
| g_top_us | 1983 | top-plate pmos to vcm at 0.6 V |
| g_sel_min_us | 2878 | input select, worst from 0.45 to 0.85 V |
| g_int_min_us | 831 | integrator reset gate, worst from 0.45 to 0.85 V (at 0.55 V) |
| r_int_max_ohm | 1204 | the same as a resistance |

The weakest point is the input transmission gate near 0.6 V, where both of its devices
are close to threshold. Its 245 ps is about 1.6 % of the 15 ns sampling phase.

The integrator's reset gate is weakest at 0.55 V, close to the output common mode, where
it gives 1204 ohm (104 ohm at tt and 40 ohm at ff_hot from the same bench). An earlier
version of this record copied the first gate of 160 um and 320 um, which read about 300
ohm here.

### Residual at release

The inputs are shorted through the whole reset, so the gate carries no signal current
when it opens, and the residual has two parts:

- The held voltage that the gate has not yet removed. The gate works on the outputs'
  capacitance with the DAC disconnected, about 2.3 pF a side, or 1.15 pF across the gate.
  At 1204 ohm that is a time constant of about 1.4 ns, and the reset lasts about 45 ns,
  so even 400 mV before the reset leaves nothing that can be measured.
- The Gm cell's offset current through the gate's resistance. held_offset prints it as
  reset_residual_lsb, read just before the release. Two mismatch samples at ss_cold
  (`signoff sim signoff/zardi.toml held_offset --corner ss_cold --samples 2`, extracted
  core) read -0.35 LSB and +0.19 LSB for held offsets of -8.9 and +6.7 LSB, and the same
  samples read -0.03 and +0.02 LSB at tt. The residual is about 4 % of the held offset at
  ss_cold, 0.6 LSB for a 15 LSB sample.

The residual budget at release is 2 % of full scale at a pulse peak, 3.8 LSB. At ss_cold
the gate leaves at most about 0.6 LSB, and it is an offset, not a gain error, because the
inputs are shorted when the gate opens.

At the other corners the same bench gives shorter time constants (worst tau_rst_ps is
99 at tt and 49 at ff_hot).

## Offset, bit weights and carry transitions

The dac bench lets the SAR control (Icarus) convert six held levels through the drivers,
the DAC and the comparator, each level a quarter LSB from a code edge, and reads the
top-plate difference before every compare edge. A trial's level is the held input at
which that difference would be zero, taken from the conversion that applied the trial
with the attenuation of a 64 LSB held step. Bits 0 to 5 come from the conversion of 0.25
LSB, where each is tried alone; bit 6 (the 63/64 carry), bit 7 (127/128) and 191/192
from conversions just beside those edges. The offset is the error of the first
transition (trial 1), a weight error is a level less its design value and the offset,
and the systematic error is the worst level error with the offset included. The levels
are printed in LSB (ideal: the code), and the figures are from the schematic of the DAC,
comparator and drivers:

    signoff sim signoff/zardi.toml dac --corner CORNER
    signoff sim benches/crossings.toml dac --corner ss_cold_bcs

Before the fix the same conversions ran on the netlists of commit af6b115 in a copy of
the bench (levels 0.25, 64.25, 85.25, 113.25, 128.25 and 192.25 LSB, no test pin). After
the fix the bench's own levels are 0.25, 64.25, 84.75, 112.75, 128.25 and 191.75 LSB,
three above and three below their edge.

| Figure | tt, before | ss_cold_bcs, before | tt | ss_cold | ff_hot | ss_cold_bcs | tt_cold_bcs |
|---|---|---|---|---|---|---|---|
| dac_w0_lsb (trial 1) | 0.996 | 0.995 | 1.001 | 1.003 | 0.992 | 1.000 | 1.001 |
| dac_w1_lsb | 1.990 | 1.988 | 2.000 | 2.007 | 1.993 | 1.999 | 1.999 |
| dac_w2_lsb | 3.977 | 3.972 | 3.998 | 4.008 | 3.994 | 3.997 | 3.996 |
| dac_w3_lsb | 7.951 | 7.939 | 7.994 | 8.003 | 7.995 | 7.993 | 7.991 |
| dac_w4_lsb | 15.901 | 15.874 | 15.986 | 15.997 | 15.999 | 15.985 | 15.979 |
| dac_w5_lsb | 31.817 | 31.774 | 31.971 | 32.001 | 32.006 | 31.973 | 31.959 |
| dac_w6_lsb, dac_t64_lsb (carry 63/64) | 63.730 | 63.637 | 63.948 | 64.029 | 64.026 | 63.961 | 63.926 |
| dac_t85_lsb | 84.741 | 84.736 | 84.930 | 85.030 | 85.035 | 84.949 | 84.903 |
| dac_t113_lsb | 112.666 | 112.671 | 112.91 | 113.03 | 113.05 | 112.93 | 112.87 |
| dac_w7_lsb, dac_t128_lsb (carry 127/128) | 127.603 | 127.599 | 127.89 | 128.03 | 128.05 | 127.93 | 127.86 |
| dac_t192_lsb (carry 191/192) | 191.522 | 191.635 | 191.85 | 192.01 | 192.06 | 191.91 | 191.80 |
| dac_offset_lsb | -0.004 | -0.005 | 0.001 | 0.003 | -0.008 | 0.000 | 0.000 |
| dac_weight_err_lsb | 0.474 | 0.396 | 0.152 | 0.027 | 0.068 | 0.090 | 0.197 |
| dac_sys_err_lsb | 0.478 | 0.401 | 0.152 | 0.030 | 0.060 | 0.090 | 0.197 |
| dac_decision_errors (of 6) | 1 | 1 | 3 | 0 | 3 | 3 | 3 |
| dac_gain_pct | 84.5 | 83.3 | 86.2 | 87.1 | 84.9 | 85.1 | 85.0 |
| dac_test_code | - | - | 96.07 | 95.97 | 95.96 | 96.06 | 96.10 |

Before the fix one conversion at each corner read a wrong code: at tt 192.25 LSB read
193, and at ss_cold_bcs 64.25 LSB read 63 with -0.80 mV on the top plates, after a
decision of the other sign (the comparator memory of R17). The levels below their edge
were not tried then. After the fix the DAC's own error is at most 0.20 LSB (tt_cold_bcs,
carry 191/192) and its offset under 0.01 LSB at every corner run. The decision errors at
tt, ff_hot, ss_cold_bcs and tt_cold_bcs are the comparator's: at each of them the three
levels a quarter LSB below an edge (84.75, 112.75 and 191.75) read 85, 113 and 192,
although the top plates before the edge show the trial above the held input. The trial
levels above put that bias of the decision towards keeping a trial at more than 0.18 LSB
at tt, 0.31 at ff_hot, 0.20 at ss_cold_bcs and 0.15 at tt_cold_bcs. At ss_cold every
code is right.

The former bench's dac_err_lsb (the worst transfer error from code 0 to 255 for one held
input of 160 LSB, gain from the end points) is replaced by these figures. It read the top
plates far from balance, where their nonlinear load makes the difference scale by about
1 % with the comparator's state. Its 0.87 LSB at tt held about 0.4 LSB of the sampling
error above and the rest from that scaling.

## Block benches at the three corners

Made with `signoff sim signoff/zardi.toml BENCH --corner CORNER` for BENCH comp, drv
and dac. The drv and dac benches load the integrator reset lines with copies of the
reset gate of zardi_intcap (40 um nmos, 80 um pmos). The comparator's input step is 0.67 mV, half an LSB times the top-plate
attenuation that the dac bench measures at tt.

The drv and dac figures at tt and ss_cold were taken again with the narrower input path
(60 um select switches, 0.2 um a unit sampling switches, 80 um top-plate pmos). The comp
figures and the ff_hot column are from the earlier sizes. The top-plate attenuation at tt is
now 84.2 %, so half an LSB on the top plates is 0.66 mV, a little under the comp bench's step.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp.resolve_ns | 0.77 | 1.51 | 0.52 |
| comp.resolve_neg_ns | 0.66 | 1.34 | 0.44 |
| comp.resolve_pos_ns | 0.77 | 1.51 | 0.52 |
| comp.sign_neg, comp.sign_pos | 1, 1 | 1, 1 | 1, 1 |
| comp.comp_power_uw | 13.4 | 9.5 | 18.4 |
| comp.comp_noise_uv (.noise estimate) | 211 | 172 | 252 |
| drv.nov_rstd_smp_ps | 607 | 805 | 530 |
| drv.nov_smp_ref_ps | 401 | 490 | 357 |
| drv.nov_smp_rsti_ps | 602 | 788 | 513 |
| drv.nov_top_rsti_ps | 5637 | 5847 | 5587 |
| drv.nov_ref_zer_ps | 670 | 891 | 579 |
| drv.nov_zer_ref_ps | 499 | 628 | 450 |
| drv.nov_ref_rstd_ps | 627 | 822 | 547 |
| drv.drv_power_uw | 30.6 | 23.6 | 40.8 |
| drv.drv_decision_errors | 0 | 0 | 0 |
| drv.drv_kick_mv | 0.64 | 0.74 | 1.56 |
| dac.dac_gain_pct | 84.2 | 85.3 | 85.1 |
| dac.dac_offset_lsb | -0.13 | -0.01 | -0.05 |
| dac.dac_err_lsb | 0.15 | 0.05 | 0.08 |
| dac.dac_test_code | 96.07 | 95.99 | 96.01 |

The dac rows of this table come from the former dac bench, which the section above
replaces. With the comparator's drain equalizer (R17) the comp bench at ss_cold gives
resolve_ns 1.68, sign_neg and sign_pos 1, comp_power_uw 12.2 and comp_noise_uv 189
(`signoff sim signoff/zardi.toml comp --corner ss_cold`).

The three benches were also run at ff_hot with the supply at 1.08 V (`--at vdd=1.08`),
the fast and hot crossing at low supply:

| Figure | ff_hot, 1.08 V |
|---|---|
| comp.resolve_ns | 0.66 |
| comp.sign_neg, comp.sign_pos | 1, 1 |
| comp.comp_noise_uv | 223 |
| drv.nov_min_ps | 466 |
| drv.drv_decision_errors | 0 |
| drv.drv_kick_mv | 0.34 |
| dac.dac_err_lsb | 0.07 |
| dac.dac_test_code | 96.01 |

The comparator and drivers together take 44 uW at tt, above the 40 uW that the plan
gave the comparator, DAC and drivers. Most of the driver power goes into the
integrator reset lines and the DAC's input switch gates.

## Integrator benches with the DAC joined

Made with `signoff sim signoff/zardi.toml BENCH --corner CORNER` for BENCH droop, gm_ac and
cmfb_loop, after the input path was narrowed. The droop bench holds 30 mV of DC input, so
v50 is the differential output 50 ns after the reset opens (300 mV intended).

| Figure | tt | ss_cold |
|---|---|---|
| droop v50 (mV) | 236.3 | 224.2 |
| droop.droop_pct | 0.14 | 0.46 |
| gm_ac.gain_db | 75.1 | 75.6 |
| gm_ac.swing_mv | 595 | 550 |
| cmfb_loop.pm_deg | 73.0 | 74.0 |

With the former input path (150 um select switches, 0.25 um a unit sampling switches) v50
was 205.0 mV at tt and 200.2 mV at ss_cold, with droop_pct 0.16 and 0.01.
At ff_hot the droop bench gives v50 253.1 mV and droop_pct 0.06 with the new input path.

After the converter fix of R17 (sampling and select gates 1.5 pmos to nmos at the same
total width, differential top-plate switch), with the extracted core:

    signoff sim signoff/zardi.toml droop --corner CORNER

| Figure | tt | ss_cold |
|---|---|---|
| droop v50 (mV) | 311.9 | 306.3 |
| droop.held_mv | 310.5 (306.8 before) | 294.4 (291.9 before) |
| droop.droop_pct | 0.87 (0.97 before) | 0.12 (0.36 before) |

The drv bench at tt after the fix (`signoff sim signoff/zardi.toml drv --corner tt`, schematic)
gives nov_min_ps 279, drv_decision_errors 0, drv_kick_mv 0.75 and drv_power_uw 27.6.
