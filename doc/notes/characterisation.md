# Characterisation

The figures in this note describe path A beyond the rows of the specification: supply rejection,
bandwidth over the input range, the charge that a channel kicks into its sensed node, the pad under
a short, and the isolation of an off channel and of the two paths. Each comes from a deck of its
own in `characterisation/`, run through `characterisation/characterisation.toml`. That
configuration includes the sign-off configuration, so every deck simulates the amplifier core from
the drawn core's extraction and every other block from its schematic, at the sign-off corners tt,
slow and fast, while CI never runs it. Sources are 1 kOhm and pads carry 10 pF parallel 1 kOhm plus
0.3 pF of pad metal unless a section says otherwise.

The figures of this note come from `make characterisation` of 2026-12-26, on the steered-tail
core of the constant-gm input stage (Amplifier, section 12) after the crossing changes
(Amplifier, section 12.5). That target runs the four commands that the sections name, and the
datasheet, section 12, is filled from the same run. Where a sentence draws on the former core with
two fixed tails, it says so.

Three own rows stand in the same configuration, from limits that the architecture sets for later
work (Architecture, sections 12 and 14). All three are missed today, as sections 1 and 2 give. The
table below gives the worst figure of each from the run of section 1.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| supply_rejection | supply_rejection.rejection_100k_db | at least 60 dB | 50.6 dB | slow |
| bandwidth_levels | bandwidth_level.f3db_mhz at 10%, 30%, 50%, 70% and 90% | at least 15 MHz | 8.6 MHz | slow, 70% |
| bandwidth_levels_stretch | the same, printed | at least 25 MHz | 8.6 MHz | slow, 70% |

## 1 Supply rejection

`characterisation/supply_rejection.spice` holds the buffer path of the bandwidth bench (reference,
one closed and seven open gates, buffer, pad load) with a small signal on VDD. The enable and the
closed gate's NMOS gate follow VDD, as the level shifters' outputs do, while the sensed node at
mid-supply and the load return to VSS. The figure is -20 log10 |v(pad) / v(vdd)|. The table below
gives it from `signoff sim characterisation/characterisation.toml supply_rejection bandwidth_level
pad_short crosstalk --corner tt,slow,fast -j 2`.

| Frequency | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| 10 kHz | 71.9 | 70.6 | 72.9 |
| 100 kHz | 51.9 | 50.6 | 53.2 |
| 1 MHz | 31.9 | 30.7 | 33.2 |

The architecture asks for 60 dB at 100 kHz as a later mode (Architecture, section 14), and the row
supply_rejection misses it at every corner, by 8.1 dB at tt, 9.4 dB at slow and 6.8 dB at fast. The
rejection falls 20 dB a decade from 10 kHz to 1 MHz at every corner, as a loop gain with one
dominant pole does. It lies below the former core's figures at every frequency and corner, which
fits the lower unity-gain frequency of the steered-tail core at mid-supply (Amplifier, sections 12.2
and 12.4). At tt and mid-supply the loop gain is 45.0 dB at 100 kHz and 25.0 dB at 1 MHz (`signoff
sim plots/plots.toml loop_curve --corner tt --at vin_frac=0.1,0.5,0.9 -j 2 --out build/plots/loop`,
which `make plots` of 2026-12-26 runs), so the rejection stands 6.9 dB above it at both
frequencies, against 5.8 dB on the former core. The open-loop pad thus moves by about half of the
supply ripple, and the loop divides that by its gain. 60 dB at 100 kHz needs 6.8 to 9.4 dB more
rejection there, from more loop gain at 100 kHz or from an output stage whose open-loop pad follows
VDD less. No circuit was changed for this note.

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
| 10 | 17.1 | 14.5 | 20.7 |
| 20 | 18.1 | 15.5 | 21.6 |
| 30 | 18.8 | 16.1 | 22.3 |
| 40 | 34.0 | 16.8 | 40.5 |
| 50 | 20.5 | 17.3 | 27.4 |
| 60 | 19.5 | 14.9 | 24.6 |
| 70 | 10.5 | 8.6 | 18.3 |
| 80 | 11.5 | 10.1 | 12.5 |
| 90 | 12.5 | 10.9 | 13.6 |

The rows bandwidth_levels and bandwidth_levels_stretch hold the levels 10%, 30%, 50%, 70% and 90%
to 15 MHz and, as a stretch, 25 MHz (Architecture, section 12). The run without `--at` (the command
of section 1) judges them at those five levels and gives the same figures as the table above. Six
of the fifteen figures miss 15 MHz: 70% and 90% at tt, 10%, 70% and 90% at slow, and 90% at fast.
Fourteen miss 25 MHz, and only 50% at fast (27.4 MHz) meets it. The table below splits the path at
tt and slow into buffer and channel, in MHz, from buffer_f3db_mhz and channel_f3db_mhz of the run
of this section. The buffer's figure is pad over bus, and where the channel is slow the bus also
follows the pad through the input pairs' gate capacitance, so there the buffer reads faster than it
would from a stiff source.

| Input (% of VDD) | tt, path | tt, buffer | tt, channel | slow, path | slow, buffer | slow, channel |
|---|---|---|---|---|---|---|
| 10 | 17.1 | 16.9 | 137 | 14.5 | 14.4 | 146 |
| 30 | 18.8 | 18.6 | 127 | 16.1 | 16.0 | 135 |
| 50 | 20.5 | 20.4 | 91.6 | 17.3 | 17.2 | 89.7 |
| 70 | 10.5 | 20.0 | 13.6 | 8.6 | 15.7 | 11.5 |
| 90 | 12.5 | 18.7 | 18.4 | 10.9 | 15.1 | 17.5 |

Three effects shape the curve. Below the hand-over the PMOS pair carries the whole tail and the
buffer sets the path, while the channel stays above 100 MHz. At 10% the buffer alone gives 16.9 MHz
at tt and 14.4 MHz at slow, so there the path misses 15 MHz at slow alone. Near the hand-over both
pairs conduct and the sum of their gm peaks (Amplifier, section 12.5). 40% of VDD lies just below
the hand-over at tt and fast and further below it at slow (Amplifier, section 12.1). The curves of
this run peak there by 0.2 dB near 13 MHz at tt and by 0.7 dB near 17 MHz at fast, which lifts the
-3 dB frequency to 34.0 and 40.5 MHz, and show no peak at slow. Above about 60% of VDD only the
gate's PMOS conducts (Mux, section 1), and from 70% to 90% the channel alone falls to 11.5 to 18.4
MHz at tt and slow, as the architecture records (Architecture, section 12), while the buffer alone
stays at 15.1 to 20.0 MHz. At 90% the two lie close together, 18.7 and 18.4 MHz at tt, and the path
falls below either. The constant-gm input stage (Architecture, section 11) is now built and holds
the buffer alone within 14.4 to 20.4 MHz at the five levels at tt and slow. The misses at 70% thus
come from the channel, those at 90% from the channel and the buffer together, and the one at slow
and 10% from the buffer alone. The guarded channel (Architecture, section 12) addresses the channel
and is not built.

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
| 1 kOhm | tt | -16.2 | 23.3 | -4.40 | 11.4 | 8.0 | 4.21 | 4.9 |
| 1 kOhm | slow | -12.3 | 13.7 | -3.88 | 10.3 | 7.4 | 3.75 | 4.6 |
| 1 kOhm | fast | -19.0 | 30.9 | -4.98 | 12.6 | 9.5 | 4.72 | 5.6 |
| 100 kOhm | tt | -16.2 | 260 | -4.47 | 205 | 246 | 4.04 | 11.6 |
| 100 kOhm | slow | -12.3 | 228 | -3.94 | 205 | 226 | 3.62 | 11.6 |
| 100 kOhm | fast | -19.0 | 287 | -5.06 | 213 | 257 | 4.44 | 12.4 |

The bus column is bus A less the node at the closing edge, the drift of the bus during the
break-before-make gap. Closing lifts the node, because the gate's NMOS, four times the width of its
PMOS, couples its rising gate and its channel charge into it. The node also shares its level with
the bus, which takes the bus capacitance, 0.490 pF at tt (the datasheet, section 10.2), times the
drift back, 7.9 fC at tt. The net is the negative charge in the table, which the source draws off
the node, so the gate's kick on closing is about 12.3 fC at tt. Opening gives the channel charge
back, one part to the node and the rest to the bus, so the node dips and the source refills it.
With 1 kOhm the node recovers within 13 ns. With 100 kOhm it recovers within 13 ns of opening, and
205 to 213 ns after closing, about four time constants of 100 kOhm and the bus. A node with
capacitance of its own sees the same charge and a smaller peak.

The transient runs at a largest step of 1 ns. On the former core a run at tt and 1 kOhm with a
largest step of 0.1 ns gave the figures of the 1 ns run within 2%. That check was not repeated on
this core.

## 4 Pad shorted while enabled

`characterisation/pad_short.spice` holds the buffer path of the bandwidth bench with the input at
mid-supply, a 0 V meter between the buffer's pad terminal and the pad, and the tester's relay as an
ngspice switch of 0.1 Ohm at the pad. The pad is shorted to VSS from 1 to 3 us and to VDD from 6 to
8 us. The short current is the meter's average over the last 200 ns of each short, out of the pad
to VSS and into it from VDD. Recovery runs from each release until the pad stays within 0.1% of its
level at the end of the following 3 us. The table below gives the figures of the run of section 1.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current out of the pad, shorted to VSS (mA) | 136.1 | 111.3 | 161.0 |
| Current into the pad, shorted to VDD (mA) | 68.5 | 60.9 | 70.3 |
| Recovery to 0.1% after the short to VSS (ns) | 333 | 410 | 268 |
| Recovery to 0.1% after the short to VDD (ns) | 224 | 283 | 174 |

The relay closes within picoseconds, so the meter first carries a brief spike that only discharges
the capacitance at the pad terminal and is not a figure of the buffer. The average over the last
200 ns of each short leaves it out. Shorted to VSS the output PMOS, 1700 um since the crossing
changes (Amplifier, section 12.5), is fully on (gp near VSS) and the current is set by the device
and the 20 Ohm series resistor. Shorted to VDD both gates rise to VDD and the output NMOS sinks the
current. The architecture names a pad current limit near 10 mA as a later mode (Architecture,
section 14), which is not built, so the macro drives 6 to 16 times that into a short. Note that the
series resistor carries the whole current for as long as the short lasts.

## 5 Off isolation and crosstalk

`characterisation/off_isolation.spice` holds mux A as eight goats_ls and goats_tg channels and TG 8
on one bus, with the wire estimates of the macro netlist, and the buffer with its pad load. Channel
1 reads a node at mid-supply while a 1 MHz signal sits on sense0 behind 1 kOhm. The figure is -20
log10 |v(pad) / v(src0)|.

The kit's hv MOS models give an off gate almost no capacitance from source to drain. The signal
then reaches the bus only through the gates' drivers, and with c_cross at 0 the isolation reads
about 190 dB, which no layout gives. The deck therefore places `c_cross` between sense0 and the bus
for the fringe between the gate's source and drain metal and where the sense route meets the bus,
0.5 fF by estimate. The bus is held by the read channel, 2.3 kOhm at mid-supply with its 1 kOhm
source (Mux, section 1), so the isolation falls 6 dB each time c_cross doubles. The table below
gives both from `signoff sim characterisation/characterisation.toml off_isolation --corner
tt,slow,fast --at c_cross=0,0.5f -j 2`.

| c_cross | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| 0, devices alone | 190.7 | 191.5 | 188.9 |
| 0.5 fF, estimate | 102.9 | 102.9 | 102.3 |

`characterisation/crosstalk.spice` holds the whole analog macro with static selects from kit
stdcell buffers and the receiver's mirror of the pair bench (5, 20, 50 and 100 uA). Each case
checks the select levels at its operating point and counts a wrong one in select_errors, which read
0 at every corner. The table below gives its figures at 1 MHz from the run of section 1.

| Case | Figure | tt | slow | fast |
|---|---|---|---|---|
| Pad A reads sense0, which carries the signal, pad B reads tap50 | pad B below the signal, read_a_to_b_db (dB) | 166.8 | 167.2 | 166.5 |
| Pair, pad B on t0, pad A on ret, signal on the off sense0 | pad B below the signal, pair_sense_to_b_db (dB) | 205.0 | 206.9 | 202.0 |
| Pair, 1 MHz ripple on the t0 current | pad A against pad B, pair_tk_at_a_db (dB) | -28.2 | -29.8 | -26.0 |
| Pair, 1 MHz ripple on the t0 current | ret against pad B, pair_ret_at_a_db (dB) | -28.2 | -29.8 | -26.0 |
| Pair, 1 MHz ripple on the t0 current | pad A less ret against pad B, pair_tk_error_a_db (dB) | -52.1 | -52.7 | -51.0 |

Pad B barely moves in either case, because the netlist couples the two paths only through the
shared reference and enable, with ideal supplies and no capacitance between the buses or their
routes. These figures therefore bound only what the schematic holds, and a supply or substrate
impedance would set the real crosstalk. In pair mode a ripple on the t0 current moves ret through
the lift's small-signal resistance, about 400 Ohm at tt against the 10 kOhm sense resistor (the
datasheet, section 10.2), so pad A follows ret at the level in the table, and that movement cancels
in pad B less pad A. What pad A adds beyond ret is its own tracking error at 1 MHz, 23.9 dB below
ret's movement at tt and 22.9 to 25.0 dB over the three corners, as much as a single pole near 16
MHz leaves at tt.
