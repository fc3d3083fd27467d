# Controller verification and implementation

The controller goats_ctrl (`rtl/goats_ctrl.sv`) is verified by a self-checking testbench around
the real-number model of mux, buffer and pad and by a reset test, both in Icarus Verilog 13, and
is implemented through the kit's stock OpenROAD flow. The sequence it must follow is given in
"GOATS whole circuit and controller", section 2. Figures in this note come from Icarus
(testbench and reset test) or from OpenROAD on the routed block (flow).

## 1 Testbench

`tests/logic/goats_ctrl_tb.sv` drives the controller from a 10 MHz clock and feeds its selects and
enable into `model/goats_model.sv` with the model's built-in typical parameters. The eight inputs
of the model sit at fixed fractions of VDD = 3.3 V, the sense nodes at 0.2, 0.3, 0.4, 0.6 and
0.7 and the taps at 0.1, 0.5 and 0.9, so a wrong channel reads at least 330 mV off. Inputs change
at the falling clock edge.

Every check is counted under its group. A failed check prints `failed: GROUP at TIME ns` on its
own line as it happens. At the end the testbench prints how often each group ran, counts any group
that never ran as one more failure, and prints `failures = N`.

Three kinds of check run. The edge monitor samples the inputs and outputs at every rising edge
before the registers update, and compares the outputs 1 ns later with a cycle reference built
from the event table of "GOATS whole circuit and controller", section 2. The bus monitor watches
the model's `closed` vector. The directed sequence measures event times (en, ready, each select,
each channel closing) against the expected edge. The following table lists the groups.

| Group | Kind | Check |
|---|---|---|
| one_hot | edge | sel has at most one bit high and no unknown bit |
| select_sequence | edge | sel equals the reference (register, ready, pd, two edges after a changing write) |
| select_ready | edge | a select is high only when ready was high before the edge and en is high |
| write_opens | edge | a write that changes the one-hot value drops every select at its edge |
| break_gap | edge, directed | a select rises no earlier than two full cycles after the last changing write, and exactly then when ready |
| readback | edge | tr_q after each edge equals the data written at it, or its old value |
| enable_sequence | edge | en after each edge is the inverse of pd at the edge before |
| ready_wake | edge | ready is high once en has been high, with pd low, for 32 edges |
| powerdown | edge, directed | pd at an edge drops every select and ready there, en one edge later, and opens every channel |
| bus_overlap | bus | at most one channel of the model conducts, sampled every 1 ns |
| close_ready | bus | a channel closes only while ready, en and its own select are high |
| pad_follows | directed | 2 us after a select, the pad is within 12 mV of the node and only that channel conducts |
| hold_select | directed | writing the selected channel, twice in a row, leaves its select and channel up |
| connect_low | directed | a write with tr_d[3] low gives no select and no closed channel |
| restart_gap | directed | a second write inside break-before-make restarts the two cycles, and the first channel never closes |
| wake_order | directed | en rises one edge after pd falls, ready 32 cycles after en, the select one edge after ready |
| reset_exit | directed | leaving reset with pd low, en rises at the second edge and the written channel closes after ready, and with pd high nothing rises |
| pd_in_break | directed | pd at the edge after a write, and at the edge where the new select would rise, keeps the channel open until the next ready |
| write_in_wake | directed | a write during wake selects one edge after ready, and a write at the edge that sets ready still waits two cycles |
| reset_clear | directed | reset low clears tr_q, sel, en and ready, within 1 ns when asserted between edges |
| path_b_idle | edge | with tr_a low at every write, selb, sel_ret and trb_q stay low |

The directed sequence runs in the following order. It holds reset for five cycles and leaves it
with pd low and a write of channel 2 at the first edge, the first route of case R3 in "GOATS plan
review". It then selects every channel in turn (0, 1, 3, 4, 6, 5, 7) and reads the pad after
each, writes the selected channel twice, writes with the connect bit low, and restarts
break-before-make with a second write. Power-down follows with a write while down and a wake. pd
is then raised at the edge after a write and at the edge where the new select would rise (the
second route of R3), and held for a single cycle. A write is made ten cycles into a wake and one
exactly at the edge that sets ready (the third route of R3). Reset is asserted in the middle of a
read, and the run ends by leaving reset with pd high. The run covers 63.75 us of simulated time.

## 2 Reset test

`tests/logic/goats_reset_tb.sv` instantiates the controller alone. rst_n falls from unknown with
no clock running, the clock then starts with reset held for four cycles, and reset is released
between edges with pd high and no write. The 27 output bits (trb_q, tr_q, selb, sel, sel_ret,
en, ready) are sampled
ten times: once before any clock edge, after each of the four edges in reset, once just after
the release and after each of the four edges after it. Every bit found unknown (x or z) at any
sample is printed once with its time, and `unknown_outputs = N` counts them.

The test catches an output left out of the reset. `tests/faults/register_not_reset.patch`, a
deliberate test bug, takes the reset off test register A. On a copy with that patch the test
prints `unknown_outputs = 4` and names tr_q[0] to tr_q[3], which `tests/test_logic.py` checks
under `make test`.

## 3 Command bench

`tests/logic/run.sh` compiles both testbenches from source with `iverilog -g2012` into
`$SIGNOFF_DIR` (build/logic_run when run alone), runs them with `vvp`, and passes their output
through. It exits non-zero when a compile fails, when vvp ends with an error, or when a run
prints its figure other than exactly once. The bench `logic` in `signoff/goats.toml` runs it
without corners, because the testbenches are digital and the model uses its typical values. The
following table gives the figures of
`signoff sim signoff/goats.toml logic --corner tt --out build/logic`, from Icarus.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |

The following table gives how often each group ran in that run.

| Group | Checks | Group | Checks |
|---|---|---|---|
| one_hot | 629 | powerdown | 78 |
| select_sequence | 629 | reset_clear | 3 |
| select_ready | 283 | pad_follows | 11 |
| write_opens | 18 | hold_select | 2 |
| break_gap | 24 | connect_low | 3 |
| readback | 629 | restart_gap | 2 |
| enable_sequence | 629 | wake_order | 6 |
| ready_wake | 629 | reset_exit | 3 |
| bus_overlap | 63,750 | pd_in_break | 7 |
| close_ready | 16 | write_in_wake | 5 |
| path_b_idle | 629 | | |

The largest difference between pad and node at the eleven reads is 0.043 mV on the model's
typical parameters. `tests/test_logic.py` runs the bench on a clean copy of the sources and
expects both figures at 0, and on a copy without the model or without the reset test expects a
non-zero exit with no figure.

## 4 Planted fault

`tests/faults/break_one_cycle.patch` is a deliberate test bug that loads bus A's
break-before-make count with 1 instead of 2, so a new select rises one cycle after its write. The `[[fault]]` at
the end of `signoff/goats.toml` names the row logic_bench. The bench compiles
`rtl/goats_ctrl.sv` from source in every run, so the fault needs no build step. The system bench
reads `build/goats_ctrl.vvp`, but the fault reruns logic_bench alone.

The fault was run with `signoff run signoff/goats.toml --only faults -j 3 --out build/faults`.
Under the patch the bench printed `failures = 36` (break_gap 20, select_sequence 12, restart_gap 2,
pd_in_break 1, write_in_wake 1), and the clean copy printed 0. The gap at the model's bus stays
one cycle long under this fault, so bus_overlap does not fire, and break_gap and select_sequence
catch it at the selects.

Five other slips were tried once on copies outside the project, each caught by the bench: the
select no longer gated by ready (select_ready and select_sequence), en following pd without the
one-edge delay (enable_sequence), ready one cycle early (ready_wake), the selects not dropped by
pd (powerdown), and the one-cycle gap above. Only the one-cycle gap is kept as a planted fault.

## 5 Flow

`flow/run.sh` runs `make -C $FLOW_HOME finish` with `DESIGN_CONFIG=flow/config.mk`, platform
ihp-sg13g2 and `WORK_HOME=build/flow`, from a fresh folder every time. The target finish runs
synthesis, floorplan, placement, clock tree, global and detailed routing and fill, then the
flow's final report on parasitics extracted by OpenRCX, and writes the GDS. The flow's lvs target
fails as installed and is not called. `flow/figures.py` then reads the figures. The bench `flow`
in `signoff/goats.toml` runs the script without corners, because the flow times its own slow and
fast library corners. The following table gives the settings.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the source is SystemVerilog |
| Clock (SDC) | 100 ns on clk, uncertainty 0.2 ns setup and 0.05 ns hold | 10 MHz bench clock |
| Port delays (SDC) | inputs 2 to 20 ns, outputs 0 to 20 ns, sg13g2_buf_4 drive, 10 fF load | logic of the same clock domain around the macro |
| Derate (SDC) | set_timing_derate 0.95 early, 1.05 late | 5% on cells and nets |
| CORNERS | slow fast, with the platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C) | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.60 | |
| MAKE_TRACKS | `flow/make_tracks.tcl`, pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl`, layer adjustment 0.3 on Metal2 to Metal5 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again on the built tree before repair_timing_helper and detailed_placement |
| POST_FINAL_REPORT_TCL | `flow/final_report.tcl` | worst slack of each corner (section 6) |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| NUM_CORES | 3 | |

The flow unsets SDC_FILE before the clock tree step, so the post-CTS script takes the SDC's path
from GOATS_SDC. It sets `::clock_tree_built`, on which the SDC propagates the clock.

## 6 Figures of the flow

`flow/figures.py` reads three reports of the flow. violations is the sum of the routing DRC count
and the antenna-violating nets after detailed routing (`5_2_route.json`), and the count must
equal the entries of the router's own DRC report (`5_route_drc.rpt`). The flow's final report
gives the worst slack over both corners together, and this version of OpenROAD takes no corner
option on report_worst_slack. The hook `flow/final_report.tcl` therefore writes
`report_checks -scenes CORNER -format slack_only` for each corner and check into
`6_corner_slack.rpt` in the same session. setup_slack_ns and hold_slack_ns are the worst over
the path groups (clk, and asynchronous for recovery and removal on rst_n) and over both corners,
and each must agree within 2 ps with the flow's own worst slack in `6_report.json`. A missing
report, metric, corner or check, an unreadable line or a disagreement stops the script with a
non-zero exit and no figure. `tests/test_flow_figures.py` holds these cases, with known answers
from this run, a negative slack, and the worst corner taken with either corner worse and either
written first.

The following table gives the figures of the routed block from
`signoff sim signoff/goats.toml flow --corner tt --out build/flow_run` of 2026-12-25 (OpenROAD,
RCX parasitics, 5% derate), on the controller with both test registers.

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 77.268 | 78.797 | 77.268 | at least 0 |
| Hold slack (ns) | 0.337 | 0.109 | 0.109 | at least 0 |
| Routing DRC and antenna violations | | | 0 | 0 |

The worst setup path is a clk path at the slow corner, and the worst hold path a clk path at the
fast corner. Detailed routing went from 114 violations at iteration 0 to one at iteration 3, and
to none at iteration 27 (the router's own numbering). The following table gives the
size of the block from the same run.

| Figure | Value |
|---|---|
| Die | 158.5 x 158.5 um (25,124 um2) |
| Core | 14,864 um2, cells at 34% (4,991 um2) |
| Cells without fill | 354 (37 flip-flops, 234 gates, 17 inverters, 9 clock buffers, 57 buffers from port buffering, design repair and hold repair) |
| Fill cells | 2,780 |

The bench takes about a minute on three cores. `make flow` runs the bench, and
`make flow-picture` renders the flow's GDS into the picture below with KLayout's Python module and
the kit's layer properties.

![goats_ctrl routed](../goats_ctrl.png)

## 7 Failures

**pd raised one edge late in the testbench.** The first run of the testbench failed pd_in_break
at 40,150 ns. The case meant to raise pd at the edge where the new select rises waited for two
falling edges after the write task, which itself returns at a falling edge. pd was therefore
first sampled one edge after the select had risen, and channel 6 closed. The testbench now waits
for one falling edge, and the case passes with the controller unchanged.

No other check failed on the controller, and the flow met every figure at its first run with
the settings above.
