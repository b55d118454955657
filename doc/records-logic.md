# SAR control and channel bench: records

## Channel sweep at tt

Command, from the project root after `make rtl`:

    signoff sim signoff/zardi.toml channel --corner tt -j 2

The whole channel is on transistors (schematics with estimated wiring) and the SAR
control runs in Icarus. The held voltage is read when gb_top crosses mid-supply. The
codes are the SAR's code outputs after valid. Blocks are those of commit 9c4c960.

| Level (eighths of full scale) | Held (mV) | Held (LSB) | Code |
|---|---|---|---|
| 0 (zero window) | 0.00 | 0.00 | 0 |
| 1 | 25.74 | 16.47 | 16 |
| 2 | 51.51 | 32.97 | 33 |
| 3 | 77.25 | 49.44 | 49 |
| 4 | 102.71 | 65.73 | 66 |
| 5 | 128.51 | 82.25 | 82 |
| 6 | 154.22 | 98.70 | 98 |
| 7 | 179.91 | 115.14 | 115 |
| 8 | 205.33 | 131.41 | 131 |
| Test pin, 150 mV | | 96.00 | 96 |

| Figure | Nominal | Mismatch samples 1 to 5 |
|---|---|---|
| code_err_lsb | 0.77 | 0.63, 2.34, 2.27, 4.00, 4.54 |
| inl_lsb | 0.71 | 0.57, 0.86, 0.43, 0.86, 1.43 |
| code_zero | 0 | 10, 0, 0, 3, 5 |
| tsel_err_lsb | 0.5 | 0.5, 1.5, 1.5, 3.5, 4.5 |
| power_uw | 312.6 | 307.3 to 315.8 |
| delay_rstd_to_smp_ps | 619 | 607 to 617 |
| delay_smp_to_rsti_ps | 614 | 590 to 629 |
| delay_top_to_rsti_ps | 5684 | 5660 to 5689 |

Every locked row of the channel holds at tt: function_tt and function (0.77 LSB, at most
1), inl_tt and inl (0.71 LSB), inl_mismatch (1.43 LSB at worst, at most 3) and power
(312.6 uW, at most 350).

Full scale holds 205 mV against the planned 300 mV (code 131 against 192), so Gm/C is
about 32 % below its target at tt. The codes follow the held voltage within 0.77 LSB.

The mismatch samples show a converter offset of up to 4.5 LSB. In each sample the test
pin's error (tsel_err_lsb) is close to the code error, so the offset lies in the DAC and
the comparator, not in the integrator. No locked row bounds code_err_lsb under mismatch,
but a sample like the fifth would fail function if it held at a corner.

## Run time

The nominal run took 217 s of ngspice analysis time (3 min 37 s) and the mismatch samples
213 to 240 s, two runs sharing the machine at a time. All are inside the 6-minute budget
of one channel run. The whole command with its five samples took 11 min 23 s of wall time.

We compared reltol 1e-3, which the bench sets, against the configured 1e-4 on the same
sweep (blocks of commit edea780). The codes were equal in every window and the held
voltages differed by at most 0.18 mV (0.12 LSB). The run at 1e-4 took 364 s of analysis
for 100 ns less simulated time, which is outside the budget.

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
