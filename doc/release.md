# Release run

`signoff run --release` was run once on each configuration on 2026-12-25, on a clean
clone of the repository at the state that holds this file, after `make rtl layout`.

```
signoff run signoff/zardi_core.toml --release
signoff run signoff/zardi.toml --release
```

| Configuration | Verdict | Wall time |
|---|---|---|
| zardi_core | SIGNOFF PASS: lock, pex, lvs, drc, spec (5 of 5) and faults (2 of 2) passed | about 70 s |
| zardi | SIGNOFF FAIL: lock and faults (2 of 2) passed; spec failed, 31 of 32 items passed | 1831 s |

The release run judges every row as CI does, but lets no row stand open on
`signoff/pending`. The one item that failed:

| Row | Limit | Figure | Reason it stands |
|---|---|---|---|
| held_offset (project row) | 3 sigma at most 15 LSB over 30 samples at tt | -17.75 LSB (mean -1.8, sigma 5.3), extracted core | The tails, the input pair and the aux amplifiers give about equal shares of the offset. Four recorded attempts (`design_notes.md`, Held offset) left it out of reach without giving back droop or the N boost loop's margin. The model over 200 samples gives 17.2 LSB (`records-model.md`). |

No row carries out_of_reach, so held_offset fails a release. Every other row of
`signoff/zardi.toml`, the locked rows included, was met at every corner it names. The stretch
rows are printed and do not gate: dr_stretch is met (51.66 dB worst, ff_hot, model) and
droop_stretch is missed (0.965 % at tt against 0.5, extracted core).

The design targets on `signoff/pending` under keys with no colon have no row, so the
release run does not judge them; they still stand:

| Target | Best figure | Reason |
|---|---|---|
| gm_linearity | gm1 falls 1.05 % at 60 mV peak at ss_cold against the 1 % budget | The input pair's compression at the slow corner; 0.87 to 0.92 % at tt and ff_hot (gm_lin, extracted core). |
| crossing_startup | cm_err 38.4 mV at ss_cold with bcs passives against 20 | The vcmo divider's current follows the rppd corner and moves vrp; two bias attempts were reverted (`design_notes.md`, Output CM offset at the passive crossings). |
| crossing_skew | code_err moves 0.17 LSB at ss_cold with 30 ps of skew against 0.1 | A later reset release shortens a window that starts in a pulse (`records-timing.md`). |
