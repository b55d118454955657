# Core and bias: records

These tables were made outside CI from the worktree root with the commands given above
each one. The operating-point table reads device currents inside the core, so it runs on
the schematic (`benches/records.toml`, `--schematic`) and was made again on the blocks of
the second stage. The other tables below it date from the first stage, before the core was
drawn, and the crossings of the present design are in `records-crossings.md`.

## Branch current and bias sinks

```
signoff sim benches/records.toml bias_op --schematic --corner CORNER
signoff sim signoff/zardi.toml startup --corner CORNER
```

bias_op holds the core in reset with zero input and reads the bias and the Gm branches
at the operating point, on the schematic, because it reads device currents in the core.
The first column of each corner is the parent of the matched-vds reference (commit
af6b115), the second the present design. The branch currents are read at the core's
branch supply pins.

| Quantity | tt, before | tt | ss_cold, before | ss_cold | ff_hot, before | ff_hot |
|---|---|---|---|---|---|---|
| Gm branch (uA), 75 by design | 68.43 | 74.45 | 63.38 | 74.09 | 73.64 | 76.15 |
| xmref vds (mV) | 271.5 | 175.7 | 333.9 | 148.8 | 203.0 | 179.6 |
| tail vds (mV) | 169.2 | 165.2 | 137.3 | 133.5 | 207.7 | 203.9 |
| tail vds - vdsat (mV) | 35.1 | 29.1 | 22.6 | 15.6 | 49.3 | 44.5 |
| xmpsink (uA) | 2.399 | 2.353 | 2.040 | 2.127 | 2.726 | 2.571 |
| xmcsink (uA) | 0.761 | 0.755 | 0.578 | 0.612 | 0.945 | 0.899 |
| xmtsink (uA) | 1.319 | 1.297 | 1.115 | 1.175 | 1.531 | 1.440 |
| xmnsink (uA) | 7.531 | 7.335 | 6.775 | 7.012 | 8.285 | 7.774 |
| xmpsnk (uA) | 0.779 | 0.772 | 0.593 | 0.628 | 0.962 | 0.915 |
| boostp tail (uA) | 4.504 | 4.759 | 4.029 | 4.579 | 4.886 | 4.936 |
| CMFB tail (uA) | 4.555 | 4.819 | 4.138 | 4.638 | 4.934 | 4.995 |
| vicm (V) | 0.420 | 0.418 | 0.464 | 0.465 | 0.374 | 0.370 |
| vrn (V) | 0.321 | 0.324 | 0.248 | 0.250 | 0.410 | 0.421 |
| vrp (V) | 1.002 | 0.996 | 0.885 | 0.904 | 1.107 | 1.091 |
| vcmo (V) | 0.661 | 0.660 | 0.566 | 0.577 | 0.758 | 0.756 |
| CM offset in reset (mV) | +2.0 | -8.1 | +5.4 | -27.6 | -1.5 | -2.2 |
| supply of bias and core (uA) | 210.6 | 222.9 | 191.2 | 216.4 | 229.8 | 232.2 |

The startup bench reads the branches on the extracted core at the end of the first
window, 1.1 us after the supply ramp.

| Startup, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| branch_current_pct | -1.13 | -1.62 | +1.02 |
| cm_err_mv | 3.2 | 14.7 | 11.7 |
| aux_err_mv | 4.0 | 2.0 | 10.3 |

## Held-offset split

```
python3 benches/held_offset_split.py build/runs/ho30/spec/held_offset/tt_sample_1/cells.spice GROUP build/split/GROUP
signoff sim build/split/GROUP/split.toml held_offset --corner tt --samples 10 -j 1
signoff sim signoff/zardi.toml held_offset --corner tt --samples 30 -j 1
```

Mismatch on one group at a time, 10 samples a group, on the extracted core of the matched
tail reference with the C_int units at 15.9 um (attempt 8 of the design notes). The last
line is all groups at once over 30 samples on the same netlist. With every group off,
two samples read the same -0.0019 LSB, so the copy's switch removes every draw.

| Group | Devices with mismatch | Sigma (LSB) | Mean (LSB) | Budget (LSB) |
|---|---|---|---|---|
| Input pair | 40 fingers | 4.72 | +0.71 | 2.0 |
| Tails | 30 fingers | 2.47 | +0.88 | 1.0 |
| Aux amplifiers and their mirrors, with the N compensation capacitors | 38 | 2.21 | +0.31 | 1.5 |
| PMOS sources | 32 fingers | 1.97 | -1.05 | 1.4 |
| NMOS and PMOS cascodes | 66 fingers | 0.02 | | |
| Input short and its dummies | 8 | 0.01 | | |
| Integration capacitors | 8 | below 0.001 | | |
| Degeneration resistor | 1 | below 0.001 | | |
| Reset gate | 24 | below 0.001 | | |
| CMFB | 30 | below 0.001 | | |
| Bias (zardi_bias) | 25 | below 0.001 | | |
| DAC (zardi_dac) | 632 | below 0.001 | | |
| Root sum square | | 6.09 | | 3.4 |
| All groups at once, 30 samples | | 5.51 | -1.16 | 3.9 |

The present design (C_int units 16.4 um) reads 17.49 LSB by the row's statistic, mean
+1.06 and sigma 5.48 LSB over the same 30 seeds.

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

## Held offset in the channel's own window (R24)

```
signoff sim benches/records.toml channel_zero --corner tt --samples 30
```

channel_zero runs the whole channel (extracted core, the other blocks as schematics, the
SAR control in Icarus) for two windows at zero input and reads the held differential output
when the top-plate gate crosses mid-supply. Beside it, the held_offset row's core bench
over the same seeds, before the PMOS sources went from 30.4 to 30.8 um and in the CI run
of 2026-12-26 with 30.8 um, the design of the channel_zero record:

| Bench, 30 samples at tt | Mean (LSB) | Sigma (LSB) | 3 sigma about the mean (LSB) |
|---|---|---|---|
| held_offset (core, ideal release, DAC joined), 30.4 um sources | +0.35 | 4.18 | 12.9 |
| held_offset, 30.8 um sources (CI) | -0.69 | 4.30 | 13.6 |
| channel_zero, first window | -0.07 | 5.69 | 17.1 |
| channel_zero, second window | -0.06 | 5.69 | 17.1 |

The channel's sigma is 32 % above the core bench's on the same design, about twice the
combined uncertainty of the two estimates, so the core bench does not stand for the channel's window, and the
held offset is judged by the larger figure.
