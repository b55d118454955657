# CI time

The whole of CI, `.ci/run` on a clean clone of the repository with an empty HOME, on a
machine with 8 cores and nothing else running, on 2026-12-25:

```
git clone REPOSITORY zardi-ci && cd zardi-ci && HOME=$(mktemp -d) bash .ci/run
```

It passed (exit status 0) in 2119 s, 35 min 19 s of wall time, against the aim of 30
minutes. Its parts, as the run's own log gives them:

| Part | Wall time |
|---|---|
| Python packages into build/venv, SAR control build, layout | the rest, about 2 min |
| pytest, 237 tests | 109 s |
| `signoff run signoff/zardi.toml`, spec group (32 rows at three corners and their mismatch samples) | 1689 s |
| `signoff run signoff/zardi.toml`, faults group (two planted faults) | 257 s |
| `signoff run signoff/zardi_core.toml`, every group | about 60 s |

A second whole run, on a clean clone at the final state of the same day (the datasheet
curve script tidied, documents updated), also passed, in 1965 s (32 min 45 s): pytest
108 s, the zardi spec group 1547 s with the same single open row, its faults 250 s, and
zardi_core SIGNOFF PASS.

The spec group runs its benches side by side on the 8 cores. Its longest chains are the
channel benches (one run of 1.15 us of the whole channel takes about 8.5 minutes at tt,
`design_notes.md`, Channel run time), which channel, channel_phase and the model bench
each make at three corners, and the 30 mismatch samples of held_offset and
converter_offset. The model bench makes its own channel sweep at each corner, since no
bench reads another's results. Sweeps longer than these are make targets outside CI
(README, Use).
