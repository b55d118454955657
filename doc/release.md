# Release run

The release record comes from the whole of CI on a clean clone, `.ci/run` with an empty
HOME, which runs `signoff run` on both configurations:

```
git clone REPOSITORY zardi-ci && cd zardi-ci && HOME=$(mktemp -d) bash .ci/run
```

`signoff run --release`, which lets no item stand open on `signoff/pending`, was not run
this time. The power row is missed and on the pending list, so no release can be cut
from this run.

zardi ended SIGNOFF OPEN: 32 of its 33 spec items passed, and the one that failed, power
at 458.5 uW against 350 uW, is on `signoff/pending` with its cause. Both planted faults
were caught.

| Configuration | Last line | Run |
|---|---|---|
| zardi_core | SIGNOFF PASS zardi_core: 6 passed; not applicable: lef, rebuilt, goals | run 4 of `ci-time.md` (commit 3d9e6a6) |
| zardi | SIGNOFF OPEN zardi (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals | run 4 of `ci-time.md` (commit 3d9e6a6), with the same figures as run 3, which the tables of the README and the datasheet name |

## Rows of zardi

Every figure comes from the extracted core with the other blocks as schematics, the model
or a logic simulation, as the README's results table says for each row. The margin is the
distance from the worst figure to the limit, in the row's unit.

| Row | Limit | Figure | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|
| droop | at most 2 | 0.64182 | % | tt | 1.358 | met |
| droop_stretch | at most 0.5 | 0.64182 | % | tt | -0.1418 | missed (stretch) |
| gm_gain | at least 55 | 78.669 | dB | ff_hot | 23.67 | met |
| swing | at least 400 | 475 | mV | ss_cold | 75 | met |
| cmfb_pm | at least 50 | 57.169 | deg | ff_hot | 7.169 | met |
| boost_pm | at least 45 | 51.678 | deg | ss_cold | 6.678 | met |
| startup | at most 20 | 14.896 | mV | ss_cold | 5.104 | met |
| function_tt | at most 1 | 0.6808 | LSB | tt | 0.3192 | met |
| function | at most 1 | 0.6808 | LSB | tt | 0.3192 | met |
| inl_tt | at most 2 | 0.57143 | LSB | tt | 1.429 | met |
| inl | at most 3 | 0.85714 | LSB | ff_hot | 2.143 | met |
| inl_mismatch | at most 3 | 0.85714 | LSB | tt sample 3 | 2.143 | met |
| power | at most 350 | 458.46 | uW | tt | -108.5 | missed, listed |
| model_agree | at most 1 | 1 | LSB | tt | 0 | met |
| dnl | at most 0.7 | 0.1922 | LSB | tt sample 7 | 0.5078 | met |
| dr | at least 45 | 51.78 | dB | ff_hot | 6.78 | met |
| dr_stretch | at least 48 | 51.78 | dB | ff_hot | 3.78 | met (stretch) |
| sar_bench | at most 0 | 0 |  | tt | 0 | met |
| sar_bench_cases | at least 256 | 266 |  | tt | 10 | met |
| sar_reset | at most 0 | 0 |  | tt | 0 | met |
| sar_route | at most 0 | 0 |  | tt | 0 | met |
| sar_setup | at least 0 | 1.234 | ns | tt | 1.234 | met |
| sar_hold | at least 0 | 0.101 | ns | tt | 0.101 | met |
| sar_derate | at least 5 | 5 | % | tt | 0 | met |
| range_top | at most 239 | 195 |  | ff_hot | 44 | met |
| range_bottom | at least 16 | 23 |  | tt | 7 | met |
| full_scale | at least 182, at most 202 | 188 |  | tt | 6 | met |
| rejoin_peak | at most 400 | 326.96 | mV | ff_hot | 73.04 | met |
| function_phase | at most 1 | 0.88304 | LSB | ss_cold | 0.117 | met |
| startup_aux | at most 50 | 4.0487 | mV | ss_cold | 45.95 | met |
| startup_branch | at most 20 | 1.3659 | % | ss_cold | 18.63 | met |
| test_path | at most 1 | 0.5 | LSB | tt | 0.5 | met |
| held_offset | at least -15, at most 15 | -13.594 | LSB | tt, 3sigma of 30 samples | 1.406 | met |
| converter_offset | at least -8, at most 8 | 6.0832 | LSB | tt, 3sigma of 30 samples | 1.917 | met |
| branch_current | at least -3, at most 3 | -1.3659 | % | ss_cold | 1.634 | met |

The stretch row droop_stretch is missed at tt (0.64 % against 0.5 %), and dr_stretch is
met (51.78 dB worst, ff_hot, model). Stretch rows gate nothing.

## Rows of zardi_core

| Row | Limit | Figure | Where |
|---|---|---|---|
| droop | at most 2 % | 0.64 % | tt |
| lub_tie_distance | at most 20 um | 12.5 um | layout |
| wide_metal_spacing | 0 places | 0 | layout |
| port_labels | 0 ports | 0 | layout |

DRC and LVS pass, and both planted faults of the configuration are caught.

## What stands in the way of a release that means what it says

- The power row is missed: the channel draws 325.2 uW in its analog blocks and 133.3 uW
  in the SAR control as routed, 458.5 uW at tt against 350 uW (`design_notes.md`, Channel
  power with the SAR control). It is listed in `signoff/pending`.
- The held_offset row is met on its core bench (1.41 LSB of margin), but the whole
  channel's zero window reads 17.1 LSB at 3 sigma over the same seeds (R24,
  `records-core.md`), so the held offset is not met in the channel's own window. It is
  listed in `signoff/pending` as held_offset_window.
- The design targets under keys with no colon in `signoff/pending` have no row: the
  tails' area and the aux amplifiers' share of the offset, gm linearity at the bcs
  crossings, the comparator's decision bias, the crossings not run again on this design,
  the test-pin changeover, the records of the held offset at 200 samples and at ss_cold
  and ff_hot, and the CI time.
