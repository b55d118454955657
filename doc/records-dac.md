# DAC switch records

## Switch conductance at ss_cold, 1.08 V

Every switch of the DAC, and the integrator's reset gate, must conduct at its signal
level in the slowest corner. The switch_sweep bench holds 1 mV across each switch, with
its gate at the on level, and sweeps the signal from 0.40 to 0.85 V. The bottom-plate switches are taken at the size
of one 16-unit group (bit 4), and the top-plate and input-select switches at full size.
The integrator's reset gate is zardi_intcap itself (schematic, 40 um nmos and 80 um pmos,
both l=0.13u), so the record follows the netlist. The table was made with:

    signoff sim signoff/zardi.toml switch_sweep --corner ss_cold

Conductance in uS:

| Level (mV) | Input (smp) | DAC reset | vrefp pmos | vrefn nmos | Mid-scale pmos | Top plate | Input select | Integrator reset |
|---|---|---|---|---|---|---|---|---|
| 400 | 901 | 410 | 0.043 | 294 | 2.9 | 12.9 | 18096 | 7891 |
| 450 | 648 | 289 | 0.3 | 148 | 14.2 | 86.3 | 13216 | 4297 |
| 500 | 421 | 182 | 2.0 | 53.7 | 56.7 | 482 | 8782 | 1831 |
| 550 | 240 | 99.2 | 11.7 | 11.8 | 157 | 1728 | 5178 | 831 |
| 600 | 143 | 59.7 | 45.4 | 1.8 | 317 | 3965 | 3105 | 1506 |
| 650 | 157 | 74.2 | 110 | 0.25 | 521 | 6944 | 3080 | 3450 |
| 700 | 249 | 124 | 198 | 0.035 | 751 | 10395 | 4685 | 6147 |
| 750 | 374 | 188 | 299 | 0.0047 | 996 | 14097 | 6972 | 9283 |
| 800 | 510 | 257 | 409 | 0.00065 | 1245 | 17876 | 9490 | 12652 |
| 850 | 649 | 328 | 521 | 8.9e-05 | 1491 | 21611 | 12081 | 16108 |

Each switch works at its own level: the input and reset switches from 0.45 to 0.85 V,
the vrefp pmos at 0.8 V, the vrefn nmos at 0.4 V, and the mid-scale and top-plate
pmos at vcm (0.6 V). The bench prints the unit time constant (2 fF on its share of the
group switch) at those levels:

| Figure | Value at ss_cold | Meaning |
|---|---|---|
| tau_smp_ps | 224 | input switch, worst from 0.45 to 0.85 V |
| tau_rst_ps | 536 | DAC reset, worst from 0.45 to 0.85 V, against a 5 ns reset phase |
| tau_refp_ps | 78 | vrefp pmos at 0.8 V |
| tau_refn_ps | 109 | vrefn nmos at 0.4 V |
| tau_zer_ps | 101 | mid-scale pmos at 0.6 V |
| g_top_us | 3965 | top-plate pmos at 0.6 V (about 250 ohm, 0.15 ns on the array) |
| g_sel_min_us | 3080 | input select, worst from 0.45 to 0.85 V |
| g_int_min_us | 831 | integrator reset gate, worst from 0.45 to 0.85 V (at 0.55 V) |
| r_int_max_ohm | 1204 | the same as a resistance |

The weakest point is the input transmission gate near 0.6 V, where both of its devices
are close to threshold. Its 224 ps is about 1.5 % of the 15 ns sampling phase.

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
