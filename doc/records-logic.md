# SAR control and channel bench: records

## Channel sweep at the three corners

Commands, from the project root after `make rtl` (CORNER is tt, ss_cold or ff_hot):

    signoff sim signoff/zardi.toml channel --corner CORNER --samples 0

The whole channel is on transistors (schematics with estimated wiring) and the SAR
control runs in Icarus. The held voltage is read when gb_top crosses mid-supply. The
codes are the SAR's code outputs after valid. Blocks are those of commit 3e33ab8.
power_uw in the tables of this record and the next is the power of the analog blocks
alone, which the channel bench now prints as analog_power_uw.

| Level (eighths of full scale) | tt held (mV) | tt code | ss_cold held (mV) | ss_cold code | ff_hot held (mV) | ff_hot code |
|---|---|---|---|---|---|---|
| 0 (zero window) | 0.0 | 0 | 0.0 | 0 | 0.0 | 0 |
| 1 | 29.6 | 18 | 28.3 | 18 | 31.9 | 20 |
| 2 | 59.1 | 37 | 56.4 | 35 | 63.7 | 40 |
| 3 | 88.6 | 56 | 84.7 | 54 | 95.4 | 61 |
| 4 | 118.2 | 75 | 111.6 | 71 | 127.5 | 81 |
| 5 | 147.5 | 94 | 140.3 | 89 | 158.9 | 102 |
| 6 | 176.8 | 113 | 168.5 | 107 | 190.4 | 121 |
| 7 | 206.2 | 132 | 196.2 | 126 | 221.9 | 142 |
| 8 | 235.8 | 151 | 223.1 | 142 | 253.7 | 162 |
| Test pin, 150 mV | | 96 | | 95 | | 96 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_err_lsb | 0.62 | 0.92 | 0.82 |
| inl_lsb | 0.00 | 1.71 | 0.86 |
| tsel_err_lsb | 0.5 | 0.5 | 0.5 |
| power_uw | 311.4 | 253.3 | 378.7 |
| delay_rstd_to_smp_ps | 608 | 813 | 526 |
| delay_smp_to_rsti_ps | 623 | 824 | 539 |
| delay_top_to_rsti_ps | 5628 | 5853 | 5562 |
| ngspice analysis time (s) | 198 | 209 | 187 |

Every row on the channel holds at each corner, apart from power at ff_hot, which the
locked row judges at tt alone (`--corner` puts every row at the named corner). Note that
code_err_lsb at ss_cold is 0.92 LSB against a limit of 1, so little margin is left there.

Full scale holds 236 mV at tt against the planned 300 mV (code 151 against 192), so Gm/C
is about 21 % below its target. The codes follow the held voltage at every corner.

## Mismatch samples at tt

Command:

    signoff sim signoff/zardi.toml channel --corner tt -j 2

Blocks of commit 3e33ab8.

| Figure | Nominal | Samples 1 to 5 |
|---|---|---|
| code_err_lsb | 0.62 | 0.47, 2.24, 2.04, 4.49, 4.78 |
| inl_lsb | 0.00 | 0.57, 0.71, 0.43, 0.57, 0.71 |
| code_zero | 0 | 11, 0, 0, 3, 5 |
| tsel_err_lsb | 0.5 | 0.5, 1.5, 1.5, 4.5, 4.5 |
| power_uw | 311.4 | 306.2 to 314.9 |

inl_mismatch held (0.71 LSB at worst, at most 3). The samples show a converter offset
of up to 4.8 LSB. In each sample the test pin's error is close to the code error, so the
offset lies in the DAC and the comparator, not in the integrator. No locked row bounds
code_err_lsb under mismatch, but a sample like the fifth would fail function if it held
at a corner. The samples ran for 219 to 250 s of analysis time each.

## Run time

One run takes 187 to 250 s of ngspice analysis time at any corner or sample, with two runs
sharing the machine, so every run is inside the 6-minute budget. The whole tt command
with its five mismatch samples took 11 min 42 s of wall time at two runs at a time.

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
run took 5 min 22 s (blocks of commit 3e33ab8).

| Window | Held (mV) | Held (LSB) | Code | Expected |
|---|---|---|---|---|
| 1.5 x full scale | 349.8 | 223.9 | 224 | 223 or 224 |
| 2.5 x full scale | 565.4 | 361.9 | 255 | 255 (clamped) |
| Zero, after the two above | 0.00 | 0.00 | 0 | 0 |

Neither end wraps. Because Gm/C is low at tt, 1.5 x full scale stays inside the span, so
the 2.5 x window was added to drive the held voltage past 400 mV and show the clamp at 255.

## SAR control power on transistors

Commands, from the project root after `make gates`:

    signoff sim benches/records.toml sar_power --corner tt

The deck `benches/sar_power.sp` runs the netlist that the stock flow routes (`make gates`
writes it with the routed wiring capacitance) from the channel's clock and reset, loaded
by zardi_drv on a supply of its own and 10 fF on each code output. The power is the
average over the bit period from 157.5 to 257.5 ns, and the deck checks the code of the
first window. The record runs the deck with the decisions flipping on every clock cycle,
which is the deck the channel bench runs, and with cmp held low and held high.

| Decisions | Code of the first window | Logic power at tt (uW) |
|---|---|---|
| flipping every cycle | 85 | 133.3 |
| held low | 255 | 122.38 |
| held high | 0 | 122.19 |

The decisions move the power by 11 uW, and the channel bench takes the highest. The same
deck at reltol 1e-4 in place of its 1e-3 gives 131.32 uW, 1.5 % lower, in 608 s against
270 s of analysis.

The same deck on the routed netlist of each design step, at tt (`doc/design_notes.md`,
Channel power with the SAR control):

| Design | Clock tree | Logic power (uW) |
|---|---|---|
| every flop clocked on every edge, binary phase counter (as released) | stock, sg13g2_buf_4 and dummy loads | 225.3 |
| seven clock-gated groups, code loaded once a bit period, Johnson phase counter | stock | 153.9 |
| the same | sg13g2_buf_1, no dummy loads | 133.3 |

The first row is the RTL and flow configuration of commit db31910, and the second the
present RTL with that commit's clock tree settings. Both were taken through the stock flow
in a folder outside the repository and through `flow/gates_spice.py` into the same deck.
