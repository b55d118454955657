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

## Driver skew (R4)

```
signoff sim benches/records.toml channel_skew_late --samples 0
signoff sim benches/records.toml channel_skew_early --samples 0
```

30 fF behind the logic's 1 kohm delays a group of logic edges at the driver inputs by
about 30 ps: top in channel_skew_late, and smp, rsti and cnv together in
channel_skew_early, so that top leads them.

| Corner | code_err_lsb, plain | top 30 ps late | top 30 ps early | Held at 8/8 (mV), plain | late | early |
|---|---|---|---|---|---|---|
| tt | 0.91 | 0.91 | 0.73 | 293.85 | - | - |
| ss_cold | 0.77 | 0.77 | 0.93 | 285.44 | 285.43 | 284.91 |
| ff_hot | 0.73 | 0.72 | 0.61 | 310.06 | 310.07 | 309.65 |

With top late, no held voltage moves by more than 0.01 mV and every code is the same, so
the interlocks hold the order. With top early, code_err moves by 0.17 LSB at ss_cold and
0.12 LSB at ff_hot, over the 0.1 LSB that R4 allows. The order of the gate lines is
kept, but the delayed rsti also releases the integrator 30 ps later at the start of the
window, which starts in the middle of a pulse. The window then holds about 30 ps less of
pulse, and every held voltage falls by about 0.19 % (0.53 mV at 8/8, 0.34 LSB at
ss_cold). Two codes cross an edge by that much (the 1/8 and 6/8 levels at ss_cold) and
code_err follows them. This is the ramp rate of the output during a pulse (about 1 LSB
in 130 ps at full scale) and not an overlap of switches. It stays listed in
`signoff/pending`.

## Level near a code edge (R5)

```
signoff sim benches/records.toml channel_edge --corner ss_cold --samples 0
```

channel_edge scales the sweep so that the 5/8 level holds 0.3 LSB above the edge of code
114 at ss_cold, where the LSB decision is the latest.

The 5/8 window held 114.300 LSB and read code 114, so the last decisions at ss_cold were
right 0.3 LSB from the edge. code_err_lsb of the sweep was 0.69.
