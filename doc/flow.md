# Sequencer in the OpenROAD flow

The power-pulse sequencer (`rtl/sequencer.sv`) is taken through the stock OpenROAD flow of the kit, from RTL to a
routed and filled layout, to show that it routes cleanly and meets timing at both ends of the Liberty corners. The
flow synthesises the RTL itself with Yosys and `read_slang`, so it does not use the netlist that `make logic` writes
for the analog testbenches. The layout is not part of the chip's drawn blocks and has no DRC or LVS of its own (the
flow's `make lvs` does not work as installed, and `make drc` is not run).

`flow/run.sh WORK_DIR` runs the flow in WORK_DIR (or in `$SIGNOFF_DIR` without an argument), never inside the
flow's own folder, and prints three figures read from the flow's reports:

| Figure | Read from |
|---|---|
| route_violations | the last violation count of detailed routing in `5_2_route.log`, which must agree with the entries of `5_route_drc.rpt` |
| setup_slack_ns | worst slack of the `report_checks -path_delay max` paths at the slow corner, after extraction |
| hold_slack_ns | worst slack of the `report_checks -path_delay min` paths at the fast corner, after extraction |

The two timing reports are written into `6_corners.rpt` by `flow/corners.tcl`, which the flow runs at the end of its
final report. The script exits non-zero when the flow fails or a figure is missing from its report. `make flow` runs
it in build/flow, and the flow testbench of `signoff/aarix.toml` runs it once for the three rows flow_drc,
flow_setup and flow_hold. `FLOW_HOME` defaults to /opt/orfs/flow, and NUM_CORES to 2.

## Constraints

The clock is the 40 MHz chip clock (25 ns) on clk. Every flop runs on the clock behind the kit's clock gate
(sg13g2_lgcp_1), so the timed paths are the counter and synchroniser paths between flops and the clock gate's own
enable check.

| Port or setting | Constraint | Reason |
|---|---|---|
| clk | 25 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold | |
| enable, rst_n | at most 25 ns from the port, no hold or removal check | asynchronous by design, they clear the flops and enter through the synchroniser |
| test | false path | a static mode input, set before enable rises |
| bias_en, settle, inject, ready | false path, 20 fF load | taken by the analog blocks without a clock |
| inputs | driven by sg13g2_buf_4 | |
| cells and nets | derate 0.95 early and 1.05 late | |

## Corners

The flow loads both Liberty corners of the kit in one OpenROAD run (CORNERS = slow fast) and repairs setup and hold at
both. Setup is read at the slow corner and hold at the fast one.

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

## Floorplan and flow settings

| Setting | Value |
|---|---|
| Die | 80 x 80 um |
| Core | 44.64 x 41.58 um (11 rows), a 17.5 um margin for the power ring |
| Cells | 60 (13 flops, 1 clock gate, 3 clock buffers, 7 port buffers, 1 placement buffer, 1 hold delay cell), 1116 um2 |
| Utilisation | 60% of the core |
| Power grid | the platform's ring on TopMetal1 and TopMetal2 with Metal1 rails, without its TopMetal straps |
| Routing tracks | 0.48 um across and 0.42 um up on Metal1 to Metal5, layer adjustment 0.3 |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um |
| Hold repair | HOLD_SLACK_MARGIN 0.1 ns |
| Filler | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

The platform's power grid puts 2.2 um straps on TopMetal1 and TopMetal2 at a 75.6 um pitch, which does not fit a core
below about 60 um, so `flow/pdn.tcl` leaves them out. The Metal1 rails then reach the ring at both ends of each row.
The clock tree is built under the clock gate, with two leaf buffers for the 13 flops, because Liberty limits the
fanout to 8 on clock nets as well.

No port is timed against the clock tree, so timing repair runs in the flow's clock tree step as usual. The
constraints are not read again after the tree is built (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL are not set).

## Figures

From `signoff sim signoff/aarix.toml flow --corner tt` on commit 22a22de, with NUM_CORES = 2:

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 23.167 | at least 0 |
| hold_slack_ns | 0.133 | at least 0 |

The same figures came from `flow/run.sh` under an empty environment (`env -i PATH=... HOME=<empty> CI=true
PDK_ROOT=/opt/pdk`), without FLOW_HOME. One run takes about a minute. The worst setup path runs from the
synchroniser's second flop through the counter's compare logic to settle_done, and the worst hold path is
settle_done's own feedback, both on the gated clock. Hold repair put one delay cell between the two synchroniser
flops. Detailed routing went from 37 violations after its first pass to none after its fourth.
