# GOATS whole circuit and controller

## 1 Design

The whole circuit is the analog macro `goats_analog` driven by the controller `goats_ctrl`. The
macro holds two paths. Path A is eight transmission gates onto bus A and buffer A, which drives
pad A, and path B is eight gates onto bus B and buffer B, which drives pad B. Mux A takes the
five sense nodes and the three ladder taps. Mux B takes t0 to t3, the receiver's current inputs,
their return ret and the same three taps. A ninth gate on bus A, TG 8, puts ret on bus A in pair
mode. The macro also holds one reference with an output pair for each buffer, one ladder, the
receiver current sense goats_isense and eighteen level shifters (seventeen selects and the
enable), with estimated wire loads on both buses, ret, the enable pair, the bias currents, the
taps, the sense and current inputs, both pads and the shifter outputs. One enable biases both
paths. In the system bench the controller runs in ngspice through the XSPICE `d_cosim` model
with Icarus Verilog, so the logic that acts during the run is the synthesisable source itself.
Its outputs reach the level shifters through kit `sg13g2_buf_1` cells on the logic supply.

## 2 Controller

The controller holds the 4-bit test register (channel in tr[2:0], connect in tr[3]) and the
one-hot selects. The following table gives the clock edge at which each event takes effect.

| Event | Effect |
|---|---|
| reset (rst_n low) | register, selects, en and ready cleared at once |
| write (tr_we high at an edge) that changes the one-hot value | every select low at that edge, new select high two edges later |
| write that leaves the one-hot value | no select moves |
| pd high at an edge | ready and every select low at that edge, en low at the next |
| pd low at an edge | en high at the next edge |
| en high for 32 edges | ready high |
| ready high | selects follow the register from the next edge |

A write during break-before-make restarts the two-edge gap. A write during wake loads the
register, and its select rises one edge after ready. Leaving reset with pd low raises en at the
second edge, so no route closes a channel before the buffer has been enabled for 3.2 us.

A write with tr_a high loads the second register, which drives selb[7:0] by the same rules, and
tr_a low loads the first as above. While the second register connects a current (channel 0 to
3), sel_ret takes the place of the first register's select on bus A. The system bench holds tr_a
low throughout, so path B stays open and sel_ret low, and the pair bench exercises pair mode.

The source synthesises with Yosys (`read_slang rtl/goats_ctrl.sv`, `synth -top goats_ctrl`) to
37 flip-flops and 225 gates, and slang reports no warning. This was run once and is not part of
CI.

## 3 Co-simulation

`rtl/goats_ctrl_cosim.sv` wraps the controller in one input vector (clk, rst_n, pd, tr_we, tr_a,
tr_d[3:0]) and one output vector (sel[7:0], selb[7:0], sel_ret, en, ready, tr_q[3:0],
trb_q[3:0]). `d_cosim` maps the first node of each XSPICE vector to the left-most bit, so both
vectors are declared with ascending ranges and read in the order of the bench's node lists.
`make` compiles the wrapper and the controller with `iverilog -g2012` into
`build/goats_ctrl.vvp`, which the bench names as `$ROOT/build/goats_ctrl.vvp`. The model's
output delay of 300 ps stands for the flip-flops' clock-to-output time. The bridges into the
controller use one threshold at VDDL/2 with 10 ps delays and take the bench's sources through
1 kOhm, and the bridges out of it give 100 ps edges into the stdcell buffers.

The kit's stdcells need no entry in `signoff/goats.toml`. A deck instantiates them by name
(`xb sel0 sel0_c vddl vss sg13g2_buf_1`, ports X A VDD VSS), and signoff supplies their
subcircuits from the kit's `sg13g2_stdcell.spice` with the lv device models of the corner.

## 4 Whole-circuit sequence

Every controller input reaches its bridge through 1 kOhm from a source with 1 ns edges, and the
clock is a 10 MHz pulse. No stdcell buffer stands at the controller's inputs, since the controller
is a digital model and a buffer there loads nothing of the macro (section 7). Each sense node is a
fraction of VDD behind 1 kOhm, 0.1 VDD from its neighbours and from the taps, so a swapped channel
reads hundreds of millivolts off. The receiver's currents of 5, 20, 50 and 100 uA enter t0 to t3
from hv PMOS mirrors on VDD, as the receiver's own mirrors would. Each pad sees 10 pF parallel
1 kOhm and 0.3 pF of estimated pad metal. Path B is biased with path A and stays open, so the run
also shows that the second buffer, its bias pair, the current inputs and the shifters of mux B and
TG 8 leave path A's reads as they were. The following table gives the sequence.

| Time | Step |
|---|---|
| 0 to 1 us | VDDL ramps |
| 1 to 2 us | VDD ramps |
| 2 to 2.5 us | receiver currents rise on t0 to t3 |
| 2.25 us | rst_n released, pd still high |
| 2.35 us | pd low, en rises at 2.5 us |
| 2.6 us | write of channel 0 during wake |
| 5.7 us | ready, channel 0 closes at 5.8 us |
| 7.0 us onwards | writes every 1.2 us of channels 1, 2, 3, 4, 6 (50%), 5 (10%) and 7 (90%) |
| 15.4 us | end |

Each read is taken 10 ns before the next write. read_error_mv is the largest abs(pad - node)
over the eight reads, where the node is the sense pin of the macro or the ladder tap inside it.
The tap ratio errors are 100 x (pad / VDD - fraction) at the end of each tap's read. settle_ns
runs from the controller's clock edge of the channel 7 write (VDDL/2 crossing) to the last time
the pad leaves a band of 0.1% of the step around its value at the end of the read, so it
includes break-before-make, the flip-flop, buffer, shifter and gate delays.

## 5 Results

The following table gives the figures of the macro with both paths, from
`signoff sim signoff/goats.toml system --corner tt,slow,fast -j 3` and `signoff sim
signoff/goats.toml quiescent --corner tt` of 2026-12-27. The amplifier cores are simulated from
the drawn core's extraction and every other block from its schematic.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| settle_ns | 423 | 451 | 369 | 1000 max |
| read_error_mv | 0.029 | 0.029 | 0.033 | 12 max |
| ratio_error_10_pct | 0.024 | 0.018 | 0.033 | within 0.4 |
| ratio_error_50_pct | -0.003 | -0.008 | 0.001 | within 0.4 |
| ratio_error_90_pct | -0.031 | -0.034 | -0.031 | within 0.4 |
| readback_errors | 0 | 0 | 0 | 0 |
| iq_ma | 1.470 | | | 1.6 max, tt only |

Before the power cut, with the one-path output stage, path A's figures matched those of the
one-path macro to within 1 ns and 0.01 mV (settle_ns 438.6, 439.9 and 390.9, read_error_mv
0.080, 0.076 and 0.108 at tt, slow and fast, `signoff sim signoff/goats.toml system --corner
tt,slow,fast`), so path B, the receiver's currents and TG 8 leave path A's reads as they were.
The quiescent row is taken with both buffers biased, path A on sense0 and path B on the 50% tap,
and the receiver's currents drawn from a supply of their own, so the figure is the macro's own
current. With the one-path output stage the row was missed at 1.858 mA, the cut of each buffer
brought it to 1.405 mA, and the steered-tail core draws the 1.470 mA of the table (Amplifier,
section 12.1).

The read error is printed in millivolts and lies under 1% of its limit at tt and slow, which
signoff takes for a missing unit prefix, so the system bench lists `read_error_mv` under
`as_printed`. These runs use nominal devices. The system bench has not been run with mismatch
samples. A copy of the fast-corner deck with the inputs of channels 1 and 2 swapped read
363 mV, so the sequence shows a swapped channel. The same slip is kept as the planted fault
`tests/faults/sense_channels_swapped.patch` (channels 2 and 3 crossed in mux A of the macro
netlist). The sign-off run caught it through function_tt (660 mV at tt, one-path macro), and now
aims it at the static read row read_static, whose bench runs without the controller and its
clock (Second pad, section 3).

The bench also reads the test register back (tr_q through dac bridges) at the end of each of
the eight reads and prints readback_errors, the number of codes that differ from the channel
written plus the connect bit. It is 0 at all three corners in the same runs.

## 6 Power states with both paths

The power-up bench raises VDD over 1 us with VDDL held at 0 V, so every select and en sit at
VSS. The receiver may run whenever VDD is up, so its mirrors feed t0 to t3 from the start, from
a supply of their own so that the VDD figure is the macro's alone. That spreads t0 to t3 and ret
over about 1 V across every off gate of mux B and TG 8, while the sense nodes of mux A sit
alternately at the rails. Besides sense_na and idd_ua the bench prints gate_drive_v, the largest
turn-on drive of any of the seventeen gates from 6 to 8 us, taken as the NMOS gate above VSS or
the PMOS gate below VDD. The following table gives the figures from
`signoff run signoff/goats.toml -j 5` of 2026-12-25.

| Corner | sense_na (nA) | idd_ua (uA) | gate_drive_v (V) |
|---|---|---|---|
| tt | 0.0002 | 0.0062 | 5e-9 |
| slow | 0.000004 | 0.0032 | 2e-10 |
| fast | 0.115 | 0.229 | 7e-7 |

Every new shifter holds its gate off. The supply current is about twice that of the one-path
macro at tt (0.003 uA) and 1.25 times at fast (0.183 uA), as the second buffer and its shifters
add their leakage.

The power-down bench holds both pads of each of its two macros through 1 kOhm at the same level,
0, VDD/2 or VDD. One macro is never enabled, and the other reads sense0 on path A and the 50%
tap on path B, then powers down with the selects a cycle before en. The receiver's mirrors feed
both macros from their own supply. The following table gives the worst VDD current of the two
macros, with pad_frac taken from the rows, in `signoff sim signoff/goats.toml powerdown --corner
tt,slow,fast -j 4` of 2026-12-27.

| Corner | pad at 0 (uA) | pad at VDD/2 (uA) | pad at VDD (uA) | Limit (uA) |
|---|---|---|---|---|
| tt | 0.0143 | 0.0142 | 0.0148 | 1 |
| slow | 0.0071 | 0.0070 | 0.0063 | 1 |
| fast | 0.399 | 0.295 | 0.068 | 5 |

## 7 Design failures

**Double clocking through the input bridge.** The first run of the controller in ngspice
raised en 100 ns early, set ready after 1.6 us instead of 3.2 us and left 100 ns of
break-before-make. The input bridge had two thresholds (0.4 and 0.6 VDDL) and gave an unknown
between them, and Icarus takes both 0 to x and x to 1 as rising edges, so every clock edge
clocked the controller twice. The bridge now has one threshold at VDDL/2, and the run shows en
at 2.5 us, ready at 5.7 us and each select 200 ns after its write.

**Whole-circuit benches over their time limit.** CI of d80fb69 on a 2.0 GHz, 8-core host ran
57 minutes and failed, as the pair bench passed signoff's 30-minute limit at all three corners and
the system bench at slow, against the plan's 360 s a corner (Architecture, section 9). A stdcell
buffer stood at each controller input, and each clock edge through it took about 100 time points
at 10 MHz, against 14 with the edge fed straight into the bridge. The transient's step was also
bound to 2 ns. The buffers at the controller's inputs are gone, the whole-circuit decks bound
their step at 20 ns between clock edges, and the long decks use KLU. The following table gives
the scratch runs of the system deck on the same host, each a copy of signoff's tt deck in plain
ngspice beside three to five others, with its simulated span.

| Run | Span (us) | Change | Time points | Time (s) |
|---|---|---|---|---|
| A | 8 | none, step at most 2 ns | 15,222 | 597 |
| C | 8 | KLU | 15,185 | 475 |
| J | 15.4 | KLU, step at most 20 ns | 25,453 | 860 |
| K | 15.4 | KLU, step at most 20 ns, no input buffers | 10,474 | 337 |

The same bench as signoff ran it took 1,064 s at tt before the change (`signoff sim
signoff/goats.toml system --corner tt`, beside four scratch runs). The following table gives the
time of each changed bench after it, with five to seven runs sharing the host, from the runs of
sections 5 and 6 and `signoff sim signoff/goats.toml pair --corner tt` and `--corner slow,fast
-j 2`, `isense_pair --corner tt,slow,fast -j 3` and `quiescent --corner tt` of 2026-12-27.

| Bench | tt (s) | slow (s) | fast (s) | Budget (s) |
|---|---|---|---|---|
| system | 276 | 299 | 281 | 360 |
| pair | 320 | 343 | 310 | 360 |
| isense_pair | 170 | 187 | 170 | 60 |
| powerdown, worst of three pad levels | 110 | 119 | 95 | 60 |
| quiescent | 40 | | | 60 |

At tt, where both decks ran, settle_ns moved from 421.8 to 422.8 ns, the power-down current with
the pad at VDD/2 from 0.014222 to 0.014204 uA, and the read errors, ratio errors, static pair
reads and quiescent current kept their printed digits.

`.ci/run` on a clean clone of 154c530 with an empty HOME then passed on the same host in 1,991 s,
with every configuration SIGNOFF PASS. The goats rows took 1,463 s and its six faults 433 s. The
following table gives each changed bench there, with eight runs and the short tests sharing the
host, against the plan's budget.

| Bench | tt (s) | slow (s) | fast (s) | Budget (s) |
|---|---|---|---|---|
| system | 365 | 377 | 356 | 360 |
| pair | 438 | 436 | 406 | 360 |
| isense_pair | 192 | 194 | 154 | 60 |
| powerdown, worst of three pad levels | 115 | 116 | 115 | 60 |
| quiescent | 49 | | | 60 |

Under CI's load the pair bench and the system bench at tt and slow stay over the plan's 360 s a
corner, by up to 22%, and the whole run over its 20 minutes. The static pair bench and the
power-down bench stay over 60 s a case, as their time goes to the level shifters' switching,
about 100 time points an event, and to two whole macros in the power-down bench. The model bench's
transistor decks (tap step, pair entry, large step and bus, 97 to 208 s each at slow) also exceed
60 s a case.
