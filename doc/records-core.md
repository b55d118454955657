# Core and bias: records

These tables were made outside CI from the worktree root with the commands given above
each one. They describe the schematic with estimated wiring, loaded by the real zardi_dac
in its joined state.

## Gm stack operating point

Margin is |vds| - |vdsat| in mV of every device of the Gm stack (vdsat is the model's
vdss), with the outputs held by a DC servo at vod = 0 and at vod = 400 mV, which puts each
output at one edge of its window. Devices ending in 1 drive outn, those ending in 2 drive
outp.

```
signoff sim signoff/zardi.toml gm_op --corner tt
signoff sim signoff/zardi.toml gm_op --corner ss_cold
signoff sim signoff/zardi.toml gm_op --corner ff_hot
signoff sim signoff/zardi.toml gm_op --corner ff_hot --at vdd=1.08
```

| Device | vod | tt | ss_cold | ff_hot | ff_hot, 1.08 V |
|---|---|---|---|---|---|
| xmtail1 | 0 mV | 35 | 24 | 48 | 26 |
| xmtail1 | 400 mV | 35 | 24 | 48 | 26 |
| xmtail2 | 0 mV | 35 | 24 | 48 | 26 |
| xmtail2 | 400 mV | 35 | 24 | 48 | 26 |
| xmin1 | 0 mV | 7 | -11 | 29 | -5 |
| xmin1 | 400 mV | 6 | -12 | 28 | -6 |
| xmin2 | 0 mV | 7 | -11 | 29 | -5 |
| xmin2 | 400 mV | 7 | -11 | 29 | -5 |
| xmncas1 | 0 mV | 231 | 246 | 208 | 127 |
| xmncas1 | 400 mV | 29 | 39 | 6 | -78 |
| xmncas2 | 0 mV | 231 | 246 | 208 | 127 |
| xmncas2 | 400 mV | 433 | 443 | 410 | 329 |
| xmpcas1 | 0 mV | 220 | 223 | 200 | 127 |
| xmpcas1 | 400 mV | 421 | 428 | 400 | 328 |
| xmpcas2 | 0 mV | 220 | 223 | 200 | 127 |
| xmpcas2 | 400 mV | 19 | 26 | -2 | -78 |
| xmsrc1 | 0 mV | 53 | 39 | 71 | 40 |
| xmsrc1 | 400 mV | 53 | 39 | 71 | 40 |
| xmsrc2 | 0 mV | 53 | 39 | 71 | 40 |
| xmsrc2 | 400 mV | 53 | 39 | 71 | 39 |
| supply current (uA) | 0 | 210 | 192 | 228 | 222 |

At ff_hot and 1.08 V both cascodes are about 80 mV into triode at the window edges, yet
the boost loops keep the gain above 55 dB up to 435 mV (see below). The input devices sit
at their saturation edge in every case.

## Gain with and without the boost loops

```
signoff sim signoff/zardi.toml gm_ac --corner CORNER
signoff sim signoff/zardi.toml gm_ac_fixed --corner CORNER
```

`gm_ac_fixed` holds the cascode gates of a second Gm stack at the voltages that the boost
amplifiers of a reference core give at vod = 0.

| Corner | gain_db, boosted | gain_db, fixed gates | swing_mv, boosted |
|---|---|---|---|
| tt | 74.9 | 46.2 | 595 |
| ss_cold | 75.5 | 45.9 | 550 |
| ff_hot | 71.3 | 45.6 | 595 |

## Crossings

Every core bench was run at the three corners and at ff_hot with 1.08 V
(`signoff sim signoff/zardi.toml BENCH --corner ff_hot --at vdd=1.08`).

| Figure | tt | ss_cold | ff_hot | ff_hot, 1.08 V |
|---|---|---|---|---|
| droop.droop_pct | -0.29 | -0.43 | 0.01 | 0.17 |
| gm_ac.gain_db | 74.9 | 75.5 | 71.3 | 70.0 |
| gm_ac.swing_mv | 595 | 550 | 595 | 435 |
| gm_ac.cm_offset_mv | 0.1 | 5.4 | -1.6 | -5.4 |
| gm_ac.cm_shift_300_mv | 0.1 | -1.0 | 0.2 | -0.1 |
| cmfb_loop.pm_deg | 77.4 | 77.4 | 76.1 | 75.9 |
| boost_loop.pm_deg (lowest of four) | 56.0 | 58.5 | 53.8 | 55.6 |
| startup.cm_err_mv | 2.3 | 6.9 | 1.0 | 3.2 |
| startup.aux_err_mv | 5.2 | 2.2 | 11.2 | 7.3 |
| startup.branch_err_pct | 6.9 | 12.9 | 0.6 | 1.8 |
| gm_lin.gm1_us | 661 | 647 | 668 | 659 |
| gm_lin.gm1_drop_pct | 0.92 | 1.18 | 0.84 | 0.93 |

The gm1 drop misses its 1 % budget at ss_cold (1.18 %). The negative droop at tt comes from
the voltage dependence of the switch capacitance on the outputs, which makes the slope
grow slightly over the window.

## Reset gate on-resistance

```
signoff sim signoff/zardi.toml reset_ron --corner CORNER
```

Worst on-resistance of the differential reset gate from 0.45 to 0.85 V:

| Corner | ron_max_ohm |
|---|---|
| tt | 26 |
| ss_cold | 301 |
| ff_hot | 10 |
| ff_hot, 1.08 V | 19 |

## Start-up with a stuck CMFB

```
signoff sim signoff/zardi.toml startup_stuck --corner tt
```

The start-up bench with 1 kohm from vcmfb to vdd, which holds the Gm PMOS sources off. Both
outputs end the window at 0 V, aux_err_mv is 320 and branch_err_pct is 100, so the bench
withholds cm_err_mv as it must.
