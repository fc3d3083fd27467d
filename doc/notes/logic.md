# Controller verification and implementation

The controller goats_ctrl (`rtl/goats_ctrl.sv`) is verified by a self-checking testbench around
the real-number model of both muxes, buffers and pads and by a reset test, both in Icarus
Verilog 13, and is implemented through the kit's stock OpenROAD flow. The sequence it must
follow is given in "GOATS whole circuit and controller", section 2, and the pair mode in "GOATS
analog test-access macro", section 9.2. Figures in this note come from Icarus
(testbench and reset test) or from OpenROAD on the routed block (flow).

## 1 Testbench

`tests/logic/goats_ctrl_tb.sv` drives the controller from a 10 MHz clock and feeds all seventeen
selects and the enable into `model/goats_model.sv`, which carries both paths, TG 8 and pad B,
with the model's built-in typical parameters. The inputs of the model sit at fixed fractions of
VDD = 3.3 V. The sense nodes are at 0.2, 0.3, 0.4, 0.6 and 0.7 and the taps at 0.1, 0.5 and 0.9,
so a wrong channel on bus A reads at least 330 mV off. t0 to t3 are at 0.25, 0.26, 0.27 and
0.28, 33 mV apart, and ret is at 0.15, at least 165 mV from every other input. Inputs change at
the falling clock edge.

Every check is counted under its group. A failed check prints `failed: GROUP at TIME ns` on its
own line as it happens. At the end the testbench prints how often each group ran, counts any group
that never ran as one more failure, and prints `failures = N`.

Three kinds of check run. The edge monitor samples the inputs at every rising edge before the
registers update, steps a cycle reference with them, and compares the outputs 1 ns later with
the reference's new state. The bus monitor samples the selects and the model's switches every
1 ns. The directed sequence measures event times (en, ready, each select rising and falling,
each switch closing) against the expected edge, and reads both pads.

### 1.1 Cycle reference

The reference is written from the event table of "GOATS whole circuit and controller", section
2, and the register B table of "GOATS analog test-access macro", section 9.2, and reads nothing
of the controller. It holds its own register A and register B, the channel that each bus should
carry (a number, with ret as a ninth channel of bus A), the edges since each bus last changed,
pd at the edge before, en, and the count of edges with en high and pd low. At each edge it loads
the written register, finds each bus's channel anew, and marks a bus as changed when a write
moves that channel. A bus's select is expected high when ready was high before the edge, pd is
low, two or more edges have passed since the bus last changed, and the bus has a channel. ready is
expected once the count reaches 32, and en is the inverse of pd one edge back. Reset clears the
reference as it clears the controller. sel, sel_ret, selb, tr_q, trb_q, en and ready are compared
with it after every edge.

### 1.2 Groups

The following table lists the groups.

| Group | Kind | Check |
|---|---|---|
| one_hot | edge, bus | no two of sel[7:0] and sel_ret, and no two of selb[7:0], are high together, and no select is unknown, after every edge and every 1 ns |
| select_sequence | edge | sel and sel_ret equal the reference |
| select_b_sequence | edge | selb equals the reference |
| select_ready | edge | a select on either bus is high only when ready was high before the edge and en is high |
| write_opens | edge | a write that changes a bus's channel drops every select of that bus at its edge |
| break_gap | edge, directed | a select rises no earlier than two full cycles after its bus last changed, and exactly then when ready |
| readback | edge | tr_q and trb_q equal the reference's registers |
| enable_sequence | edge | en equals the reference |
| ready_wake | edge | ready equals the reference, high once en has been high with pd low for 32 edges |
| path_b_idle | edge | while the reference's register B has its connect bit low, selb and sel_ret are low |
| powerdown | edge, directed | pd at an edge drops all seventeen selects and ready there, en one edge later, and opens every channel |
| bus_overlap | bus | at most one switch of bus A (eight channels and TG 8) and one of bus B conducts in the model, and none is unknown, every 1 ns |
| close_ready | bus | a switch of either bus closes only while ready, en and its own select are high |
| pad_follows | directed | 2 us after a select, pad A is within 12 mV of its source (a node, or ret in pair mode) and only that switch of bus A conducts |
| pad_b_follows | directed | 2 us after a select, pad B is within 12 mV of its source (t0 to t3, ret or a tap) and only that switch of bus B conducts |
| pair_read | directed | in pair mode, (pad B - pad A) is within 12 mV of (t_k - ret) |
| hold_select | directed | writing the selected channel, twice in a row, leaves its select and channel up |
| connect_low | directed | a write with tr_d[3] low gives no select and no closed channel |
| restart_gap | directed | a second write inside break-before-make restarts the two cycles, and the first channel never closes |
| wake_order | directed | en rises one edge after pd falls, ready 32 cycles after en, the select one edge after ready |
| reset_exit | directed | leaving reset with pd low, en rises at the second edge and the written channel closes after ready, and with pd high nothing rises |
| pd_in_break | directed | pd at the edge after a write, and at the edge where the new select would rise, keeps the channel open until the next ready |
| write_in_wake | directed | a write of either register during wake selects one edge after ready, and a write at the edge that sets ready still waits two cycles |
| reset_clear | directed | reset low clears all 27 output bits, within 1 ns when asserted between edges |
| pair_entry | directed | pair entry times, in the table of section 1.3 |
| pair_exit | directed | pair exit times, also one edge after entry |
| write_in_pair | directed | writes of either register that leave bus A on ret |
| pair_in_break | directed | each register written inside the other's break-before-make, into and out of pair mode |
| back_to_back | directed | writes on consecutive edges, to one register and alternating |
| pair_powerdown | directed | power-down and wake with pair mode held |
| pair_reset | directed | asynchronous reset from pair mode, and the exit from it |

### 1.3 Sequence

The directed sequence first runs path A alone, with register B at 0. It holds reset for five
cycles and leaves it with pd low and a write of channel 2 at the first edge, the first route of
case R3 in "GOATS plan review". It then selects every channel in turn (0, 1, 3, 4, 6, 5, 7) and
reads the pad after each, writes the selected channel twice, writes with the connect bit low,
and restarts break-before-make with a second write. Power-down follows with a write while down
and a wake. pd is then raised at the edge after a write and at the edge where the new select
would rise (the second route of R3), and held for a single cycle. A write is made ten cycles
into a wake and one exactly at the edge that sets ready (the third route of R3). Reset is
asserted in the middle of a read, and reset is left with pd high.

The pair cases follow, from channel 4 on bus A. The following table lists them in the order they
run, with the edge at which each select moves, W being the first write's edge and P one clock
period. Both pads are read 2 us after each case that ends with a select on each bus.

| Case | Writes | Expected | Group |
|---|---|---|---|
| Pair entry | B = t0 | channel 4 falls at W, sel_ret and t0 rise at W + 2P, pad A reads ret and pad B t0 | pair_entry |
| Current to current | B = t1 | t0 falls at W, t1 rises at W + 2P, sel_ret never falls | write_in_pair |
| Register A under pair mode | A = channel 6 | tr_q takes it, sel stays low and sel_ret high, pad A still reads ret | write_in_pair |
| Pair exit | B = ret (code 12) | sel_ret and t1 fall at W, channel 6 and ret on bus B rise at W + 2P | pair_exit |
| B inside A's break | A = channel 5 at W, B = t2 at W + P | channel 6 falls at W, channel 5 never rises, sel_ret and t2 rise at W + 3P | pair_in_break |
| Exit inside B's break | B = t3 at W, B = tap50 at W + 2P | t3 never rises, sel_ret falls at W + 2P, channel 5 and tap50 rise at W + 4P | pair_in_break |
| A inside B's break | B = tap90 at W, A = channel 0 at W + P | tap90 rises at W + 2P, channel 5 falls at W + P, channel 0 rises at W + 3P | pair_in_break |
| A after entry, inside B's break | B = t3 at W, A = channel 1 at W + P | channel 0 falls at W, sel_ret and t3 rise at W + 2P, channel 1 never rises | pair_in_break |
| Exit one edge after entry | B = 0 first, which returns bus A to channel 1, then B = t0 at W and B = tap10 at W + P | sel_ret never rises, channel 1 falls at W and rises at W + 3P, tap10 rises at W + 3P | pair_exit |
| Same register, three edges | A = channels 2, 3, 4 | only channel 4 rises, at W + 4P | back_to_back |
| Same register into pair | B = tap50, t1, t2 | channel 4 falls at W + P, sel_ret rises at W + 3P, t2 at W + 4P | back_to_back |
| Alternating, four edges | A = 5, B = t0, A = 7, B = tap90 | sel_ret falls at W + 3P, channel 7 and tap90 rise at W + 5P, t0 never rises | back_to_back |
| Power-down in pair mode | B = t3, pd, wake | all selects fall at the pd edge, en one edge later, both registers kept, sel_ret and t3 rise one edge after ready and channel 7 stays open | pair_powerdown |
| Writes during wake | B = t1 ten edges into wake, A = channel 3 two edges later | sel_ret and t1 rise one edge after ready, channel 3 stays open | write_in_wake |
| Write at the ready edge | B = tap50 at the edge that sets ready | channel 3 and tap50 rise two edges later | write_in_wake |
| Reset from pair mode | B = t2, then rst_n low between edges | all 27 output bits at their reset values within 1 ns, every switch open, and after leaving reset with pd low, en at the second edge and no select without a write | pair_reset |

The edge and bus monitors run through every case, so each case is also compared cycle by cycle
with the reference. The run covers 127.65 us of simulated time.

## 2 Reset test

`tests/logic/goats_reset_tb.sv` instantiates the controller alone. rst_n falls from unknown with
no clock running, the clock then starts with reset held for four cycles, and reset is released
between edges with pd high and no write. pd then falls, and after the wake the test writes
channel 6 to register A and t1 to register B, so pair mode holds, and asserts rst_n between
edges. If sel_ret, selb[1] and ready are not all high at that point, the test prints a line
`error: pair mode not reached`, on which `tests/logic/run.sh` fails with no figure read. Reset is held for two edges and released between edges. The 27 output
bits (trb_q, tr_q, selb, sel, sel_ret, en, ready) are sampled sixteen times: once before any
clock edge, after each of the four edges in reset, once just after the first release and after
each of the four edges after it, 1 ns after the reset in pair mode, after each of the two edges
in that reset, once after its release and after two more edges. Every bit found unknown (x or z)
at any sample is printed once with its time, and `unknown_outputs = N` counts them. The values
after the reset in pair mode are checked by the testbench's pair_reset group.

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
`signoff sim signoff/goats.toml logic --corner tt`, from Icarus.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |

The following table gives how often each group ran in that run.

| Group | Checks | Group | Checks |
|---|---|---|---|
| one_hot | 127,765 | reset_exit | 3 |
| select_ready | 705 | pd_in_break | 7 |
| select_sequence | 1,265 | write_in_wake | 13 |
| break_gap | 56 | restart_gap | 2 |
| write_opens | 56 | path_b_idle | 727 |
| bus_overlap | 127,650 | select_b_sequence | 1,265 |
| close_ready | 48 | pair_entry | 5 |
| readback | 1,265 | pair_exit | 10 |
| enable_sequence | 1,265 | write_in_pair | 5 |
| ready_wake | 1,265 | pair_in_break | 18 |
| powerdown | 96 | back_to_back | 16 |
| reset_clear | 3 | pair_powerdown | 9 |
| pad_follows | 28 | pair_reset | 5 |
| hold_select | 2 | pad_b_follows | 16 |
| connect_low | 3 | pair_read | 9 |
| wake_order | 6 |  |  |

The 31 groups made 263,588 checks in all.

The largest difference between pad A and its source over the 28 reads is 0.048 mV, that of pad B
over its 16 reads 0.048 mV, and that of (pad B - pad A) against (t_k - ret) over the 9 pair reads
0.013 mV, on the model's typical parameters. `tests/test_logic.py` runs the bench on a clean
copy of the sources and expects both figures at 0, and on a copy without the model or without
the reset test expects a non-zero exit with no figure. The bench takes about 3.5 minutes of one
core, nearly all of it in the model's 1 ns steps.

## 4 Planted faults

Two deliberate test bugs aim at the testbench. break_one_cycle stands in a `[[fault]]` of
`signoff/goats.toml` on the row logic_bench, and ret_held_on_release aims at the same row. The
bench compiles `rtl/goats_ctrl.sv` from source in every
run, so a fault needs no build step. The system bench reads `build/goats_ctrl.vvp`, but a fault
reruns logic_bench alone. `tests/test_logic.py` applies each patch to a copy of `rtl/`, `model/`
and `tests/logic/` and checks that failures is above 0 and that the named group failed.

`tests/faults/break_one_cycle.patch` loads bus A's break-before-make count with 1 instead of 2,
so a new select on bus A rises one cycle after its write. `tests/faults/ret_held_on_release.patch`
keeps sel_ret high at the edge of a write that changes bus A, so on release from pair mode TG 8
opens one edge late, inside bus A's break-before-make. Register A's new channel still rises two
edges after the write, so the two switches never overlap and bus_overlap does not fire. The
following table gives each group's failed checks on copies with the patch applied, from
`SIGNOFF_DIR=out sh tests/logic/run.sh` in the copy, as `tests/test_logic.py` runs it.

| Group | break_one_cycle | ret_held_on_release |
|---|---|---|
| select_sequence | 26 | 4 |
| break_gap | 34 | 0 |
| write_opens | 0 | 4 |
| path_b_idle | 0 | 1 |
| pd_in_break | 1 | 0 |
| write_in_wake | 2 | 0 |
| restart_gap | 2 | 0 |
| pair_entry | 1 | 0 |
| pair_exit | 2 | 1 |
| pair_in_break | 4 | 1 |
| back_to_back | 3 | 1 |
| failures | 75 | 12 |

The test for the first fault expects `failed: break_gap`, and the test for the second expects
`failed: pair_exit`.

Four further slips in the pair path were tried once on copies of the sources with the testbench
above, and are not kept: pair mode decoded from the connect bit alone (231 failed checks, among
them select_sequence and pad_follows), bus B's count loaded with 1 (43, among them
select_b_sequence and break_gap), selb not cleared by pd or by ready low (260, among them
select_ready, powerdown and bus_overlap), and register B without reset (36,175, among them
readback, reset_clear and pair_reset, with `unknown_outputs = 4`). Each was caught.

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
`MAKEFLAGS=NUM_CORES=2 signoff sim signoff/goats.toml flow --corner tt -j 1` of 2026-12-26 (OpenROAD, RCX parasitics, 5% derate), on the
controller with both test registers. MAKEFLAGS sets the flow's NUM_CORES to 2 from the command
line, and OpenROAD reported 2 threads. The run of 2026-12-25 on three cores gave the same
figures.

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 77.268 | 78.797 | 77.268 | at least 0 |
| Hold slack (ns) | 0.337 | 0.109 | 0.109 | at least 0 |
| Routing DRC and antenna violations | | | 0 | 0 |

The worst setup path is a clk path at the slow corner, and the worst hold path a clk path at the
fast corner. The asynchronous group (recovery and removal on rst_n) has 78.615 ns of setup and
1.928 ns of hold slack at the slow corner. Detailed routing went from 114 violations at
iteration 0 to one at iteration 3, and to none at iteration 27 (the router's own numbering).
The following table gives the size of the block from the same run.

| Figure | Value |
|---|---|
| Die | 158.5 x 158.5 um (25,124 um2) |
| Core | 14,864 um2, cells at 34% (4,991 um2) |
| Cells without fill | 354 (37 flip-flops, 234 gates, 17 inverters, 9 clock buffers, 57 buffers from port buffering, design repair and hold repair) |
| Fill cells | 2,780 |

The bench took about three minutes on two cores. `make flow` runs the bench, and
`make flow-picture` renders the flow's GDS into the picture below with KLayout's Python module and
the kit's layer properties. The picture was redrawn by `make flow-picture` after the run above
and came out byte for byte as before.

![goats_ctrl routed](../goats_ctrl.png)

## 7 Failures

**pd raised one edge late in the testbench.** The first run of the testbench failed pd_in_break
at 40,150 ns. The case meant to raise pd at the edge where the new select rises waited for two
falling edges after the write task, which itself returns at a falling edge. pd was therefore
first sampled one edge after the select had risen, and channel 6 closed. The testbench now waits
for one falling edge, and the case passes with the controller unchanged.

**Concatenation miscounted by Icarus.** The first run with the pair cases failed one_hot and
bus_overlap at every 1 ns sample from 69,751 ns, the first sample with sel_ret high, while the
selects were one-hot. Icarus Verilog 13 returns wrong values for `$countones` and `$onehot0` of a
concatenation such as `{sel_ret, sel}` in procedural code. In a short module with a one-bit 1
and an 8-bit 0, `$onehot0` of their concatenation gave 0 at some samples, and `$countones` of an
all-zero concatenation gave 9 and 6. The testbench now
gives each bus a named vector by continuous assignment and applies the functions to that, and
both groups pass with the controller unchanged.

No check of the pair cases failed on the controller, and the flow met every figure at its first
run with the settings above.
