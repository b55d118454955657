# Error model: records outside CI

These records use the error model of `model/zardi_model.py`, fitted from block runs of
the extracted core with the bias, DAC, comparator and drivers as schematics. They are too
long for CI or need more samples than CI takes, so they are make targets. Each figure
below comes from the model, not from a transistor sweep of the channel; the model bench
in CI compares the model with that sweep at every corner (row model_agree).

Runs of 2026-12-25, from the state of the repository that holds this file.

## Transfer over all codes

```
make model-transfer
```

which runs, for each of tt, ss_cold and ff_hot,

```
signoff sim benches/model_records.toml model_transfer --corner CORNER -j 1 --out build/model-records/CORNER
```

The bench fits the model from the block decks alone (no channel sweep), writes the
parameters to `build/model-records/parameters_CORNER.json` and the input level of each
of the 255 code edges to `model_edges.txt` in its run folder. The input is the
DC-equivalent differential level of a window. INL is against the line through the first
and last edges reached, DNL against the mean step. All three corners ran to the end.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain (codes/mV) | 6.256 | 6.063 | 6.605 |
| Input of the first edge, 0 to 1 (mV) | 0.086 | 0.287 | 0.127 |
| Input of edge 191 to 192 (mV) | 30.62 | 31.70 | 28.99 |
| Input of the last edge, 254 to 255 (mV) | 40.69 | not reached by 42 mV | 38.59 |
| Edges within 0 to 42 mV | 255 | 253 | 255 |
| INL (LSB) | 0.34 | 0.59 | 0.39 |
| DNL (LSB) | 0.13 | 0.15 | 0.13 |
| Codes of the levels 1/8 to 8/8 | 23 47 70 94 117 140 164 187 | 22 44 67 90 113 136 158 181 | 24 49 74 99 124 149 173 198 |

The codes of the eight levels are the model's; the transistor sweep of the channel at the
same corners gives 23 and 188 at tt, 23 and 182 at ss_cold and 24 and 198 at ff_hot
(channel bench, extracted core). The pulsed input of the integrator deck (the squarer's
pulse train at 2/8 in place of its DC equivalent) shows the model 0.14 LSB above the
transistors at tt, 0.08 LSB below at ss_cold and 0.08 LSB above at ff_hot
(pulsed_err_lsb). An earlier fit, which read the capacitance after the rejoin before the
DAC input path had settled, gave 180 at 8/8 at ss_cold (`design_notes.md`, Error model);
these figures are from the fit that reads it 3.5 ns after the rejoin.

## Held offset and 1/8 code over 200 mismatch samples

```
make model-mismatch
```

The make target runs the same bench with two samples at a time; this record was made
with three, which changes nothing but the wall time (about 17 minutes):

```
signoff sim benches/model_records.toml model_mismatch --corner tt --samples 200 -j 3 --out build/model-records/mismatch
```

Each fixed-seed sample runs the Gm cell's DC and AC decks and the comparator ramp under
its own header, and its Gm, compression, offset current, output conductance, input short
and comparator offset replace the typical corner's in the parameters that
`make model-transfer` wrote for tt. The DAC weights stay at the typical corner's; their
mismatch is the dnl row's (adc_dnl). The model then gives the held output of a window at
zero input and the codes of the eight levels.

| Figure, tt, 200 samples | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Held offset at zero input (LSB) | 0.32 | 5.62 | -12.77 | 14.31 |
| Code of the 1/8 level | 23.3 | 6.02 | 8 | 40 |
| Code of the 8/8 level | | | 172 | 203 |
| Comparator offset (mV) | | 2.99 | | |

The two record rows of `benches/model_records.toml` are missed:

| Row | Limit | Figure | Result |
|---|---|---|---|
| model_held_offset | 3 sigma at most 15 LSB | 17.18 LSB | missed |
| model_code_bottom | at least 16 | 8 (sample 148); 22 of 200 samples below 16 | missed |

The model's 3-sigma held offset, 17.2 LSB, agrees with the transistor figure of the
project row held_offset, 17.7 LSB over 30 samples (held_offset bench, extracted core),
which stays on `signoff/pending` with its attempts in `design_notes.md`. The 1/8 code
falls below 16 in 11 % of the samples for the same reason: the held offset, not the
converter (converter_offset is met at 6.8 LSB). No 8/8 code comes near the top.
