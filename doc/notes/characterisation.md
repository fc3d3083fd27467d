# Characterisation

The figures in this note describe path A beyond the rows of the specification: supply rejection,
bandwidth over the input range, the charge that a channel kicks into its sensed node, the pad under
a short, and the isolation of an off channel and of the two paths. Each comes from a deck of its
own in `characterisation/`, run through `characterisation/characterisation.toml`. That
configuration includes the sign-off configuration, so every deck simulates the amplifier core from
the drawn core's extraction and every other block from its schematic, at the sign-off corners tt,
slow and fast, while CI never runs it. Sources are 1 kOhm and pads carry 10 pF parallel 1 kOhm plus
0.3 pF of pad metal unless a section says otherwise.

The figures and causes of this note were taken on the former core with two fixed tails, before
the steered tail of the constant-gm input stage (Amplifier, section 12), and were not taken again
on that core. The datasheet, section 12, gives the figures of the built core from `make
characterisation` of 2026-12-26.

Three own rows stand in the same configuration, from limits that the architecture sets for later
work (Architecture, sections 12 and 14). All three are missed today, as sections 1 and 2 give.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| supply_rejection | supply_rejection.rejection_100k_db | at least 60 dB | 53.8 dB | slow |
| bandwidth_levels | bandwidth_level.f3db_mhz at 10%, 30%, 50%, 70% and 90% | at least 15 MHz | 10.0 MHz | slow, 90% |
| bandwidth_levels_stretch | the same, printed | at least 25 MHz | 10.0 MHz | slow, 90% |

## 1 Supply rejection

`characterisation/supply_rejection.spice` holds the buffer path of the bandwidth bench (reference,
one closed and seven open gates, buffer, pad load) with a small signal on VDD. The enable and the
closed gate's NMOS gate follow VDD, as the level shifters' outputs do, while the sensed node at
mid-supply and the load return to VSS. The figure is -20 log10 |v(pad) / v(vdd)|. The table below
gives it from `signoff sim characterisation/characterisation.toml supply_rejection bandwidth_level
pad_short crosstalk --corner tt,slow,fast -j 2`.

| Frequency | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| 10 kHz | 75.0 | 73.8 | 76.1 |
| 100 kHz | 55.0 | 53.8 | 56.1 |
| 1 MHz | 35.0 | 33.9 | 36.1 |

The architecture asks for 60 dB at 100 kHz as a later mode (Architecture, section 14), and the row
supply_rejection misses it by about 5 dB at every corner. The rejection falls 20 dB a decade from
below 10 kHz, and it tracks the loop gain. At tt and mid-supply the loop gain is 49.2 dB at 100 kHz
and 29.2 dB at 1 MHz (`signoff sim plots/plots.toml loop_curve --corner tt -j 1`), so the rejection
stands 5.8 dB above it at both frequencies. The open-loop pad thus moves by about half of the
supply ripple, and the loop divides that by its gain. 60 dB at 100 kHz needs either about 5 dB more
loop gain there, which is a unity-gain frequency near 55 MHz in place of 30 MHz, or an output stage
whose open-loop pad follows VDD 5 dB less. No circuit was changed for this note.

## 2 Bandwidth against input level

`characterisation/bandwidth_level.spice` is the bandwidth bench with the source level as the
parameter `level`, a fraction of VDD. Besides the closed-loop -3 dB frequency from source to pad
(f3db_mhz) it prints the -3 dB frequency of the buffer alone, pad over bus (buffer_f3db_mhz), and
of the channel alone, bus over source (channel_f3db_mhz), and it writes the curve
`bandwidth_curve.txt` for the plot. The table below gives f3db_mhz in MHz from `signoff sim
characterisation/characterisation.toml bandwidth_level --corner tt,slow,fast --at
level=0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9 -j 2`, as `plots/bandwidth_levels.py` read it back from
the curves.

| Input (% of VDD) | tt | slow | fast |
|---|---|---|---|
| 10 | 13.7 | 11.5 | 20.8 |
| 20 | 44.6 | 13.4 | 59.7 |
| 30 | 54.4 | 61.6 | 58.2 |
| 40 | 44.8 | 34.4 | 54.6 |
| 50 | 40.1 | 31.8 | 49.4 |
| 60 | 33.5 | 24.7 | 41.4 |
| 70 | 12.7 | 10.2 | 24.6 |
| 80 | 13.1 | 9.8 | 14.8 |
| 90 | 11.5 | 10.0 | 13.2 |

The rows bandwidth_levels and bandwidth_levels_stretch hold the levels 10%, 30%, 50%, 70% and 90%
to 15 MHz and, as a stretch, 25 MHz (Architecture, section 12). The run without `--at` (the command
of section 1) judges them at those five levels. Seven of the fifteen figures miss 15 MHz: 10%, 70%
and 90% at tt and slow, and 90% at fast. The table below splits the path at tt and slow into buffer
and channel, in MHz, from the run of this section. The buffer's figure is pad over bus, and where
the channel is slow the bus also follows the pad through the input pairs' gate capacitance, so
there the buffer reads faster than it would from a stiff source.

| Input (% of VDD) | tt, path | tt, buffer | tt, channel | slow, path | slow, buffer | slow, channel |
|---|---|---|---|---|---|---|
| 10 | 13.7 | 13.6 | 140 | 11.5 | 11.4 | 148 |
| 30 | 54.4 | 62.0 | 108 | 61.6 | 68.3 | 114 |
| 50 | 40.1 | 42.2 | 89.3 | 31.8 | 31.6 | 88.3 |
| 70 | 12.7 | 39.4 | 14.4 | 10.2 | 35.8 | 11.5 |
| 90 | 11.5 | 14.5 | 17.8 | 10.0 | 12.3 | 17.1 |

Two causes meet. At 10% of VDD only the PMOS input pair conducts, and the buffer alone falls to the
loop's bandwidth with one pair, while the channel stays above 100 MHz. From about 60% of VDD up
only the gate's PMOS conducts, and the channel alone falls to 11 to 18 MHz, as the architecture
records (Architecture, section 12). At 90% both are low. The constant-gm input stage (Architecture,
section 11) and the guarded channel address these, and neither is built.

The plot below shows f3db_mhz against the input level at the three corners, drawn by
`plots/bandwidth_levels.py` from the curves of the run above, with 15 MHz and 25 MHz marked.

![Path A bandwidth against input level](../goats_bandwidth_levels.png)

## 3 Charge kicked into a sensed node

`characterisation/injection.spice` holds the whole analog macro. Each select comes from a kit
sg13g2_buf_1 on VDDL with 100 ps input edges, so the charge passes through the level shifter, the
transmission gate, bus A and the buffer's input as in the whole circuit. sense0 sits at mid-supply
behind the source resistance `rsource`, and carries no capacitance beyond the macro's own 10 fF
route estimate, which is the worst case for its voltage. Channel 1 first reads a second node at the
same level, falls, and channel 0 closes two 100 ns cycles later, so bus A starts at the node's
level less what the break-before-make gap lets it drift. Channel 0 then stays closed for 1 us and
opens.

For each edge the deck prints three figures. The peak is the largest departure of sense0 from its
level just before the edge. The charge is the integral of the current from the source resistor into
the node over 800 ns from the edge, less the steady current just before the edge over the same
time, so a positive figure is charge that the source supplies to the node. The recovery is the time
from the select's crossing of VDDL / 2 at the macro pin until sense0 stays within 0.1 mV of its
level at the end of that state. The table below gives the figures of `signoff sim
characterisation/characterisation.toml injection --corner tt,slow,fast --at rsource=1k,100k -j 2`.

| Source | Corner | Bus before closing (mV) | Closing, peak (mV) | Closing, charge (fC) | Closing, recovery (ns) | Opening, peak (mV) | Opening, charge (fC) | Opening, recovery (ns) |
|---|---|---|---|---|---|---|---|---|
| 1 kOhm | tt | -16.9 | 23.1 | -4.35 | 11.3 | 7.9 | 4.18 | 4.9 |
| 1 kOhm | slow | -13.4 | 13.4 | -3.86 | 11.2 | 7.4 | 3.73 | 4.6 |
| 1 kOhm | fast | -20.5 | 30.7 | -4.89 | 11.8 | 9.5 | 4.65 | 5.6 |
| 100 kOhm | tt | -16.9 | 259 | -4.43 | 200 | 246 | 4.03 | 11.6 |
| 100 kOhm | slow | -13.4 | 228 | -3.93 | 194 | 226 | 3.61 | 11.6 |
| 100 kOhm | fast | -20.5 | 287 | -4.99 | 204 | 256 | 4.43 | 12.4 |

The bus column is bus A less the node at the closing edge, the drift of the bus during the
break-before-make gap. Closing lifts the node, because the gate's NMOS, four times the width of its
PMOS, couples its rising gate and its channel charge into it. The node also shares its level with
the bus, which takes 0.49 pF times the drift back (8.3 fC at tt). The net is the negative charge in
the table, which the source draws off the node, so the gate's kick on closing is about 12.7 fC at
tt. Opening gives the channel charge back, one part to the node and the rest to the bus, so the
node dips and the source refills it. With 1 kOhm the node recovers within 12 ns. With 100 kOhm it
recovers within 13 ns of opening, and within about 200 ns of closing, about four time constants of
100 kOhm and the bus. A node with capacitance of its own sees the same charge and a smaller peak.

The transient runs at a largest step of 1 ns. At tt and 1 kOhm a run at 0.1 ns gave the same
figures within 2% (peak on closing 22.6 mV, charge on opening 4.21 fC, recoveries 11.1 and 4.9 ns).

## 4 Pad shorted while enabled

`characterisation/pad_short.spice` holds the buffer path of the bandwidth bench with the input at
mid-supply, a 0 V meter between the buffer's pad terminal and the pad, and the tester's relay as an
ngspice switch of 0.1 Ohm at the pad. The pad is shorted to VSS from 1 to 3 us and to VDD from 6 to
8 us. The short current is the meter's average over the last 200 ns of each short, out of the pad
to VSS and into it from VDD. Recovery runs from each release until the pad stays within 0.1% of its
level at the end of the following 3 us. The table below gives the figures of the run of section 1.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current out of the pad, shorted to VSS (mA) | 109.4 | 87.8 | 128.7 |
| Current into the pad, shorted to VDD (mA) | 69.5 | 61.7 | 72.1 |
| Recovery to 0.1% after the short to VSS (ns) | 248 | 302 | 190 |
| Recovery to 0.1% after the short to VDD (ns) | 118 | 159 | 81 |

The relay closes in a few picoseconds, so the meter first carries several hundred milliamperes for
about 10 ps, which only discharges the capacitance at the pad terminal and is not a figure of the
buffer. Shorted to VSS the output PMOS is fully on (gp near VSS) and the current is set by the
device and the 20 Ohm series resistor. Shorted to VDD both gates rise to VDD and the output NMOS
sinks the current. The architecture names a pad current limit near 10 mA as a later mode
(Architecture, section 14), which is not built, so the macro drives 6 to 13 times that into a
short. Note that the series resistor carries the whole current for as long as the short lasts.

## 5 Off isolation and crosstalk

`characterisation/off_isolation.spice` holds mux A as eight goats_ls and goats_tg channels and TG 8
on one bus, with the wire estimates of the macro netlist, and the buffer with its pad load. Channel
1 reads a node at mid-supply while a 1 MHz signal sits on sense0 behind 1 kOhm. The figure is -20
log10 |v(pad) / v(src0)|.

The kit's hv MOS models give an off gate almost no capacitance from source to drain. A single gate
off, driven at 1 MHz into 1 kOhm, passes the equivalent of 3e-21 F. The signal then reaches the bus
only through the gates' drivers, and the isolation reads about 190 dB, which no layout gives. The
deck therefore places `c_cross` between sense0 and the bus for the fringe between the gate's source
and drain metal and where the sense route meets the bus, 0.5 fF by estimate. The bus is held by the
read channel, 2.3 kOhm at mid-supply, so the isolation falls 6 dB each time c_cross doubles. The
table below gives both from `signoff sim characterisation/characterisation.toml off_isolation
--corner tt,slow,fast --at c_cross=0,0.5f -j 2`.

| c_cross | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| 0, devices alone | 190.7 | 191.4 | 188.9 |
| 0.5 fF, estimate | 102.9 | 102.9 | 102.3 |

`characterisation/crosstalk.spice` holds the whole analog macro with static selects from kit
stdcell buffers and the receiver's mirror of the pair bench (5, 20, 50 and 100 uA). Each case
checks the select levels at its operating point and counts a wrong one in select_errors, which read
0 at every corner. The table below gives its figures at 1 MHz from the run of section 1.

| Case | Figure | tt | slow | fast |
|---|---|---|---|---|
| Pad A reads sense0, which carries the signal, pad B reads tap50 | pad B below the signal, read_a_to_b_db (dB) | 161.6 | 160.6 | 161.3 |
| Pair, pad B on t0, pad A on ret, signal on the off sense0 | pad B below the signal, pair_sense_to_b_db (dB) | 205.0 | 206.9 | 202.0 |
| Pair, 1 MHz ripple on the t0 current | pad A against pad B, pair_tk_at_a_db (dB) | -28.2 | -29.8 | -26.0 |
| Pair, 1 MHz ripple on the t0 current | ret against pad B, pair_ret_at_a_db (dB) | -28.2 | -29.8 | -26.0 |
| Pair, 1 MHz ripple on the t0 current | pad A less ret against pad B, pair_tk_error_a_db (dB) | -56.9 | -57.7 | -55.0 |

Pad B barely moves in either case, because the netlist couples the two paths only through the
shared reference and enable, with ideal supplies and no capacitance between the buses or their
routes. These figures therefore bound only what the schematic holds, and a supply or substrate
impedance would set the real crosstalk. In pair mode a ripple on the t0 current moves ret through
the lift's small-signal resistance, about 400 Ohm at tt against the 10 kOhm sense resistor, so pad
A follows ret at the level in the table, and that movement cancels in pad B less pad A. What pad A
adds beyond ret is its own tracking error at 1 MHz, about 28 dB below ret's movement, as much as a
single pole near 27 MHz leaves.
