# SAR control and channel bench: records

## Channel sweep at tt

Command, from the project root after `make rtl`:

    signoff sim signoff/zardi.toml channel --corner tt --samples 0

The whole channel is on transistors (schematics with estimated wiring) and the SAR
control runs in Icarus. The held voltage is read when gb_top crosses mid-supply. The
codes are the SAR's code outputs after valid.

| Level (eighths of full scale) | Held (mV) | Held (LSB) | Code |
|---|---|---|---|
| 0 (zero window) | 0.00 | 0.00 | 0 |
| 1 | 25.85 | 16.54 | 16 |
| 2 | 51.71 | 33.10 | 33 |
| 3 | 77.57 | 49.64 | 49 |
| 4 | 103.27 | 66.09 | 66 |
| 5 | 129.06 | 82.60 | 82 |
| 6 | 154.83 | 99.09 | 99 |
| 7 | 180.66 | 115.62 | 115 |
| 8 | 206.45 | 132.12 | 132 |
| Test pin, 150 mV | | 96.00 | 96 |

| Figure | Value |
|---|---|
| code_err_lsb | 0.408 |
| inl_lsb | 0.429 |
| tsel_err_lsb | 0.5 |
| power_uw | 316.0 |
| delay_rstd_to_smp_ps | 619 |
| delay_smp_to_rsti_ps | 615 |
| delay_top_to_rsti_ps | 5676 |

Full scale holds 206 mV against the planned 300 mV (code 132 against 192), so Gm/C is
31 % below its target at tt. The codes still follow the held voltage within half an LSB.

## Run time

The same command took 3 min 23 s of CPU (ngspice's total analysis time 200 s) on an
otherwise lightly loaded machine, and 4 min 11 s (248 s of analysis) while a second
channel run shared it. Both are inside the 6-minute budget of one channel run.

We compared reltol 1e-3, which the bench sets, against the configured 1e-4 on the same
sweep. The codes were equal in every window and the held voltages differed by at most
0.18 mV (0.12 LSB). The run at 1e-4 took 364 s of analysis for 100 ns less simulated
time, which is outside the budget.

## Range windows at tt

Command:

    make channel-range

This runs `benches/channel_range.sp` through `benches/records.toml`, which is not one of
the configurations in `signoff/` and is therefore outside CI. After the sweep and the
test pin, one window is left unused while tsel returns, and three windows follow. The
run took 5 min 41 s (blocks at commit edea780).

| Window | Held (mV) | Held (LSB) | Code | Expected |
|---|---|---|---|---|
| 1.5 x full scale | 305.9 | 195.8 | 195 | 195 |
| 2.5 x full scale | 496.6 | 317.8 | 255 | 255 (clamped) |
| Zero, after the two above | 0.00 | 0.00 | 0 | 0 |

Neither end wraps. Because Gm/C is low at tt, 1.5 x full scale stays inside the span, so
the 2.5 x window was added to drive the held voltage past 400 mV and show the clamp at 255.
