# SAR control through the stock OpenROAD flow

We take `rtl/zardi_sar.sv` from RTL to a routed block with the kit's own
OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME`, platform ihp-sg13g2, without copying any
of it. The design config is `config.mk`, the constraints are `zardi_sar.sdc`, and
`run_flow.sh` runs the whole flow in a fresh WORK_HOME and prints the figures that
`flow_report.py` reads from the flow's own logs and reports.

```
flow/run_flow.sh [WORK_HOME]      # default build/flow, emptied first
make flow                         # the same into build/flow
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
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`. The kit's Liberty limits fanout to
  8, and that limit binds the clock tree too.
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

Results of `signoff sim signoff/zardi.toml sar_flow --out build/flowcheck` (the routed
block, with parasitics extracted by the flow):

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 1.491 | 0.285 |
| fast | 2.061 | 0.124 |

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 1.491 (rst_n recovery at the slow corner) |
| hold_slack_ns | 0.124 (code[1] at the fast corner) |
| derate_pct | 5 |

The block has 222 cells (31 flip-flops, 23 clock inverters, 14 clock buffers and 37
repair buffers) in 8535 um2 of core, and the whole flow takes about 80 s.

## Not run

- `make lvs` does not work as installed. The platform sets no KLayout LVS deck, and the
  target writes "LVS not supported on this platform" into `6_lvs.lvsdb` instead of a
  comparison, so we leave it out.
- `make drc` (the ORFS target, after a run into the same WORK_HOME) runs the kit's
  minimal KLayout deck on `6_final.gds`. On our run it flagged 15 items, one for each
  density rule (AFil, GFil, M1 to M5 and TM1, TM2 density and their fill rules), because
  the block has no fill. It is not part of the bench, because density is judged on the
  whole chip after fill.
- There is no gate-level simulation of the routed netlist. The RTL is checked by sar_tb
  and sar_reset.
