# Timing records

The window ends at 50 ns, when the Gm cell's inputs are shorted, and the top plates open
at 55 ns on a held output. These runs were made outside CI from the worktree root, on the
extracted core with every other block as a schematic, with the blocks of the commit that
adds this file.

## Channel at both pulse phases

```
signoff sim signoff/zardi.toml channel --samples 0
signoff sim signoff/zardi.toml channel_phase --samples 0
```

In channel_phase the pulse train is moved by half a pulse period, so every window starts
in a gap and ends in the middle of a pulse, with the same 25 ns of pulse. Both decks run
in CI at every corner (rows function and function_phase).

| Corner | code_err_lsb, window ends in a gap | code_err_lsb, window ends in a pulse | Code of 8/8, gap | Code of 8/8, pulse |
|---|---|---|---|---|
| tt | 0.91 | 0.53 | 188 | 191 |
| ss_cold | 0.77 | 0.72 | 182 | 186 |
| ff_hot | 0.73 | 0.61 | 198 | 200 |

Before the input short, a window that ended in a pulse read 1.42 LSB off at tt, because
the DAC's input path lagged the ramp at the sampling instant. With the inputs shorted
5 ns before the top plates open, the held voltage is still when it is sampled.

The gaps between gate crossings in the same runs (ps, shortest of the ten windows):

| Corner | clock edge to top plate | DAC reset to input switches | top plates to input switches | input switches to integrator reset | input switches to MSB trial | integrator reset to input release |
|---|---|---|---|---|---|---|
| tt | 1086 | 670 | 545 | 556 | 476 | 338 |
| ss_cold | 1531 | 908 | 995 | 895 | 772 | 544 |
| ff_hot | 837 | 568 | 349 | 395 | 336 | 236 |

## Driver skew (R4, R23)

```
make channel-skew
```

The target runs channel, channel_skew_late and channel_skew_early at ss_cold and ff_hot.
30 fF behind the logic's 1 kohm delays a group of logic edges at the driver inputs by
about 30 ps: top in channel_skew_late, and smp, rsti and cnv together in
channel_skew_early, so that top leads them.

Two effects move the codes. An overlap of the switches at the sampling instant (R4)
would change what the DAC takes from the held output. A later rsti also releases the
integrator later, so a window that starts in the middle of a pulse holds about 30 ps
less of pulse, and the held voltage itself falls. code_err follows both, so the channel
bench now also reads the sample that reached the DAC, from its top plates before the
first, second and last compare edges (sampled_mv, in held-voltage units, to a fraction of
an LSB), beside the held voltage at the sampling instant (held_mv). The overlap loss is
the change of sampled - held with skew, and the shortened window is the change of held.

These runs were made on the design of the commit that adds this section, before the
converter's systematic error was mended, so sampled - held still carries that error
(about 0.5 LSB at ss_cold). The skew moves it by at most 0.03 LSB.

ss_cold:

| Level | Held, plain (mV) | Sampled - held, plain (LSB) | Held moved, top early (LSB) | Sampled - held moved, top early (LSB) | Held moved, top late (LSB) | Sampled - held moved, top late (LSB) |
|---|---|---|---|---|---|---|
| 1/8 | 35.59 | +0.287 | -0.050 | +0.003 | +0.000 | +0.006 |
| 2/8 | 71.16 | +0.390 | -0.101 | +0.009 | -0.002 | +0.011 |
| 3/8 | 106.99 | +0.429 | -0.149 | +0.012 | -0.001 | +0.016 |
| 4/8 | 141.78 | +0.541 | -0.167 | +0.002 | -0.003 | +0.020 |
| 5/8 | 178.33 | +0.326 | -0.232 | +0.008 | -0.009 | +0.022 |
| 6/8 | 214.21 | +0.214 | -0.273 | +0.010 | -0.004 | +0.026 |
| 7/8 | 250.03 | +0.101 | -0.314 | +0.008 | -0.003 | +0.027 |
| 8/8 | 285.46 | +0.052 | -0.347 | +0.006 | -0.004 | +0.030 |

ff_hot:

| Level | Held, plain (mV) | Sampled - held, plain (LSB) | Held moved, top early (LSB) | Sampled - held moved, top early (LSB) | Held moved, top late (LSB) | Sampled - held moved, top late (LSB) |
|---|---|---|---|---|---|---|
| 1/8 | 38.76 | +0.020 | -0.034 | +0.000 | +0.000 | +0.000 |
| 2/8 | 77.56 | +0.017 | -0.067 | +0.001 | +0.001 | +0.000 |
| 3/8 | 116.31 | +0.031 | -0.099 | +0.001 | +0.001 | +0.001 |
| 4/8 | 155.31 | +0.022 | -0.133 | +0.000 | +0.001 | +0.000 |
| 5/8 | 193.84 | +0.035 | -0.167 | +0.001 | +0.001 | +0.001 |
| 6/8 | 232.48 | +0.042 | -0.207 | +0.001 | -0.006 | +0.001 |
| 7/8 | 271.20 | +0.029 | -0.237 | +0.002 | -0.007 | +0.001 |
| 8/8 | 310.08 | +0.015 | -0.276 | +0.003 | -0.006 | +0.001 |

| Corner | code_err_lsb, plain | top late | top early | Largest overlap loss, top late | top early |
|---|---|---|---|---|---|
| ss_cold | 0.76 | 0.76 | 0.93 | 0.030 LSB | 0.012 LSB |
| ff_hot | 0.71 | 0.72 | 0.61 | 0.001 LSB | 0.003 LSB |

Every overlap loss is under a third of the 0.1 LSB that R4 allows, so the interlocks in
zardi_drv hold the order of the switches against 30 ps of skew either way. The shift that
code_err shows with top early (0.17 LSB at ss_cold, 0.12 LSB at ff_hot in the earlier
record, 0.17 and 0.10 LSB here) is the shortened window: every held voltage falls by
about 0.19 % (0.35 LSB at 8/8 at ss_cold), and the sample follows it. That is the output's
ramp rate during a pulse, not a loss at the sampling instant.

## Level near a code edge (R5)

```
signoff sim benches/records.toml channel_edge --corner ss_cold --samples 0
```

channel_edge scales the sweep so that the 5/8 level holds 0.3 LSB above the edge of code
114 at ss_cold, where the LSB decision is the latest.

The 5/8 window held 114.300 LSB and read code 114, so the last decisions at ss_cold were
right 0.3 LSB from the edge. code_err_lsb of the sweep was 0.69.
