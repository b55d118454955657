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

The datasheet, `doc/datasheet.md`, has the ports, the timing of one bit period, the
supplies, the results with the run that made each figure, the main curves and the tester
procedure.

## Timing

The clock is 100 MHz, with rising edges at 0, 10, ... 90 ns of the bit period. The
window runs from the release of the input short, a driver delay after the 0 ns edge, to
its closing, a driver delay after the 50 ns edge. Shorting the Gm cell's inputs stops the
integration, and the top plates open at 55 ns on a held output.

| Time (ns) | Edge | Action |
|---|---|---|
| 0 | rise | integrator reset opens, then the input short opens, and the window starts |
| 35 | fall | DAC reset to vcmo (bottom plates) and vcm (top plates), after the previous code |
| 40 | rise | DAC reset opens, then the DAC input switches close (rejoin) |
| 50 | rise | input short closes (hold), which ends the window |
| 55 | fall | top-plate switches open (the sampling instant), then the DAC input switches open, then the integrator reset closes and the MSB trial is applied |
| 60 to 130 | rise | eight comparisons, one a cycle |
| 65 to 125 | fall | next trial applied after each decision |
| 135 | fall | code[7:0] and valid, DAC reset (35 ns of the next period) |

The order within the 0, 40 and 55 ns edges is set in zardi_drv by interlocks between the
gate lines. Each switch waits until the gate line of the switch before it has crossed
mid-supply, so no skew of the logic edges can reverse the order. The comparator is
clocked only while the top plates are open.

While rst_n is low, the integrator and the DAC are held in reset, the inputs are shorted
and valid is low. After rst_n rises the counter starts at the reset phase (55 ns), and
the first valid comes from the first complete window.

At power-up rst_n must stay low for at least 1.1 us after vdd and ibias have reached
their final values, so that vcmo and its 2 pF of decoupling have settled before the
first window. The startup bench releases the reset at exactly that time after a 1 us
ramp.

## Results

<!-- results table: written by doc/results_table.py -->

Figures from `signoff run signoff/zardi.toml in .ci/run on a clean clone, 2026-12-26, commit 8629148`. Source says whether a figure comes from the schematic (transistors with estimated wiring), the extracted core with the other blocks as schematics, the model or a logic simulation. Status is copied from signoff's table, which says 'on the schematic' for every simulated row of a configuration whose top cell is not drawn, also where the benches ran the extracted core.

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Droop at full-scale DC input, isolated 50 ns window, DAC connected throughout, against the line of the first 5 ns (transistors) | at most 2 | 0.64182 | % | tt | extracted core | met on the schematic |
| Droop, stretch target (transistors) | at most 0.5 | 0.64182 | % | tt | extracted core | missed on the schematic (stretch) |
| Gm cell differential DC gain, loaded by the integration and DAC capacitance (transistors) | at least 55 | 78.669 | dB | ff_hot | extracted core | met on the schematic |
| Largest differential output, reached from zero with both outputs symmetric about the output common mode, up to which the Gm cell's gain stays at least 55 dB (transistors) | at least 400 | 475 | mV | ss_cold | extracted core | met on the schematic |
| CMFB loop phase margin (transistors) | at least 50 | 57.169 | deg | ff_hot | extracted core | met on the schematic |
| Phase margin of each auxiliary (cascode-boost) loop (transistors) | at least 45 | 51.678 | deg | ss_cold | extracted core | met on the schematic |
| Start-up: output common-mode error from its reference at the end of the first window with zero input, after a 1 us ramp of supply and bias with the reset held (transistors) | at most 20 | 14.896 | mV | ss_cold | extracted core | met on the schematic |
| Codes follow the held charge at typical: worst \|code + 0.5 - held/LSB\| over the eight-level sweep, held voltage read at the sampling instant (whole channel, transistors) | at most 1 | 0.6808 | LSB | tt | extracted core | met on the schematic |
| Codes follow the held charge at every corner (whole channel, transistors) | at most 1 | 0.6808 | LSB | tt | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, endpoint fit, typical (whole channel, transistors) | at most 2 | 0.57143 | LSB | tt | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, endpoint fit, every corner (whole channel, transistors) | at most 3 | 0.85714 | LSB | ff_hot | extracted core | met on the schematic |
| Channel INL over the eight-level sweep, fixed-seed mismatch samples at typical (whole channel, transistors) | at most 3 | 0.85714 | LSB | tt sample 3 | extracted core | met on the schematic |
| Channel power at typical from the supply, the DAC references and the SAR control, ibias included; the SAR control's own gates count (whole channel, transistors) | at most 350 | 458.46 | uW | tt | extracted core | missed on the schematic |
| Largest difference between the model's held codes and the transistors' over the eight-level sweep (model against transistors) | at most 1 | 1 | LSB | tt | model | met on the schematic |
| ADC DNL over all codes, worst over fixed-seed mismatch runs (model, DAC and comparator parameters from block runs) | at most 0.7 | 0.1922 | LSB | tt sample 7 | model | met on the schematic |
| Dynamic range: 300 mV over .noise-estimated plus quantization noise (model) | at least 45 | 51.78 | dB | ff_hot | model | met on the schematic |
| Dynamic range, stretch target (model) | at least 48 | 51.78 | dB | ff_hot | model | met on the schematic (stretch) |
| Self-checking SAR control bench around the converter model: failures | at most 0 | 0 |  | tt | logic | met |
| Self-checking SAR control bench: codes checked | at least 256 | 266 |  | tt | logic | met |
| Icarus reset test: unknown outputs after reset | at most 0 | 0 |  | tt | logic | met |
| SAR control through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | logic | met |
| SAR control: worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.234 | ns | tt | logic | met |
| SAR control: worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.101 | ns | tt | logic | met |
| SAR control: on-chip-variation derate that the flow's timing used | at least 5 | 5 | % | tt | logic | met |
| Code of the 8/8 level, at most 254 - 15 so that 15 LSB of offset cannot clip it (whole channel, transistors) | at most 239 | 195 |  | ff_hot | extracted core | met on the schematic |
| Code of the 1/8 level, at least 1 + 15 so that 15 LSB of offset cannot clip it (whole channel, transistors) | at least 16 | 23 |  | tt | extracted core | met on the schematic |
| Code of the 8/8 level (30 mV peaks) at tt, 192 within 5 %: C_int against the Gm cell's gm (whole channel, transistors) | at least 182, at most 202 | 188 |  | tt | extracted core | met on the schematic |
| Differential output just before the DAC rejoins, at 8/8, within the swing up to which the Gm cell keeps its gain (whole channel, transistors) | at most 400 | 326.96 | mV | ff_hot | extracted core | met on the schematic |
| Codes follow the held charge with the pulse train moved by half a pulse period, so that every window ends in the middle of a pulse, at every corner (whole channel, transistors) | at most 1 | 0.88304 | LSB | ss_cold | extracted core | met on the schematic |
| Start-up: worst aux sense node against its reference at the end of the first window (transistors) | at most 50 | 4.0487 | mV | ss_cold | extracted core | met on the schematic |
| Start-up: worst Gm branch current against its design value at the end of the first window (transistors) | at most 20 | 1.3659 | % | ss_cold | extracted core | met on the schematic |
| Test path: abs(code + 0.5 - 96) of a conversion of 150 mV on atp/atn with tsel high (whole channel, transistors) | at most 1 | 0.5 | LSB | tt | extracted core | met on the schematic |
| Held differential output at zero input after one 50 ns window, 3 sigma over fixed-seed mismatch samples (integrator, transistors) | at least -15, at most 15 | -13.594 | LSB | tt, 3sigma of 30 samples | extracted core | met on the schematic |
| Converter offset referred to the held input: mean of code + 0.5 - held/LSB over four held levels spread over one LSB at code 96, 3 sigma over fixed-seed mismatch samples (DAC, comparator, drivers and SAR control, transistors) | at least -8, at most 8 | 6.0832 | LSB | tt, 3sigma of 30 samples | schematic | met on the schematic |
| Gm branch current at the end of the first window against the bench's 10 uA reference times the tail mirror ratio of 7.5, worse branch, signed, read at the branch supply pins (transistors) | at least -3, at most 3 | -1.3659 | % | ss_cold | extracted core | met on the schematic |

<!-- end of results table -->

Power at tt is 458.5 uW against the row's 350 uW (the CI run of the table above): 325.2 uW
of the analog blocks from vdd and the references, ibias included, with the extracted core,
and 133.3 uW of the SAR control. The channel bench simulates the control's routed netlist
on transistors, with its wiring capacitance, beside the channel deck. Clock gating, a code
register loaded once a bit period, a Johnson phase counter and a clock tree of the
smallest buffer brought the logic from 225.3 uW, and the rest would be a third of the
analog power, so the row is missed and listed in `signoff/pending` (`doc/design_notes.md`,
Channel power with the SAR control).

The project row branch_current holds each Gm branch within 3 % of 7.5 times ibias at
every corner. The held_offset row is met on its core bench, but the whole channel's zero
window reads more (`doc/records-core.md`), which `signoff/pending` lists. The release
record, with every row's margin, is `doc/release.md`, and the CI time is in
`doc/ci-time.md`.

The core (Gm cell, aux amplifiers, CMFB, C_int and reset gate) is drawn in
`layout/zardi_core.py`, and every bench that uses it runs its extracted netlist, with the
other blocks as schematics. `signoff/zardi_core.toml` signs off the drawn core alone: DRC,
LVS, extraction, droop on the extracted core at every corner, the project's own LU.b and
wide-line spacing measurement, and two planted faults. The SAR control is taken through
the kit's stock OpenROAD flow by the sar_flow bench (`flow/README.md`), and a planted
logic fault, an LSB that the last decision does not clear, must fail sar_tb. The error
model in `model/` is fitted at each corner from block runs by the model bench, which
compares its held codes with the transistor sweep of the same corner; adc_dnl measures
each mismatch sample's DAC weights and comparator offset and takes the DNL over all 256
codes from the converter model; the noise bench combines .noise of the Gm cell and the
comparator with the kT/C terms into an estimate of the dynamic range. A planted DAC fault,
bit 1 with one unit where it needs two, must fail dnl. The rows not met and the design
targets missed at the crossings are in `signoff/pending`, with the notes in
`doc/design_notes.md`.

## Use

Two commands do the set-up and the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the SAR control from source, takes it through the flow, and runs the eight-level sweep on transistors at the typical corner, printing each code beside its held voltage and the channel's power with the routed control |
| `make test` | the project's tests (pytest) and `signoff run` on each configuration in `signoff/`, all three side by side, each printing its output when it ends |
| `make flow` | takes the SAR control through the kit's stock OpenROAD flow into `build/flow`, when a source has changed, and prints its routing violations, worst setup and hold slack at the slow and fast corners and the derate (`flow/README.md`) |
| `make gates` | writes the routed SAR control as SPICE with its wiring capacitance, `build/flow/zardi_sar_gates.spice`, which the channel bench simulates for the logic's power (`make test` builds it first) |
| `make layout` | draws the core, `build/layout/zardi_core.gds`, from `layout/zardi_core.py` (`make test` builds it first) |
| `make layout-png` | renders that layout to `doc/zardi_core_layout.png` |
| `make plots` | draws the datasheet's curves from the run folders of the last `make test` |
| `make channel-range` | a record outside CI: the sweep at the typical corner followed by windows at 1.5 and 2.5 times full scale and at zero, where the codes must clamp at 255 above the span and read 0 at zero, without wrapping |
| `make channel-phase` | the sweep at the typical corner with the pulse train moved by half a pulse period, so every window ends in the middle of a pulse (CI runs it at every corner) |
| `make channel-skew` | a record outside CI: the sweep at ss_cold and ff_hot with the top-plate control 30 ps late and 30 ps early against the other switch controls |
| `make sar-power` | a record outside CI: the routed SAR control's power on transistors at tt with the decisions flipping every cycle, held low and held high (`doc/records-logic.md`) |
| `make channel-zero` | a record outside CI: the whole channel's first two windows at zero input over 30 fixed-seed mismatch samples at tt, beside the held_offset row's core bench (`doc/records-core.md`) |
| `make channel-edge` | a record outside CI: the sweep at ss_cold scaled so that one level holds 0.3 LSB above a code edge |
| `make model-transfer` | a record outside CI: the model fitted at tt, ss_cold and ff_hot from its block runs, and its transfer over all 256 codes (`doc/records-model.md`) |
| `make model-mismatch` | a record outside CI: the held offset and the 1/8 code of the model over 200 mismatch samples at tt, each sample's Gm cell and comparator fitted from its own block runs (`doc/records-model.md`) |
| `make crossings` | a record outside CI: each block's shortest bench and the channel at the corners and at six crossings of the specification's ranges, and the sweep with one level 0.3 LSB above a code edge at ss_cold_bcs and tt_cold_bcs (`doc/records-crossings.md`) |

`.ci/run` installs the Python packages in `requirements.txt` into `build/venv`, runs
`make test` and prints `signoff/pending`, the list of rows not met yet and of parts not
built yet.

The project needs ngspice 45 with XSPICE (d_cosim with Icarus), Icarus Verilog, GNU make,
Python 3.11, KLayout with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts with
Yosys and OpenROAD under `$FLOW_HOME` and `signoff`, the project's sign-off tool. Only the
last line of a `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, `gen_dac.py` with the DAC array it writes |
| `rtl/` | `zardi_sar.sv`, the SAR control, and `zardi_clock_gate.sv`, the behaviour of its clock gates |
| `flow/` | the SAR control's config, constraints and run script for the stock OpenROAD flow, the kit's clock gate for synthesis, the report reader, and `gates_spice.py`, which writes the routed netlist as SPICE |
| `model/` | the channel's error model (`zardi_model.py`), the converter and noise models, and `characterise.py`, which fits the model from block runs and compares it with the transistors |
| `benches/` | ngspice decks, their post and run scripts, and the logic testbenches |
| `layout/` | `zardi_core.py`, the klayout.db script of the drawn core, and `render.py` for its picture |
| `signoff/` | `zardi.toml`, `zardi_core.toml` (the drawn core alone), the locked limits and `pending` |
| `tests/` | pytest for the measurement scripts, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md` with its curves and `plots.py`, `design_review.rst`, `design_notes.md`, the records made outside CI (`records-*.md`), the CI time (`ci-time.md`), the release run (`release.md`), the results-table writer and the core's layout picture |
