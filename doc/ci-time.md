# CI time

The whole of CI is `.ci/run` on a clean clone of the repository with an empty HOME, on a
machine with 8 cores:

```
git clone REPOSITORY zardi-ci && cd zardi-ci && HOME=$(mktemp -d) bash .ci/run
```

`make test` first builds the SAR control for Icarus, the core's layout, and the SAR
control through the stock flow with its routed netlist as SPICE (about 1.5 minutes), then
starts pytest and the two sign-off runs side by side, so the wall time is that of the
builds and of `signoff run signoff/zardi.toml`. The budget is 25 minutes before the
converter is drawn, and the aim of the specification is 30.

## Runs on 2026-12-25 and 2026-12-26

| Run | Commit | Wall time | pytest | zardi, spec group | zardi, faults group | zardi_core | Result |
|---|---|---|---|---|---|---|---|
| 1 | 1159ad9 | 2014 s (33 min 34 s) | 250 passed, 117 s | 1909 s | 87 s | SIGNOFF PASS, 2 min | failed: sar_flow and one noise run (design notes, Whole run) |
| 2 | 9c5b097 | 2410 s (40 min 10 s) | 250 passed, 108 s | 2286 s | 106 s | SIGNOFF PASS, 2 min | failed: one noise run at ff_hot (design notes, Whole run), mended after the run |
| 3 | 8629148 | 2163 s (36 min 3 s) | 281 passed, 124 s | 2006 s | 66 s | SIGNOFF PASS, 2 min | green: zardi SIGNOFF OPEN, its one failing row (power) on the pending list |
| 4 | 3d9e6a6 | 1926 s (32 min 6 s) | 281 passed, 124 s | 1806 s | 58 s | SIGNOFF PASS, 2 min | green: zardi SIGNOFF OPEN as in run 3, with the same figures, the clone beside ../shared so that the lock was compared |

All four runs are over the budget of 25 minutes, and over the aim of 30. The same benches
took 10 to 35 % longer in run 2 (the channel's longest run 13.7 against 12.2 minutes, the
model's 16.6 against 12.0), with nothing else running on the machine, so the figures
carry that much spread from one run to the next, as runs 3 and 4 on the same benches
show again (36 and 32 minutes). Run 3 is the first green one. Its
channel runs at tt, ss_cold and ff_hot simulate the routed SAR control beside the deck on
a second core for about 4.5 minutes, and the builds before the sign-off runs take about
1.5 minutes more than before.

## Where the time goes

Each bench's runs in the spec group of run 3, from the start and end times of its run
folders, as below for run 1:

| Bench | Runs | Longest run (min) | Sum of runs (min) | First start (min) | Last end (min) |
|---|---|---|---|---|---|
| channel | 8 | 13.9 | 106.0 | 0.6 | 15.7 |
| converter_offset | 30 | 2.2 | 54.8 | 21.3 | 33.4 |
| model | 3 | 12.1 | 35.7 | 14.1 | 26.4 |
| channel_phase | 3 | 12.2 | 35.3 | 16.2 | 28.5 |
| held_offset | 30 | 0.4 | 8.4 | 16.4 | 21.3 |
| startup | 3 | 2.4 | 7.0 | 0.3 | 2.9 |
| adc_dnl | 20 | 0.3 | 5.1 | 14.5 | 16.2 |
| droop | 3 | 1.1 | 2.9 | 0.0 | 1.1 |
| sar_flow | 1 | 1.5 | 1.5 | 16.2 | 17.8 |
| boost_loop | 3 | 0.5 | 1.3 | 0.2 | 0.7 |
| noise | 3 | 0.3 | 0.8 | 16.0 | 16.4 |
| gm_ac, cmfb_loop | 6 | 0.3 | 1.3 | 0.0 | 0.4 |
| sar_tb, sar_reset | 2 | 0.0 | 0.0 | 16.2 | 16.2 |

Each bench's runs in the spec group of run 1, from the start and end times of its run
folders (`build/signoff/zardi/spec/BENCH/RUN`, the command file and the last log). The
model bench runs its channel sweep and its block decks side by side, so its runs take
two cores.

| Bench | Runs | Longest run (min) | Sum of runs (min) | First start (min) | Last end (min) |
|---|---|---|---|---|---|
| channel | 8 | 12.2 | 93.2 | 0.6 | 14.3 |
| converter_offset | 30 | 2.4 | 57.2 | 19.8 | 31.8 |
| model | 3 | 12.0 | 35.0 | 11.6 | 24.3 |
| channel_phase | 3 | 11.6 | 33.3 | 15.0 | 26.7 |
| held_offset | 30 | 0.5 | 9.4 | 15.1 | 19.8 |
| adc_dnl | 20 | 0.4 | 6.9 | 12.4 | 15.0 |
| startup | 3 | 1.9 | 5.3 | 0.2 | 2.3 |
| droop | 3 | 0.9 | 2.4 | 0.0 | 0.9 |
| boost_loop | 3 | 0.5 | 1.2 | 0.2 | 0.7 |
| noise | 3 | 0.4 | 1.0 | 14.6 | 15.1 |
| gm_ac, cmfb_loop | 6 | 0.2 | 1.2 | 0.0 | 0.3 |
| sar_flow, sar_tb, sar_reset | 3 | 0.3 | 0.3 | 14.8 | 15.1 |

signoff starts the runs in the order of the rows, the locked rows first. The eight channel
runs (three corners and five mismatch samples) fill the eight cores for the first 14
minutes. The model's and channel_phase's sweeps follow as the first channel runs end,
and the 30 converter_offset samples, the last rows, run on the cores that are left, so
they set the end at 32 minutes.

## What was shortened

- adc_dnl: a step bound of 100 ps in place of 10 ps in its two decks. Its weights move by
  at most 0.002 LSB and its decisions not at all, and a sample takes 24 s in place of
  53 s, in the spec group (20 samples) and in the planted DAC fault (20 samples again).
- pytest and zardi_core run beside zardi, which takes about 4 minutes off the wall time.

## What was tried and not kept

- The channel deck at reltol 5e-4 in place of 1e-4: the codes were the same at tt, but
  held voltages moved by up to 0.26 mV (0.17 LSB), which code_err reads in full, and the
  run was 13 % shorter. At 2e-4 the run was 3 % shorter. Kept at 1e-4.
- KLU in place of the default solver: converter_offset ran 12 % longer. The time goes to
  evaluating about 600 PSP devices, not to the matrix.

## What is left

A channel sweep of 1.14 us takes 12 minutes on a loaded core, and CI needs fourteen of
them in two waves, so the spec group cannot end before about 26 minutes as the benches
stand. The converter_offset samples (55 core minutes in run 3) are the tail. The next steps are a
shorter converter_offset deck (its lead-in before the first conversion is 105 ns of 488 ns)
and a shorter channel sweep.
