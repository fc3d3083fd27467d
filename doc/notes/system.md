# GOATS whole circuit and controller

## 1 Design

The whole circuit is the analog macro `goats_analog` driven by the controller `goats_ctrl`. The
macro holds one reference, one ladder, nine level shifters (eight selects and the enable), eight
transmission gates onto one bus and the unity-gain buffer, with estimated wire loads on the bus,
the enable pair, the bias currents, the taps, the sense inputs and the shifter outputs. In the
system bench the controller runs in ngspice through the XSPICE `d_cosim` model with Icarus
Verilog, so the logic that acts during the run is the synthesisable source itself. Its outputs
reach the level shifters through kit `sg13g2_buf_1` cells on the logic supply.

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

The source synthesises with Yosys (`read_slang rtl/goats_ctrl.sv`, `synth -top goats_ctrl`) to
22 flip-flops and 84 gates with no warning. This was run once and is not part of CI.

## 3 Co-simulation

`rtl/goats_ctrl_cosim.sv` wraps the controller in one input vector (clk, rst_n, pd, tr_we,
tr_d[3:0]) and one output vector (sel[7:0], en, ready, tr_q[3:0]). `d_cosim` maps the first
node of each XSPICE vector to the left-most bit, so both vectors are declared with ascending
ranges and read in the order of the bench's node lists. `make` compiles the wrapper and the
controller with `iverilog -g2012` into `build/goats_ctrl.vvp`, which the bench names as
`$ROOT/build/goats_ctrl.vvp`. The model's output delay of 300 ps stands for the flip-flops'
clock-to-output time. The bridges into the controller use one threshold at VDDL/2 with 10 ps
delays, and the bridges out of it give 100 ps edges into the stdcell buffers.

The kit's stdcells need no entry in `signoff/goats.toml`. A deck instantiates them by name
(`xb sel0 sel0_c vddl vss sg13g2_buf_1`, ports X A VDD VSS), and signoff supplies their
subcircuits from the kit's `sg13g2_stdcell.spice` with the lv device models of the corner.

## 4 Whole-circuit sequence

Every input enters through 1 kOhm and a stdcell buffer, and the clock is a 10 MHz pulse with
1 ns edges. Each sense node is a fraction of VDD behind 1 kOhm, 0.1 VDD from its neighbours and
from the taps, so a swapped channel reads hundreds of millivolts off. The pad sees 10 pF parallel
1 kOhm and 0.3 pF of estimated pad metal. The following table gives the sequence.

| Time | Step |
|---|---|
| 0 to 1 us | VDDL ramps |
| 1 to 2 us | VDD ramps |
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

The following table gives the figures of the schematic at each corner, from
`signoff sim signoff/goats.toml system --corner tt -j 2 --out build/system` and the same with
`--corner slow,fast`, and the quiescent current from
`signoff sim signoff/goats.toml quiescent --corner tt -j 2 --out build/system`.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| settle_ns | 362 | 410 | 312 | 1000 max |
| read_error_mv | 0.089 | 0.085 | 0.78 | 12 max |
| ratio_error_10_pct | 0.021 | 0.016 | 0.012 | within 0.4 |
| ratio_error_50_pct | -0.003 | -0.008 | 0.002 | within 0.4 |
| ratio_error_90_pct | -0.029 | -0.034 | -0.028 | within 0.4 |
| iq_ma | 0.958 | | | 1.6 max, tt only |

These are figures of the schematic core. With the drawn core's extraction, `signoff run
signoff/goats.toml --release -j 5` of 2026-12-25 gives settle_ns of 438, 440 and 391 ns at tt,
slow and fast (GOATS README, section 2).

The read error is printed in millivolts and lies under 1% of its limit at tt and slow, which
signoff takes for a missing unit prefix, so the system bench lists `read_error_mv` under
`as_printed`. These runs use nominal devices. The system bench has not been run with mismatch
samples. A copy of the fast-corner deck with the inputs of channels 1 and 2 swapped read
363 mV, so the sequence shows a swapped channel. The same slip is kept as the planted fault
`tests/faults/sense_channels_swapped.patch` (channels 2 and 3 crossed in the macro netlist),
which the sign-off run catches through function_tt (660 mV at tt).

The bench also reads the test register back (tr_q through dac bridges) at the end of each of
the eight reads and prints readback_errors, the number of codes that differ from the channel
written plus the connect bit. It is 0 at all three corners in the same run.

## 6 Design failures

**Double clocking through the input bridge.** The first run of the controller in ngspice
raised en 100 ns early, set ready after 1.6 us instead of 3.2 us and left 100 ns of
break-before-make. The input bridge had two thresholds (0.4 and 0.6 VDDL) and gave an unknown
between them, and Icarus takes both 0 to x and x to 1 as rising edges, so every clock edge
clocked the controller twice. The bridge now has one threshold at VDDL/2, and the run shows en
at 2.5 us, ready at 5.7 us and each select 200 ns after its write.
