# Converter DNL and noise: records

The converter model (`model/converter.py`) follows the SAR control and the DAC switching.
A trial level above the held input makes cmp high and drops the bit, so a level exactly at
the input keeps it, and ideal weights give code = floor(held / LSB). The weights are each
bit's capacitance in units of 1/256 of a side's bottom-plate total, dummy unit included.
The held input reaches the top plates through that same total, so the top-plate
parasitics scale input and trial alike and do not enter the weights. The comparator's
offset is referred to the held input by the top-plate attenuation. DNL is taken over codes
1 to 254 against the mean step between the first and last code edges.

## DNL over mismatch samples

The netlist that signoff hands a command bench holds nominal unit capacitors, and a sample
exists only as the seed in its header. `benches/adc_dnl.py` therefore measures every
sample in its own ngspice runs under `$SIGNOFF_HEADER`:

- DAC weights. The array is driven through its own switches by ideal gate lines. The top
  plates open at 5 ns, a 20 mV step on the held input gives the attenuation, and the
  codes 0, 1, 2, 3, 4, 7, 8, ... 127, 128 follow one every 10 ns. Each carry
  2^i - 1 to 2^i is read between two adjacent levels, so the comparator's nonlinear gate
  load on the top plates scales both alike. Switching all bits on in turn instead gave a
  nominal array 2.4 % short in the LSB (DNL 0.14), because the top plates then sit
  350 mV apart.
- Comparator offset. The comparator is clocked at 4 ns through 100 ohm and 0.65 pF, with a
  staircase of 0.5 mV steps from -20 to +20 mV and back. The offset is the mean of the
  two switching points, so its resolution is 0.5 mV.

`tests/test_converter.py::test_two_seeds_give_two_arrays` runs the weight deck itself
under two hand-written headers (seeds 1 and 2, tt with mismatch) and checks that the two
arrays differ by more than 0.02 units and stay within 2 % of binary. It takes about a
minute.

```
signoff sim signoff/zardi.toml adc_dnl --corner tt --samples 20 -j 1 --out build/dnl
```

DAC and comparator as schematics, tt, 20 samples:

| Figure | Lowest | Highest | Sigma |
|---|---|---|---|
| weight_b7 | 127.98 | 128.15 | 0.046 |
| weight_b6 | 63.964 | 64.114 | 0.038 |
| weight_b5 | 31.976 | 32.077 | 0.034 |
| weight_b0 | 0.986 | 1.014 | 0.006 |
| top_attenuation | 0.8469 | 0.8473 | 0.0001 |
| comp_offset_mv (at the top plates) | -7.25 | 7.25 | 3.85 |
| offset_lsb (held input) | -5.48 | 5.48 | 2.91 |
| dnl_lsb | 0.032 | 0.185 | 0.036 |

The worst DNL, 0.185 LSB in sample 15, is well inside the 0.7 LSB row. A nominal run
(no mismatch) gives 0.004 LSB, which is the measurement's own floor. The offset does not
change the DNL, only where the transfer clips.

## Dynamic range

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
figure is an estimate from `.noise` at the operating point. `model/noise.py` runs the
extracted core with the bias, DAC and comparator as schematics and prints each term
referred to the held differential voltage. All bench sources and resistors are noiseless.

| Term | How it is found |
|---|---|
| Gm cell | `.noise` of v(outp, outn) with the DAC joined, reset and input short open and the outputs held near zero by a DC servo that is open above 1 nHz. The density is turned into noise current on the measured load and weighted by the integration window, sin^2(pi f T) / (pi f)^2, from 100 Hz to 100 GHz. |
| Integrator reset | 2kT/C_int sampled when the reset opens, shared over C_int + C_dac at the rejoin |
| DAC reset | kT/C_dac a side, sampled at 40 ns and shared at the rejoin |
| Top-plate sampling | kT/C_top a side, sampled at 55 ns, divided by the top-plate attenuation |
| Comparator | `.noise` of its input pair and tail at the start of evaluation, over a bandwidth of 1 / (2 t_int), with t_int from a short transient of the whole comparator |
| Quantization | LSB^2 / 12 |

The window for the Gm cell is 55 ns, not the 50 ns of the signal. The Gm cell keeps
injecting noise current after the input short closes at 50 ns, and the held charge only
freezes when the top plates open. The capacitances a side come from the differential
admittance of the outputs at 1 kHz with and without the DAC joined, and of the open top
plates at 1 MHz. The integrator gain that the same runs imply (Gm/C times 50 ns) is
printed as a check on the channel's 10.

Flicker noise below 100 Hz is left out, since it acts as a slow drift of the held offset.
At tt the Gm cell's term is 442 uV from 1 MHz up and 496 uV from 100 Hz up, so the 1/f
part below 1 MHz is about 220 uV rms in quadrature.

Before relying on the poly resistors (split-tail degeneration in the Gm cell, CMFB
degeneration, vcmo divider), we checked that rppd makes noise in `.noise`. A 1 um by 6 um
rppd under the corner's header gives exactly sqrt(4kTR) of its own DC resistance:

```
signoff sim signoff/zardi.toml noise_rppd --corner CORNER
```

| Corner | R (ohm) | Density (nV/rtHz) | Ratio to sqrt(4kTR) |
|---|---|---|---|
| tt | 1611.5 | 5.168 | 1 |
| ss_cold | 1756.7 | 4.956 | 1 |
| ff_hot | 1469.0 | 5.390 | 1 |

```
signoff sim signoff/zardi.toml noise --corner CORNER --out build/noise_CORNER
```

Extracted core, other blocks as schematics, all terms in uV rms at the held output:

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm cell (noise_gm_uv) | 495.7 | 453.5 | 555.3 |
| Integrator reset | 42.5 | 38.6 | 47.4 |
| DAC reset | 26.7 | 23.8 | 30.2 |
| Top-plate sampling | 132.7 | 115.9 | 153.4 |
| Comparator | 206.3 | 154.9 | 264.3 |
| Quantization | 451.1 | 451.1 | 451.1 |
| Total | 715.4 | 669.8 | 780.0 |
| C_int a side (fF) | 2361 | 2464 | 2229 |
| C_dac a side (fF) | 933.5 | 935.3 | 903.0 |
| C_top a side (fF) | 654 | 704.7 | 605.2 |
| Top-plate attenuation | 0.849 | 0.859 | 0.833 |
| Integrator gain | 10.18 | 9.70 | 10.78 |
| dr_db | 52.45 | 53.02 | 51.70 |

The dynamic range meets the 45 dB row and the 48 dB stretch target at every corner. The
Gm cell and quantization give most of the noise. Its input-referred white density is
about 14 nV/rtHz at tt, where the split-tail rppd alone gives 5.2 nV/rtHz.
