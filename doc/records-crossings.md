# Crossing records

Each block's shortest bench was run once outside CI at the three corners of the
specification and at six crossings of its ranges, with `make crossings`, which runs

```
signoff sim benches/crossings.toml BENCH --samples 0
```

for every bench below and the channel at every corner. `benches/crossings.toml` adds the
crossings to the configuration of `signoff/zardi.toml`, so the core is the extracted
layout and the other blocks are schematics. The runs were made on the blocks of the
commit that adds this file.

| Corner | MOS | vdd (V) | Temperature (C) | rppd, cmim |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| tt_wcs | tt | 1.2 | 27 | wcs |
| tt_bcs | tt | 1.2 | 27 | bcs |
| ss_cold_bcs | ss | 1.2 | -20 | bcs |
| ff_hot_wcs | ff | 1.2 | 85 | wcs |
| tt_cold_bcs | tt | 1.2 | -20 | bcs |

## Blocks

| Figure | tt | ss_cold | ff_hot | ff_hot_low | tt_wcs | tt_bcs | ss_cold_bcs | ff_hot_wcs | tt_cold_bcs |
|---|---|---|---|---|---|---|---|---|---|
| droop.droop_pct | 0.97 | 0.36 | 0.36 | 0.19 | 0.67 | 1.23 | 1.29 | 0.26 | 1.66 |
| droop.held_mv | 306.8 | 291.9 | 323.1 | 316.8 | 272.2 | 347.1 | 367.7 | 251.2 | 368.3 |
| gm_ac.gain_db | 78.5 | 79.8 | 74.8 | 73.3 | 78.1 | 78.6 | 81.1 | 73.4 | 81.2 |
| gm_ac.swing_mv | 595 | 540 | 550 | 425 | 595 | 560 | 510 | 510 | 515 |
| gm_ac.cm_offset_mv | 2.0 | 5.4 | -1.5 | -33.4 | -10.3 | 11.3 | 35.0 | -47.3 | 34.0 |
| cmfb_loop.pm_deg | 60.3 | 61.0 | 57.3 | 57.0 | 63.6 | 56.7 | 55.3 | 64.1 | 56.5 |
| boost_loop.pm_deg | 57.0 | 56.5 | 58.1 | 61.4 | 56.6 | 57.8 | 58.6 | 60.1 | 57.3 |
| startup.cm_err_mv | 10.5 | 10.1 | 12.0 | 16.8 | 0.6 | 18.8 | 38.4 | 25.5 | 38.2 |
| startup.aux_err_mv | 4.7 | 2.2 | 10.6 | 7.9 | 5.4 | 4.0 | 1.9 | 10.2 | 4.3 |
| startup.branch_err_pct | 9.1 | 15.7 | 2.3 | 3.6 | 9.1 | 9.1 | 15.0 | 3.0 | 12.2 |
| startup_stuck.cm_err_mv | withheld | withheld | withheld | withheld | withheld | withheld | withheld | withheld | withheld |
| gm_lin.gm1_drop_pct | 0.92 | 1.05 | 0.87 | 0.92 | 0.80 | 1.08 | 1.31 | 0.66 | 1.23 |
| comp.resolve_ns | 0.77 | 1.51 | 0.52 | 0.66 | 0.77 | 0.77 | 1.27 | 0.57 | 0.83 |
| comp.comp_noise_uv | 211 | 172 | 252 | 223 | 211 | 211 | 189 | 240 | 187 |
| drv.nov_min_ps | 279 | 460 | 193 | 269 | 279 | 279 | 343 | 224 | 277 |
| dac.dac_err_lsb | 0.87 | 0.52 | 0.59 | 0.60 | 0.83 | 0.91 | 0.84 | 0.56 | 1.01 |
| dac.dac_gain_pct | 84.5 | 85.7 | 83.2 | 83.0 | 85.7 | 83.2 | 83.3 | 85.5 | 83.3 |

Every locked row of these benches holds at every crossing except the startup row, whose
cm_err reaches 38.4 mV at ss_cold_bcs, 38.2 mV at tt_cold_bcs and 25.5 mV at ff_hot_wcs
against 20. The start-up itself completes there (aux and branch errors are small), but
the output common mode settles away from vcmo, as gm_ac's cm_offset_mv shows at the same
crossings. The cause and two reverted attempts are in `design_notes.md`, and the case is
listed in `signoff/pending`. startup_stuck, with vcmfb forced to vdd, withholds cm_err at
every corner and crossing, as it must (R10). gm1_drop_pct misses its 1 % budget at
ss_cold, tt_bcs, ss_cold_bcs and tt_cold_bcs, which is also listed. The droop stretch
target of 0.5 % is missed wherever the capacitors are bcs.

## After the replica bias and the aux amplifiers' mirrors

The benches that the bias and the aux amplifiers bear on were run again on the commit
that adds this section, one at a time, with

```
signoff sim signoff/zardi_core.toml droop --corner X
signoff sim signoff/zardi.toml BENCH --corner X
signoff sim benches/crossings.toml BENCH --corner X
```

for the three corners and the crossings in turn (extracted core, other blocks as
schematics). A dash is a run that was not made. The table above is the earlier design.

| Figure | tt | ss_cold | ff_hot | ff_hot_low | tt_wcs | tt_bcs | ss_cold_bcs | ff_hot_wcs | tt_cold_bcs |
|---|---|---|---|---|---|---|---|---|---|
| droop.droop_signed_pct | -0.73 | -0.29 | -0.02 | 0.38 | -0.55 | -0.99 | -1.90 | 0.12 | -1.77 |
| droop.slope_rise_pct | 2.07 | 1.28 | 0.54 | -0.42 | 1.55 | 2.73 | 3.77 | 0.20 | 4.13 |
| droop.held_mv | 305.5 | 293.1 | 320.4 | 318.8 | 272.6 | 345.0 | 369.7 | 254.6 | 367.5 |
| gm_ac.gain_db | 83.5 | 85.2 | 78.4 | 78.5 | 83.6 | 83.7 | 86.6 | 78.6 | 86.1 |
| gm_ac.swing_mv | 590 | 500 | 595 | 425 | 595 | 580 | 585 | 530 | 595 |
| gm_ac.cm_offset_mv | -1.92 | -8.71 | -0.73 | -5.59 | -1.89 | -1.99 | 0.68 | -2.80 | 3.36 |
| cmfb_loop.pm_deg | 60.3 | 61.1 | 57.2 | - | - | - | - | - | - |
| boost_loop.pm_deg | 56.2 | 54.4 | 58.0 | - | - | - | - | - | - |
| startup.cm_err_mv | 7.98 | 1.34 | 14.9 | 6.08 | 7.47 | 8.59 | 8.82 | 9.38 | 12.6 |
| startup.aux_err_mv | 2.04 | 3.60 | 4.38 | 2.29 | 2.06 | 2.01 | 1.85 | 3.50 | 1.74 |
| startup.branch_err_pct | 9.21 | 15.7 | 2.62 | 3.66 | 9.17 | 9.28 | 15.1 | 2.99 | 12.4 |
| gm_lin.gm1_drop_pct | 0.91 | 0.91 | 0.88 | 0.92 | - | 1.08 | 1.28 | - | 1.22 |
| gm_lin.gm1_us | 672 | 664 | 674 | 671 | - | 712 | 747 | - | 752 |

Every locked row of these benches holds at every crossing that was run. The startup
row's cm_err is at most 14.9 mV (ff_hot), where it reached 38.4 mV before. gm_ac's cm_offset_mv is
within 9 mV everywhere, where it reached 47 mV. Droop reaches 1.90 % at ss_cold_bcs and 1.77 % at
tt_cold_bcs against the 2 % limit (see the droop note in `design_notes.md`), and
gm1_drop_pct still misses its 1 % budget at tt_bcs, ss_cold_bcs and tt_cold_bcs.

## Channel

```
signoff sim benches/crossings.toml channel --samples 0
```

In these records power_uw is the power of the analog blocks alone, which the channel bench
now prints as analog_power_uw beside a power_uw that counts the SAR control.

| Corner | code_err_lsb | inl_lsb | Code of 8/8 | Code of 1/8 | tsel_err_lsb | rejoin_peak_mv | power_uw |
|---|---|---|---|---|---|---|---|
| tt | 0.9086 | 0.4286 | 188 | 23 | 0.5 | 319.9 | 303.4 |
| ss_cold | 0.7659 | 0.7143 | 182 | 23 | 0.5 | 308.7 | 245.9 |
| ff_hot | 0.7256 | 0.7143 | 198 | 24 | 0.5 | 337.6 | 369.3 |
| ff_hot_low | 0.4715 | 0.5714 | 193 | 24 | 0.5 | 327.6 | 287.1 |
| tt_wcs | 0.6722 | 0 | 167 | 20 | 0.5 | 283.1 | 303.7 |
| tt_bcs | 0.6651 | 0.8571 | 213 | 26 | 0.5 | 362.9 | 303.3 |
| ss_cold_bcs | 1.28 | 0.7143 | 227 | 28 | 0.5 | 386.2 | 282.4 |
| ff_hot_wcs | 0.6632 | 0.5714 | 154 | 19 | 0.5 | 260 | 328 |
| tt_cold_bcs | 1.126 | 0.8571 | 227 | 28 | 0.5 | 386.5 | 293.7 |

## Channel after the converter fix

The converter fix of R17 (sampling and select gates, differential top-plate switch and
comparator drain equalizer, `design_notes.md`) was followed by the channel at the three
corners and the two cold bcs crossings, with the extracted core and the other blocks as
schematics:

    signoff sim signoff/zardi.toml channel --corner CORNER --samples 0
    signoff sim benches/crossings.toml channel --corner CORNER --samples 0

| Corner | code_err_lsb | Before the fix | inl_lsb | Code of 8/8 | Code of 1/8 | tsel_err_lsb | rejoin_peak_mv | power_uw |
|---|---|---|---|---|---|---|---|---|
| tt | 0.603 | 0.909 | 0.429 | 190 | 23 | 0.5 | 322.6 | 304.5 |
| ss_cold | 0.550 | 0.766 | 0.857 | 183 | 23 | 0.5 | 310.5 | 246.9 |
| ff_hot | 0.532 | 0.726 | 0.429 | 201 | 25 | 0.5 | 341.3 | 371.8 |
| ss_cold_bcs | 0.874 | 1.28 | 0.571 | 230 | 28 | 0.5 | 389.9 | 283.4 |
| tt_cold_bcs | 0.768 | 1.126 | 0.571 | 230 | 28 | 0.5 | 390.3 | 294.8 |

The codes of 8/8 rose by two to three codes, because the sampling and select gates put 8 %
less gate area on the integrator outputs. The worst levels at the cold bcs crossings are
the 3/8 level (85.67 LSB held, code 86 at ss_cold_bcs) and the 8/8 level (229.63 LSB,
code 230), which lie 0.3 to 0.4 LSB below the edge of the code they read. This is the
comparator's remaining preference for keeping a trial (`records-dac.md`). The dac rows of
the table of blocks above come from the former dac bench, and the figures of the new one
are in `records-dac.md`.

### Level near a code edge at the cold bcs crossings (F1)

    signoff sim benches/crossings.toml channel_edge_ss_cold_bcs --corner ss_cold_bcs --samples 0
    signoff sim benches/crossings.toml channel_edge_tt_cold_bcs --corner tt_cold_bcs --samples 0

Each deck scales the sweep so that the 5/8 level holds 0.3 LSB above the edge of code 143
at its crossing, from the held voltage of the channel runs above.

| Crossing | 5/8 level held (LSB) | Code | code_err_lsb of the sweep | Worst level |
|---|---|---|---|---|
| ss_cold_bcs | 143.300 | 143 | 0.745 | 3/8, 85.755 LSB read 86 |
| tt_cold_bcs | 143.302 | 143 | 0.630 | 3/8, 85.870 LSB read 86 |

Both levels 0.3 LSB above the edge read their code, and both sweeps stay within 0.9 LSB.
