# ZARDI

ZARDI is the integrate-and-dump read-out channel of a non-coherent UWB impulse-radio
energy receiver, for a 10 Mb/s reader chip on IHP SG13G2. In every 100 ns bit period a
Gm-C integrator collects the squarer's differential output over a 50 ns window, and an
8-bit SAR ADC converts the held voltage during the next eight clocks of the 100 MHz clock.
It runs from 1.2 V (1.08 to 1.32 V) between -20 and 85 C with sg13_lv MOS, cap_cmim and
rppd.

The Gm cell is a telescopic NMOS pair whose cascodes are regulated by auxiliary
amplifiers, so that its output resistance does not discharge the integration capacitors
during the window. Full scale is 30 mV differential (DC-equivalent) at the input, which
gives 300 mV held and code 192. One LSB is 400 mV / 256 = 1.5625 mV.

```
 squarer --inp/inn--> zardi_gm -------------------------------- outp/outn --+
 (testbench)           telescopic NMOS pair, split tails, rppd               |
    ^                  2 x zardi_boostn, 2 x zardi_boostp (regulated         |
    | vicm               cascodes), zardi_cmfb (DDA), zardi_intcap           |
 zardi_bias <-- ibias   replicas: vicm, vrn, vrp, vcmo                       |
                                                                             v
 atp/atn --(tsel)--> zardi_dac   bottom-plate-sampled binary cmim DAC, 400 mV span
                          | top plates
                          v
                     zardi_comp  StrongARM and SR latch --> cmp
                          |
 clk, rst_n --> zardi_sar (SystemVerilog, d_cosim in ngspice) --> code[7:0], valid
                     switch controls through zardi_drv (buffers, non-overlap)
```

## Results

<!-- results table: written by doc/results_table.py -->
<!-- end of results table -->

## Use

Two commands do the set-up and the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the SAR control from source and runs the eight-level sweep on transistors at the typical corner, printing each code beside its held voltage |
| `make test` | the project's tests (pytest) and `signoff run` on each configuration in `signoff/` |
| `make channel-range` | a record outside CI: the sweep at the typical corner followed by windows at 1.5 and 2.5 times full scale and at zero, where the codes must clamp at 255 above the span and read 0 at zero, without wrapping |
| `make channel-phase` | a record outside CI: the sweep at the typical corner with the pulse train moved by half a pulse period, so every window ends in the middle of a pulse |

`.ci/run` installs the Python packages in `requirements.txt` into `build/venv`, runs
`make test` and prints `signoff/pending`, the list of rows not met yet and of parts not
built yet.

The project needs ngspice 45 with XSPICE (d_cosim with Icarus), Icarus Verilog, GNU
make, Python 3.11 and `signoff`, the project's sign-off tool. Only the last line of a
`signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failing item is
on the pending list.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, `gen_dac.py` with the DAC array it writes |
| `rtl/` | `zardi_sar.sv`, the SAR control |
| `benches/` | ngspice decks, their post scripts and the logic testbenches |
| `signoff/` | `zardi.toml`, the locked limits and `pending` |
| `tests/` | pytest for the measurement scripts, with inputs in `tests/cases/` |
| `doc/` | `design_review.rst`, `design_notes.md`, the records made outside CI (`records-*.md`) and the results-table writer |
