# Core and bias: records

These tables were made outside CI from the worktree root with the commands given above
each one. The operating-point table reads device currents inside the core, so it runs on
the schematic (`benches/records.toml`, `--schematic`) and was made again on the blocks of
the second stage. The other tables below it date from the first stage, before the core was
drawn, and the crossings of the present design are in `records-crossings.md`.

## Gm stack operating point

Margin is |vds| - |vdsat| in mV of every device of the Gm stack (vdsat is the model's
vdss), with the outputs held by a DC servo at vod = 0 and at vod = 400 mV, which puts each
output at one edge of its window. Devices ending in 1 drive outn, those ending in 2 drive
outp.

```
signoff sim benches/records.toml gm_op --schematic --corner X
signoff sim benches/records.toml gm_op --schematic --corner ff_hot --at vdd=1.08
```

| Device | vod | tt | ss_cold | ff_hot | ff_hot, 1.08 V |
|---|---|---|---|---|---|
| xmtail1 | 0 mV | 36 | 25 | 48 | 28 |
| xmtail1 | 400 mV | 36 | 25 | 48 | 28 |
| xmtail2 | 0 mV | 36 | 25 | 48 | 28 |
| xmtail2 | 400 mV | 36 | 25 | 48 | 28 |
| xmin1 | 0 mV | 48 | 55 | 44 | 32 |
| xmin1 | 400 mV | 48 | 54 | 44 | 31 |
| xmin2 | 0 mV | 48 | 55 | 44 | 32 |
| xmin2 | 400 mV | 48 | 55 | 44 | 32 |
| xmncas1 | 0 mV | 194 | 181 | 194 | 94 |
| xmncas1 | 400 mV | -9 | -27 | -9 | -118 |
| xmncas2 | 0 mV | 194 | 181 | 194 | 94 |
| xmncas2 | 400 mV | 396 | 378 | 396 | 296 |
| xmpcas1 | 0 mV | 224 | 231 | 216 | 117 |
| xmpcas1 | 400 mV | 425 | 436 | 416 | 317 |
| xmpcas2 | 0 mV | 224 | 231 | 216 | 117 |
| xmpcas2 | 400 mV | 23 | 33 | 14 | -90 |
| xmsrc1 | 0 mV | 40 | 26 | 50 | 40 |
| xmsrc1 | 400 mV | 40 | 26 | 50 | 40 |
| xmsrc2 | 0 mV | 40 | 26 | 50 | 40 |
| xmsrc2 | 400 mV | 40 | 26 | 50 | 40 |
| supply current (uA) | 0 | 215 | 196 | 234 | 229 |

The input devices sit 32 to 55 mV inside saturation, against 9 to 73 mV before the bias
took vrn from its own replica (design notes, bias at the passive crossings). The PMOS
sources sit 26 to 50 mV inside saturation, where they were 14 mV in triode at ff_hot and
1.08 V. vcmo sits about 15 mV below the centre of the window: at vod = 400 mV the
falling side's NMOS cascode is 9 to 27 mV in triode at the three corners while the rising
side's PMOS cascode keeps 14 to 33 mV. vcmo is kept there because droop grows with the
output's level (design notes, droop that grows with the swing). At ff_hot and 1.08 V both
cascodes go about 100 mV into triode at the window edges, and the boost loops keep the
gain above 55 dB up to 425 mV (gm_ac, swing_mv at ff_hot_low, `signoff sim
benches/crossings.toml gm_ac --corner ff_hot_low`). The supply
current of bias and core is 4 uA higher at tt than before (215 against 211 uA).

## Gain with and without the boost loops

```
signoff sim signoff/zardi.toml gm_ac --samples 0
signoff sim benches/records.toml gm_ac_fixed --schematic --samples 0
```

`gm_ac_fixed` holds the cascode gates of a second Gm stack at the voltages that the boost
amplifiers of a reference core give at vod = 0. It instantiates the core's own blocks, so
it runs on the schematic, while gm_ac runs on the extracted core.

| Corner | gain_db, boosted (extracted) | gain_db, fixed gates (schematic) | swing_mv, boosted (extracted) |
|---|---|---|---|
| tt | 78.5 | 49.5 | 595 |
| ss_cold | 79.8 | 50.3 | 540 |
| ff_hot | 74.8 | 48.4 | 550 |

With fixed gates the cell would miss the 55 dB row at every corner.

## Reset gate on-resistance

```
signoff sim benches/records.toml reset_ron --schematic --samples 0
```

Worst on-resistance of the 40/80 um differential reset gate from 0.45 to 0.85 V. The
inputs are shorted through the reset, so the gate only settles the held voltage in 45 ns
(its time constant with the output capacitance is a few nanoseconds at ss_cold).

| Corner | ron_max_ohm |
|---|---|
| tt | 104 |
| ss_cold | 1204 |
| ff_hot | 40 |

## Crossings and the stuck CMFB

The blocks at the crossings, and the start-up with vcmfb forced to vdd at every corner and
crossing, are in `records-crossings.md`.
