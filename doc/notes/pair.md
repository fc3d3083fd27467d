# Second pad

The second pad reads the receiver's bias currents as voltages across on-chip rppd sense
resistors. Each current enters t0 to t3 from the receiver's own PMOS mirror on VDD and crosses a
10 kOhm resistor of the ladder's unit to the shared return ret, which a diode-connected hv NMOS
lifts off VSS. Pad B reads the top of one resistor through mux B while pad A reads ret through
TG 8, so the tester takes pad B less pad A as I x Rs, and the on-chip ground drop, the level of
ret and the tester's own ground offset cancel. Figures in this note come from the whole circuit
with the amplifier cores simulated from the drawn core's extraction and every other block from
its schematic, unless a table says otherwise.

## 1 Blocks

Path B repeats path A's cells. The following table lists what the second pad adds to the macro
netlist `netlist/goats_analog.spice`.

| Block | Instances | Contents |
|---|---|---|
| goats_isense | xisense | four rppd 2/77 um sense resistors from t0 to t3 to ret, hv NMOS lift 300/1 um from ret to VSS |
| mux B | xtgb0 to xtgb7, xlsb0 to xlsb7 | eight goats_tg on bus B, each with its own goats_ls, on t0 to t3, ret, tap10, tap50 and tap90 |
| TG 8 | xtg_ret, xls_ret | a ninth goats_tg and goats_ls, ret onto bus A |
| buffer B | xbuffer_b | a second goats_buffer on the same drawn core, with its own goats_out, series resistor and clamps |
| goats_bias | xbias | a second output pair, ibn_b and ibp_b, for buffer B |

One enable biases both paths. The lift holds ret between 0.43 and 0.85 V over 20 to 400 uA in
all at the three corners (Mux, level shifter and ladder, section 4), so both ends of a resistor
lie inside the buffers' readable range. With no receiver current ret falls to VSS at high
impedance, so the pair is read only while the receiver's currents are on.

## 2 Controller

A write with tr_a high loads register B and a write with tr_a low loads register A, each as
channel in [2:0] and connect bit in [3]. While register B connects a current (channel 0 to 3),
bus A takes ret through TG 8 in place of register A's channel, and when register B releases it,
bus A returns to register A's channel, written meanwhile or not. Bus A's nine selects and bus B's
eight each have their own break-before-make count. At a write, every select that falls does so
at the write's edge, every select that rises does so two cycles later, and a select that both
values hold stays closed, so a write of register B from one current to the next leaves sel_ret
up. ready, pd and reset act on all seventeen selects as on path A's. The following table gives
the buses for each state of register B.

| Register B | Bus A | Bus B |
|---|---|---|
| connect bit low | register A's channel | open |
| channel 0 to 3 | ret through TG 8 | t0 to t3 |
| channel 4 | register A's channel | ret |
| channel 5 to 7 | register A's channel | tap10, tap50, tap90 |

The flow figures of the larger controller are in the controller note (Controller verification
and implementation, section 6).

## 3 Pair bench

`benches/pair.spice` is the whole circuit with the controller in d_cosim, as in the system
bench. The receiver's mirror feeds 5, 20, 50 and 100 uA into t0 to t3, unequal so that a crossed
channel shows, and its reference rises after VDD. Register A takes sense0 at 90% of VDD during
wake. Register B then takes t0 to t3 in turn, releases, and takes channels 4 to 7, each for
1.2 us. Each pair read is judged at its end as |(pad_b - pad_a) - (V(t_k) - V(ret))|, and each
read of pad B alone as |pad_b - V(node)|, and pair_error_mv is the worst of the eight.
settle_ns runs from the clock edge of the write that enters the pair (t0) until both pads stay
within 0.1% of their own final values, so pad A, stepping from 2.97 V to ret at about 0.7 V, is
held to a band of 0.7 mV rather than 0.1% of its step. The bench also prints return_error_mv,
pad A against sense0 after the release, and readback_errors for register B's nine writes.

The following table gives the figures from `signoff sim signoff/goats.toml pair --corner tt` and
`--corner slow,fast -j 2` of 2026-12-27, on the steered-tail core after the crossing changes
(Amplifier, section 12.5).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| pair_error_mv | 0.025 | 0.026 | 0.033 | 12 (pair_function_tt, pair_function) |
| settle_ns | 454 | 469 | 406 | 1000 (pair_settling) |
| readback_errors | 0 | 0 | 0 | 0 (own row pair_register_readback) |

One run takes about 5.5 minutes on one core of a 2.0 GHz host (GOATS whole circuit and controller,
section 7). The reads are DC errors of two buffers with nominal devices, so the pair error is the
difference of their systematic offsets and of their gain errors at ret and t_k. The planted fault
`tests/faults/pair_channel_wrong_node.patch` wires mux B's channel 4 to t0 in place of ret, and pad
B's own read of channel 4 shows it (50.1 mV at tt in the pair bench).

Each planted fault reruns its row at every corner, so the faults aim at a shorter bench.
`benches/isense_pair.spice` reads both paths on fixed selects through their level shifters, with no
controller and no clock, in about 3 minutes on the same host. After enable, twelve slots of 1 us
(the first 2.7 us) hold the pair reads of t0 to t3 with pad A on ret, then pad A alone on sense0 to
the 90% tap and pad B alone on ret, the three taps and t0 to t3, each select dropped 50 ns before
the next rises. It prints pair_error_mv, the worst pair read, and read_error_mv, the worst single
read of either pad, held by the own rows pair_static and read_static at 12 mV at every corner. Both
channel faults, sense channels 2 and 3 crossed in mux A and mux B's channel 4 on t0, aim at
read_static. The following table gives the figures from `signoff sim signoff/goats.toml isense_pair
--corner tt,slow,fast -j 3` of 2026-12-27, in mV.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| pair_error_mv | 0.014 | 0.014 | 0.019 | 12 (pair_static) |
| read_error_mv | 0.029 | 0.029 | 0.034 | 12 (read_static) |

In the planted faults of `signoff run signoff/goats.toml --release` of 2026-12-26, read_error_mv
reads 594 to 726 mV over the three corners with the sense channels crossed and 46.1 to 54.5 mV with
channel 4 on t0.

## 4 Offset and the two read methods

`benches/pair_offset.spice` holds both buffers on one ladder tap, each through its own gate, and
prints pad_b - pad_a from an operating point. The pair_offset row takes |mean| + 3 sigma over
30 seeded samples at each tap. The following table gives the figures from the same release run,
in mV.

| Tap | tt | slow | fast | Limit |
|---|---|---|---|---|
| 10% | 4.25 | 4.13 | 4.34 | 12 |
| 50% | 5.18 | 5.02 | 5.12 | 12 |
| 90% | 5.16 | 5.17 | 5.17 | 12 |

Mid-supply lies above the hand-over of the steered tail at every corner (Amplifier, section 12.4),
so at 50% and 90% the NMOS pairs read and carry the larger offsets, and at 10% the PMOS pairs. On
the former core with two fixed tails both pairs conducted at 50%, which then gave the smallest
offset, 3.0 mV. In the same release run the pair's sigma is 1.5 to 1.9 times one buffer's from
the offset bench at the same level and corner (1.25 mV against 0.68 mV at 10% at tt), above the
1.4 that two independent offsets of equal spread give, the largest ratio at 10%. The cause was not
isolated.

The offset is absolute, so it weighs most on the smallest current, which reads about 50 mV. A
small current can also be read as two reads of pad B, t_k on channel 0 to 3 and then ret on
channel 4, where pad B's own offset cancels but for its change between the two input levels.
`mismatch/pair_read.spice` is the DC form of the pair bench for this comparison. Path A holds
ret through TG 8, path B reads t0 and then ret in the same sample, and t0 carries i_read (5 uA
unless set) while t1 to t3 carry 20, 50 and 100 uA. It prints both errors against V(t0) -
V(ret). `make pair-mismatch` runs it with 30 seeded samples at each corner, in the configuration
`mismatch/pair_read.toml`, which lies outside `signoff/`, so CI does not run it, at 5, 20, 50 and
100 uA. The following table gives the reading and |mean| + 3 sigma of each error in mV at 5 uA from
`signoff sim mismatch/pair_read.toml pair_read --corner tt,slow,fast --at i_read=5u,20u,50u,100u -j
2`, which `make pair-mismatch` of 2026-12-26 ran on the steered-tail core after the crossing
changes (Amplifier, section 12.5).

| Figure | tt | slow | fast |
|---|---|---|---|
| Reading V(t0) - V(ret), range over the samples (mV) | 49.86 to 50.09 | 54.31 to 54.56 | 45.79 to 46.00 |
| Pair, pad B on t0 less pad A on ret | 2.60 | 2.50 | 2.67 |
| Two reads of pad B, t0 then ret | 0.003 | 0.003 | 0.004 |

At 5 uA the pair's error is 4.6 to 5.8% of the reading. t0 and ret lie about 50 mV apart, both
below the hand-over of the input stage, where the current switch holds the NMOS pair's tail off,
so pad B reads both on its PMOS pair alone and its offset cancels to within 4 uV. The two-read
method needs two settling windows, and ret must hold still between them, which at DC it does.

The following table gives the same figures at every current of that run.

| Current (uA) | Pair, tt | Pair, slow | Pair, fast | Two reads, tt | Two reads, slow | Two reads, fast |
|---|---|---|---|---|---|---|
| 5 | 2.60 | 2.50 | 2.67 | 0.003 | 0.003 | 0.004 |
| 20 | 2.60 | 2.50 | 2.67 | 0.009 | 0.018 | 0.012 |
| 50 | 2.62 | 2.63 | 2.68 | 0.13 | 1.70 | 0.036 |
| 100 | 3.40 | 3.45 | 2.56 | 2.92 | 2.94 | 1.68 |

The pair's error stays with the two PMOS pairs' offsets until t_k passes the hand-over, at 100 uA
at tt and slow, where pad B reads on its NMOS pair and the error rises to about 3.4 mV. The two
reads' error rises where t_k reaches the hand-over, at 50 uA at slow and at 100 uA at every corner,
as pad B then reads its two levels on different pairs. The two reads are the more accurate at
every current and corner, and the pair is the one-window read that a moving ret does not disturb.
On the former core with two fixed tails (`make pair-mismatch` of 2026-12-26, in this note's
history) the pair read 3.17 to 3.59 mV and the two reads 0.21 to 0.72 mV over the same points. The
datasheet (GOATS analog test-access macro, section 9) gives the tester's procedure for both, Rs
over corners and temperature, and both plots.

## 5 Design failures

**Light-load phase margin after the power cut.** Cutting each buffer to 0.67 mA lowered the
margin into 10 pF alone to 52.4 degrees at the fast corner, under the own row's 55. The fix, four
attempts and the layout change are in the amplifier note, section 10.4.

**Miller column placed for the old plate.** The first layout of the larger gn network shorted gn
to VSS, and the second left the gp network open. The Miller column is now placed by the widest
capacitor (Amplifier, section 10.4).

No pair row failed on the built second path. The pair bench met its rows at the first run,
before and after the power cut.
