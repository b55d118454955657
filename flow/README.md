# SAR control through the stock OpenROAD flow

We take `rtl/zardi_sar.sv` from RTL to a routed block with the kit's own
OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME`, platform ihp-sg13g2, without copying any
of it. Synthesis reads `zardi_clock_gate.v` in place of the behavioural clock gate of
`rtl/zardi_clock_gate.sv`, so each of the seven clock gates becomes the kit's integrated
clock gate, sg13g2_lgcp_1. The design config is `config.mk`, the constraints are `zardi_sar.sdc`, and
`run_flow.sh` runs the whole flow in a fresh WORK_HOME and prints the figures that
`flow_report.py` reads from the flow's own logs and reports.

```
flow/run_flow.sh [WORK_HOME]      # default build/flow, emptied first
make flow                         # the same into build/flow, when a source has changed
make gates                        # the routed netlist as SPICE, for the power bench
```

The full make output goes to `WORK_HOME/flow.log`, and ORFS keeps its results, logs and
reports under `WORK_HOME/{results,logs,reports}/ihp-sg13g2/zardi_sar/base`.

## Constraints

The SAR control acts on both edges of the 100 MHz clock, so every rise-to-fall and
fall-to-rise path has 5 ns. OpenSTA times those half-cycle paths from the single
`create_clock`.

| Item | Value | Note |
|---|---|---|
| clk | 10 ns | one clock, both edges used |
| Clock uncertainty | 0.1 ns setup, 0.05 ns hold | |
| Derate | early 0.95, late 1.05 | cell and net delays, data and clock paths |
| cmp, rst_n | 2.5 ns max, 0.2 ns min | against the rising and the falling edge, driven by sg13g2_buf_2 |
| Outputs | 1.0 ns max, 0.0 ns min | against the rising and the falling edge, 10 fF each |

The comparator only moves after a rising edge, but we budget cmp and rst_n against both
edges, which is the harder case. The outputs also move on both edges and feed
zardi_drv's buffers.

## Settings

- `CORNERS = slow fast` with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) stdcell
  Liberty files, so that repair and timing see both ends in one session. Synthesis still
  maps against the typical library.
- `HOLD_SLACK_MARGIN = 0.1`. The flow repairs hold to 0.1 ns, so the last slack holds up
  against small differences between the flow's timing and a one-corner analysis.
- `CTS_ARGS` with a sink cluster size of 8, 100 um between buffers, sg13g2_buf_1 as the
  only clock buffer and no dummy loads. The kit's Liberty limits fanout to 8, and that
  limit binds the clock tree too. The tree's buffers switch on every edge: with the stock
  sg13g2_buf_4 and dummy loads the routed logic drew 153.9 uW at tt, and with
  sg13g2_buf_1 133.3 uW (`benches/sar_power.sp`, `doc/records-logic.md`), with no slew,
  load or fanout violation either way.
- `MAKE_TRACKS = make_tracks.tcl`. The platform's tracks miss the cell grid, so Metal1 to
  Metal5 get pitches of 0.48 um in x and 0.42 um in y.
- `FASTROUTE_TCL = fastroute.tcl`. The layer adjustment is raised from the platform's
  0.05 to 0.3, so global routing keeps 30 % of each layer free and leaves detailed
  routing less to repair.
- `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`. Decap cells are left out of the filler
  list.
- `CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.6`, `NUM_CORES = 2`.
- `POST_FINAL_REPORT_TCL = corner_report.tcl`. The stock final report gives only the
  worst path over all corners. The hook writes `6_corners.rpt` in the same final session
  (routed, with the extracted SPEF and propagated clocks), with the worst setup and hold
  path of each path group at each corner.

## Netlist on transistors

`make gates` reads the routed `6_final.v` into Yosys and `gates_spice.py` writes it as
`build/flow/zardi_sar_gates.spice`: one instance of the kit's SPICE subcircuit per cell,
with the pins in the order of the kit's netlist, and the routed wiring capacitance of
each net from `6_final.spef` as a capacitor to vss. The ports follow `rtl/zardi_sar.sv`,
buses from their highest bit. The script stops on a cell or pin that the kit's netlist
lacks, a net joining two pins without wiring capacitance, a SPEF net that the netlist
lacks, or ports other than the RTL's. The channel bench simulates this netlist for the
logic's share of the power row (`benches/sar_power.sp`).

## Figures

`flow_report.py` prints the following figures, and stops without printing any when a
file, a corner or a section is missing or a line can't be read.

| Figure | Source |
|---|---|
| route_violations | the last `Number of violations` of `5_2_route.log`, after `Complete detail routing`, which must equal the entries of `5_route_drc.rpt` |
| setup_slack_ns | the worst setup slack (max paths, including recovery) over both corners of `6_corners.rpt` |
| hold_slack_ns | the worst hold slack (min paths, including removal) over both corners of `6_corners.rpt` |
| derate_pct | the smaller of (1 - early) and (late - 1) over cell and net delays in `6_final.sdc`, which the flow's write_sdc produces from the constraints its timing used |

Every path in a corner section must name that corner and the section's path type, and a
slack must agree with its MET or VIOLATED verdict.

Results of `make flow` on the present RTL and configuration (the routed block, with
parasitics extracted by the flow):

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 1.234 | 0.342 |
| fast | 1.931 | 0.101 |

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 1.234 (rst_n recovery at b[2] at the slow corner) |
| hold_slack_ns | 0.101 (smp_rise at the fast corner) |
| derate_pct | 5 |

The block has 175 cells (32 flip-flops, 7 clock gates, 13 clock buffers, 13 hold buffers
and 35 port and repair buffers) in 7845 um2 of core, and the whole flow takes about a
minute.

## Not run

- `make lvs` does not work as installed. The platform sets no KLayout LVS deck, and the
  target writes "LVS not supported on this platform" into `6_lvs.lvsdb` instead of a
  comparison, so we leave it out.
- `make drc` (the ORFS target, after a run into the same WORK_HOME) runs the kit's
  minimal KLayout deck on `6_final.gds`. On our run it flagged 15 items, one for each
  density rule (AFil, GFil, M1 to M5 and TM1, TM2 density and their fill rules), because
  the block has no fill. It is not part of the bench, because density is judged on the
  whole chip after fill.
- There is no gate-level logic simulation of the routed netlist. The RTL is checked by
  sar_tb and sar_reset, and the routed netlist converts one window correctly on
  transistors in the power deck below, which checks nothing else of its function.
