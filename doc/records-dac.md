# DAC switch records

## Switch conductance at ss_cold, 1.08 V

Every switch of the DAC, and the integrator's reset gate, must conduct at its signal
level in the slowest corner. The switch_sweep bench holds 1 mV across each switch, with
its gate at the on level, and sweeps the signal from 0.40 to 0.85 V. The bottom-plate switches are taken at the size
of one 16-unit group (bit 4), and the top-plate and input-select switches at full size.
The integrator's reset gate is a copy of the transmission gate in zardi_intcap (160 um
nmos, 320 um pmos, both l=0.13u). The table was made with:

    signoff sim signoff/zardi.toml switch_sweep --corner ss_cold

Conductance in uS:

| Level (mV) | Input (smp) | DAC reset | vrefp pmos | vrefn nmos | Mid-scale pmos | Top plate | Input select | Integrator reset |
|---|---|---|---|---|---|---|---|---|
| 400 | 1165 | 410 | 0.04 | 294 | 2.9 | 8.0 | 45240 | 31564 |
| 450 | 844 | 289 | 0.30 | 148 | 14.2 | 53.9 | 33040 | 17187 |
| 500 | 554 | 182 | 2.0 | 53.7 | 56.7 | 301 | 21954 | 7324 |
| 550 | 321 | 99.2 | 11.7 | 11.8 | 157 | 1080 | 12945 | 3322 |
| 600 | 192 | 59.7 | 45.4 | 1.8 | 317 | 2478 | 7763 | 6025 |
| 650 | 200 | 74.2 | 110 | 0.25 | 521 | 4340 | 7700 | 13800 |
| 700 | 312 | 124 | 198 | 0.03 | 751 | 6497 | 11712 | 24590 |
| 750 | 466 | 188 | 299 | 0.005 | 996 | 8810 | 17430 | 37133 |
| 800 | 635 | 257 | 409 | 0.0006 | 1245 | 11173 | 23726 | 50608 |
| 850 | 808 | 328 | 521 | 0.0001 | 1491 | 13507 | 30202 | 64430 |

Each switch works at its own level: the input and reset switches from 0.45 to 0.85 V,
the vrefp pmos at 0.8 V, the vrefn nmos at 0.4 V, and the mid-scale and top-plate
pmos at vcm (0.6 V). The bench prints the unit time constant (2 fF on its share of the
group switch) at those levels:

| Figure | Value at ss_cold | Meaning |
|---|---|---|
| tau_smp_ps | 167 | input switch, worst from 0.45 to 0.85 V |
| tau_rst_ps | 536 | DAC reset, worst from 0.45 to 0.85 V, against a 5 ns reset phase |
| tau_refp_ps | 78 | vrefp pmos at 0.8 V |
| tau_refn_ps | 109 | vrefn nmos at 0.4 V |
| tau_zer_ps | 101 | mid-scale pmos at 0.6 V |
| g_top_us | 2478 | top-plate pmos at 0.6 V (about 400 ohm, 0.2 ns on the array) |
| g_sel_min_us | 7700 | input select, worst from 0.45 to 0.85 V |
| g_int_min_us | 3322 | integrator reset gate, worst from 0.45 to 0.85 V (at 0.55 V, about 300 ohm) |

The weakest point is the input transmission gate near 0.6 V, where both of its devices
are close to threshold. Its 167 ps is about 1 % of the 15 ns sampling phase.

The integrator's reset gate is weakest at 0.55 V, close to the output common mode, where
it still gives about 300 ohm.

At the other corners the same bench gives shorter time constants (worst tau_rst_ps is
99 at tt and 49 at ff_hot).

## Block benches at the three corners

Made with `signoff sim signoff/zardi.toml BENCH --corner CORNER` for BENCH comp, drv
and dac. The drv and dac benches load the integrator reset lines with copies of the
reset gate of zardi_intcap (160 um nmos, 320 um pmos). The comparator's input step is 0.67 mV, half an LSB times the top-plate
attenuation that the dac bench measures at tt.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comp.resolve_ns | 0.77 | 1.51 | 0.52 |
| comp.resolve_neg_ns | 0.66 | 1.34 | 0.44 |
| comp.resolve_pos_ns | 0.77 | 1.51 | 0.52 |
| comp.sign_neg, comp.sign_pos | 1, 1 | 1, 1 | 1, 1 |
| comp.comp_power_uw | 13.4 | 9.5 | 18.4 |
| comp.comp_noise_uv (.noise estimate) | 211 | 172 | 252 |
| drv.nov_rstd_smp_ps | 616 | 818 | 530 |
| drv.nov_smp_ref_ps | 390 | 477 | 357 |
| drv.nov_smp_rsti_ps | 591 | 775 | 513 |
| drv.nov_top_rsti_ps | 5678 | 5903 | 5587 |
| drv.nov_ref_zer_ps | 671 | 891 | 579 |
| drv.nov_zer_ref_ps | 499 | 628 | 450 |
| drv.nov_ref_rstd_ps | 627 | 822 | 547 |
| drv.drv_power_uw | 30.6 | 23.6 | 40.8 |
| drv.drv_decision_errors | 0 | 0 | 0 |
| drv.drv_kick_mv | 0.62 | 0.73 | 1.56 |
| dac.dac_gain_pct | 86.3 | 87.4 | 85.1 |
| dac.dac_offset_lsb | -0.01 | -0.01 | -0.05 |
| dac.dac_err_lsb | 0.08 | 0.05 | 0.08 |
| dac.dac_test_code | 95.99 | 95.99 | 96.01 |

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
