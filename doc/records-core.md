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
signoff sim benches/records.toml gm_op --schematic --samples 0
signoff sim benches/records.toml gm_op --schematic --corner ff_hot --at vdd=1.08
```

| Device | vod | tt | ss_cold | ff_hot | ff_hot, 1.08 V |
|---|---|---|---|---|---|
| xmtail1 | 0 mV | 35 | 23 | 49 | 28 |
| xmtail1 | 400 mV | 35 | 23 | 49 | 28 |
| xmtail2 | 0 mV | 35 | 23 | 49 | 28 |
| xmtail2 | 400 mV | 35 | 23 | 49 | 28 |
| xmin1 | 0 mV | 38 | 9 | 72 | 29 |
| xmin1 | 400 mV | 37 | 9 | 72 | 28 |
| xmin2 | 0 mV | 38 | 9 | 72 | 29 |
| xmin2 | 400 mV | 38 | 9 | 73 | 30 |
| xmncas1 | 0 mV | 218 | 224 | 196 | 106 |
| xmncas1 | 400 mV | 16 | 16 | -6 | -101 |
| xmncas2 | 0 mV | 218 | 224 | 196 | 106 |
| xmncas2 | 400 mV | 420 | 421 | 399 | 308 |
| xmpcas1 | 0 mV | 203 | 201 | 186 | 161 |
| xmpcas1 | 400 mV | 403 | 407 | 387 | 361 |
| xmpcas2 | 0 mV | 203 | 201 | 186 | 161 |
| xmpcas2 | 400 mV | 1 | 4 | -16 | -42 |
| xmsrc1 | 0 mV | 48 | 61 | 47 | -14 |
| xmsrc1 | 400 mV | 49 | 61 | 47 | -14 |
| xmsrc2 | 0 mV | 48 | 61 | 47 | -14 |
| xmsrc2 | 400 mV | 48 | 60 | 47 | -15 |
| supply current (uA) | 0 | 211 | 191 | 230 | 224 |

The input devices now sit 9 to 73 mV inside saturation (R16), against -12 to +29 mV before
the repairs. At the window edges the cascode on the falling side goes into triode (down to
-101 mV at ff_hot and 1.08 V), and at ff_hot, 1.08 V the PMOS sources are 14 mV short of
saturation. The boost loops keep the gain above 55 dB through it (gm_ac, swing_mv of 425 mV
at ff_hot_low in `doc/records-crossings.md`).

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
