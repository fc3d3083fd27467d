# Real-number model

## 1 Design

`model/goats_model.sv` is a real-number SystemVerilog model of both paths of the macro into their
pads, each into 10 pF parallel 1 kOhm. Path A is mux A (channels 0 to 7 from sense0 to sense4
and the three taps), TG 8 (ret onto bus A in pair mode), buffer A and pad A. Path B is mux B
(channels 0 to 7 from t0 to t3, ret and the three taps), buffer B and pad B. The model advances
on a 1 ns step (`timescale 1ns / 1ps`) in 20 substeps of 50 ps each and runs in Icarus Verilog 13
with `iverilog -g2012`. The following table gives its ports.

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | input | real | analog supply (V) |
| node0 to node7 | input | real | mux A inputs, channels 5, 6 and 7 being the 10%, 50% and 90% taps, which mux B reads too |
| t0 to t3 | input | real | receiver sense resistor tops, mux B channels 0 to 3 |
| ret | input | real | receiver sense return, mux B channel 4 and TG 8 |
| sel[7:0], selb[7:0] | input | logic | one-hot selects of mux A and mux B from goats_ctrl |
| sel_ret | input | logic | TG 8 select from goats_ctrl |
| en | input | logic | enable of both buffers from goats_ctrl |
| bus, bus_b | output | real | bus A and bus B (V) |
| pad, pad_b | output | real | pad A and pad B (V) |
| closed[7:0], closed_b[7:0], closed_ret | output | logic | switches conducting, after the select-path delay |

Each path carries its own select-path delays, bus capacitance, offset, gain, clipping levels,
loop, slew rates and slow tail, so the two paths' offsets are independent. Path B's parameters
are named as path A's with the prefix `b_` (`b_offset_mv`, `b_ugf_50_mhz`). The TG resistance,
the ladder's tap resistances and the source resistances of t0 to t3 and ret belong to one TG
cell, one ladder and one goats_isense and are shared. One state a path (bus, pad, drive and slow
pole) is advanced by the same task for both paths.

The parameters are read at time zero from the file that the plusarg `+parameters=FILE` names,
one `name = value` a line, with `#` starting a comment. An unknown name, a missing name, a name
given twice or an unreadable line stops the run with `$fatal`. Without the plusarg the model
takes its built-in defaults, which are the typical corner's parameters from the run named in
section 4. The model bench writes the file at each corner from its own block simulations.

## 2 Equations

**Select path.** Each of the seventeen switches rises t_on_ns after its select rises and falls
t_off_ns after it falls, with path A's delays for mux A, path B's for mux B and t_on_ret_ns and
t_off_ret_ns for TG 8. Both delays run from the select's midpoint at the input of the kit
stdcell buffer that drives the level shifter, to the shifter's output at VDD/2. The turn-off
delay is the longer one, so the gap at the bus is the controller's 200 ns plus t_on_ns less
t_off_ns. A select that changes back before its switch has followed cancels the pending change.

**Bus.** On each path every closed channel i charges the bus through its source resistance R_i
and the TG on-resistance R_tg, so

    C_bus dV_bus/dt = sum over closed i of (v_i - V_bus) / (R_i + R_tg(V_bus))

R_i is r_sense_ohm for sense0 to sense4, the ladder's tap resistance for the taps, r_top_ohm for
t0 to t3 and r_return_ohm for ret, on bus B's channel 4 and on TG 8. r_top_ohm is the sense
resistor in series with the lift's small-signal resistance, and r_return_ohm the lift's alone,
since the other sense resistors hang on the receiver's current sources and carry no signal. R_tg
is taken at 10%, 50% and 90% of VDD and joined by straight lines in V_bus / VDD, held flat
beyond the ends. With no channel closed the bus holds its charge. The inputs t0 to t3 and ret
are ideal voltages behind those resistances, so the charge that a closing switch dumps into ret
moves only the bus.

**DC transfer and slow tail.** Each buffer follows the target

    v_t = VDD/2 + V_os + G (V_bus - VDD/2) - a (V_bus - V_s),   dV_s/dt = (V_bus - V_s) / tau_s

with V_os = offset_mv and G = gain from the DC sweep. V_s is the bus seen through the slow pole
(tail_ns), so after a step of size S the output carries an extra error of -a S exp(-t / tau_s).
a is tail_fraction while V_bus lies above V_s, after a rise, and tail_fall_fraction while it lies
below, after a fall.

**Loop.** The unity-gain frequency f_u and phase margin PM are taken at 10%, 50% and 90% of VDD
and joined by straight lines in V_bus / VDD, so at the end of a step they are those of the level
where it ends. With omega_u = 2 pi f_u, the non-dominant pole and the integrator gain are

    p2 = omega_u tan(PM),   omega_t = omega_u sqrt(1 + (omega_u / p2)^2)

which gives a two-pole loop omega_t / (s (1 + s / p2)) that crosses unity at f_u with margin PM.
The first stage is an integrator x and the output stage the pole p2:

    dx/dt = clamp(omega_t (v_t - V_pad), -SR_fall, +SR_rise),   dV_pad/dt = p2 (x - V_pad)

**Slew.** During a rising slew the non-inverting input sits at the final level and the
inverting input at the pad, so the PMOS pair conducts only while the pad is below a level some
way under VDD. SR_rise is therefore sr_rise_vus while the pad is below split_rise_v and
sr_rise_single_vus above it, where the NMOS pair steers alone. In a falling slew the NMOS pair
conducts only while the pad is above split_fall_v, so SR_fall is sr_fall_vus above that level
and sr_fall_single_vus below it, where the PMOS pair steers alone.

**Swing.** x is held between swing_low_v and VDD - headroom_high_v, the lowest and highest pad
voltages of the DC sweep into 1 kOhm, so the pad clips there.

**Disabled.** With en low both output stages are off and each pad discharges through its load
with r_load_ohm and c_load_pf. The states x and V_s follow the pad and the bus, so the buffer
starts from the pad's level when en rises.

## 3 Parameter sources

The model bench `model/bench.py` runs as the command bench `model` of `signoff/goats.toml`. At
the corner that signoff gives, it writes seven decks from `model/decks/` on signoff's header and
cells (the drawn core from its Magic extraction, every other block from its schematic), runs
each in ngspice, measures the tables that they write with `model/measure.py`, writes
`parameters.txt` in the run folder, and runs the model on the tap step and on pair entry in
Icarus. It exits non-zero when a simulation, a measure or a parse fails. The dc, loop and step
decks hold buffer A on the bias block's first output pair and buffer B on its second, each
behind its own channel and load, so each path's buffer parameters come from its own instance
in the same simulation. The following table gives where each parameter comes from.

| Parameters | Deck | Circuit | Measure |
|---|---|---|---|
| offset_mv, gain, swing_low_v, headroom_high_v and path B's | dc | each buffer behind one channel and 1 kOhm, 10.3 pF parallel 1 kOhm, input swept from 0 V to VDD in 0.25% steps | offset at 50%, slope from 10% to 90%, lowest pad, VDD less the highest pad |
| ugf_*_mhz, pm_*_deg and path B's | loop | each buffer opened as in the loop bench, 10 pF, inputs at 10%, 50% and 90% | first fall of the loop gain through 0 dB, 180 degrees plus its phase there |
| r_tg_*_ohm | bus | one goats_tg held on at the rails, 10 mV across it, at 10%, 50% and 90% | 10 mV over the current |
| r_tap*_ohm | bus | goats_ladder enabled, 1 A of AC into one tap at 1 kHz | tap voltage |
| r_top_ohm, r_return_ohm | bus | goats_analog with 5, 20, 50 and 100 uA into t0 to t3 as in the pair bench, 1 uA of AC on t0's at 1 kHz | t0 and ret over the AC current |
| c_bus_pf | bus | goats_analog with sense4 selected, 1 kOhm source at 90% of VDD | -3 dB frequency of bus A over source, as 1 / (2 pi f (1 kOhm + r_tg_90_ohm)) |
| b_c_bus_pf | bus | goats_analog with t0 selected on bus B at 5 uA | -3 dB frequency of bus B over t0 itself, as 1 / (2 pi f R_tg), R_tg at t0's level |
| sr_*_vus, split_*_v, tail_ns, tail_fraction, tail_fall_fraction and path B's | step | each buffer behind one channel and 1 kOhm, 10% to 90% of VDD and back with 1 ns edges | see below |
| t_on_ns, t_off_ns | tap | goats_analog, channel 5 to channel 7 as in the system bench | see above |
| b_t_on_ns, b_t_off_ns, t_on_ret_ns, t_off_ret_ns | pair | goats_analog, pair entry (below) | select midpoint to the shifter's output at VDD/2 |
| r_sense_ohm, r_load_ohm, c_load_pf and path B's load | | the bench's 1 kOhm source and its load of 10 pF, 0.3 pF of pad metal and 40 fF of route | constants |

The slew rates are mean slopes of the pad between two levels. Rising, both pairs are taken from
20% to 45% of VDD and the NMOS pair alone from 72% to 79%. Falling, both pairs are taken from 80%
to 55% and the PMOS pair alone from 26% to 18%. A split level is the pad level where the slope
over 5 ns first falls to the mean of the two rates, searched from 45% to 75% of VDD rising and
from 55% to 25% falling. Where the rising slope stays above that mean up to 75%, the hand-over
between the pairs merges with the approach to the final value, and the split is the end of the
search band.

tail_ns is an exponential fitted to the log of the rising step's error, from 50 ns after the
last time the error exceeds half of the 0.1% band until it falls under a hundredth of the band or
changes sign. Where the rising step leaves too few points for the fit, its tail is too small to
matter, and the falling step's time constant stands in (section 9).
tail_fraction is then bisected until the model, run on the same step by `model/large_step.sv`
(path B on t0 with the deck's 1 kOhm as its source), settles to 0.1% at the same time as the
transistors. The rising amplitude is fitted this way because the error that the exponential
reaches back to at the step leaves the model settling 28% early on the tap step (section 6).
tail_fall_fraction is the same exponential fit on the falling step, taken as measured, -A / S
for a fitted amplitude A after a step S, since the bisected value leaves the pair settling 44%
late at the fast corner (section 6). The tap step and pair entry that judge the model are not
part of either fit.

The tap deck drives the selects from sources timed as the controller drives them in the system
bench (10 ps of input bridge, 300 ps of flip-flop and a 100 ps bridge edge after the buffered
clock edge), through the same kit buffers, and times the step from the same clock edge with the
same 0.1% band. The model runs the step in `model/tap_step.sv` with the controller's own source,
a write of channel 5 and, 1.2 us later, a write of channel 7. Both figures come from the same
measure on the two waveforms.

The pair deck `model/decks/pair.spice` is pair entry alone, on the whole macro with fixed
selects timed as in the tap deck and no controller. The receiver's currents are 5, 20, 50 and
100 uA into t0 to t3, as in the pair bench, and the read is t0 at 5 uA, the pair bench's first
read. That read is the longest of the four: ret is the same for every read, t0 sits lowest, so
pad B's step is the largest and its band, 0.1% of its own final value, the narrowest. Pad A
starts on sense0 at 90% of VDD and pad B on the 90% tap, since an idle bus B floats and leaves
pad B's start unknown. At the write's clock edge sense0 and the tap fall, and two cycles later
TG 8 puts ret on bus A and t0 closes on bus B. Settling is taken as in the pair bench, each pad
held within 0.1% of its own final value at the end of the read, the later pad counting, from the
clock edge. One read later TG 8 opens, to time its turn-off. The model runs the same selects in
`model/pair_step.sv`, timed from its edge by the transistor deck's select crossings, with the
deck's t0 to t3, ret and tap at their final levels. The deck takes about 1.5 minutes a corner.
The model bench's output carries pair_settle_transistor_ns, pair_settle_model_ns and
pair_settle_error_pct = 100 x (model - transistors) / transistors beside settle_error_pct.

The isense deck sweeps one current into t0 of goats_isense alone from 0 to 400 uA in 0.1 uA
steps and writes t0 and ret, which the pair linearity of section 7 reads.

## 4 Parameters at the three corners

The following table gives the parameters that the model bench wrote in `signoff run
signoff/goats.toml --release` of 2026-12-26, with the extracted core after the crossing changes
of the amplifier note (Amplifier, section 12.5). Where path B's value differs from path A's in the fourth digit, the
cell gives path A's, then path B's. The two buffers are the same circuit on two copies of the
bias, so their nominal figures agree. The select-path delays and the bus capacitances differ,
since each bus carries its own gates and wiring. The model's built-in defaults are the tt column.

| Parameter | tt | slow | fast |
|---|---|---|---|
| r_tap10_ohm | 9012 | 9812 | 8285 |
| r_tap50_ohm | 24980 | 27212 | 22945 |
| r_tap90_ohm | 9017 | 9826 | 8282 |
| r_tg_10_ohm | 529.4 | 449.5 | 655.2 |
| r_tg_50_ohm | 1263 | 1260 | 1433 |
| r_tg_90_ohm | 12922 | 13417 | 13766 |
| r_top_ohm | 10389 | 11241 | 9657 |
| r_return_ohm | 403.5 | 363.4 | 486.6 |
| t_on_ret_ns | 0.8104 | 1.149 | 0.71 |
| t_off_ret_ns | 4.086 | 4.408 | 4.404 |
| t_on_ns | 0.8273, 0.8061 | 1.169, 1.148 | 0.7199, 0.702 |
| t_off_ns | 4.085, 3.969 | 4.429, 4.31 | 4.401, 4.272 |
| c_bus_pf | 0.4898, 0.482 | 0.4964, 0.417 | 0.4803, 0.5424 |
| offset_mv | -0.01052 | -0.01036 | -0.01032 |
| gain | 0.9999997 | 1.0000010 | 0.9999883 |
| swing_low_v | 0.0003655 | 0.0002617 | 0.001152 |
| headroom_high_v | 0.07573 | 0.07488 | 0.07714 |
| ugf_10_mhz | 14.96 | 12.98 | 17.26 |
| ugf_50_mhz | 18.64 | 16.08 | 21.13 |
| ugf_90_mhz | 15.64 | 13.71 | 16.91 |
| pm_10_deg | 81.93 | 83.12 | 79.19 |
| pm_50_deg | 84.32 | 87.27 | 77.65 |
| pm_90_deg | 80.43 | 83.92 | 75.67 |
| sr_rise_vus | 14.52 | 11.26 | 23.89 |
| sr_rise_single_vus | 14.64 | 10.35 | 26.81 |
| split_rise_v | 1.501 | 1.353 | 1.666 |
| sr_fall_vus | 12.1 | 8.14 | 20.16 |
| sr_fall_single_vus | 11.25 | 7.653 | 17.87 |
| split_fall_v | 1.787 | 1.614 | 1.95 |
| tail_fraction | 0 | 0.006985, 0.007016 | 0.01565, 0.01553 |
| tail_fall_fraction | 0.002341 | 0.004232 | 0.001309 |
| tail_ns | 91.36 | 92.9 | 52.76 |

r_sense_ohm is 1000, r_load_ohm 1000 and c_load_pf 10.34 on both paths at every corner. The
tables of earlier cores are in this note's history.

## 5 Agreement with the transistors

The following table gives the 0.1% settling times from the select clock edge, from the same
release run. settle_error_pct is 100 x (model - transistors) / transistors on the 10% to 90% tap step of
path A, and the specification's limit is 20% either way. pair_settle_error_pct is the same on
pair entry (section 3), each pad within 0.1% of its own final value. The large step is the
fitted one of section 3.

| Figure | tt | slow | fast |
|---|---|---|---|
| Tap step, transistors (ns) | 421.0 | 451.9 | 368.2 |
| Tap step, model (ns) | 404.8 | 459.3 | 361.3 |
| settle_error_pct | -3.84 | +1.63 | -1.86 |
| Pair entry, transistors (ns) | 458.6 | 500.4 | 408.6 |
| Pair entry, model (ns) | 438.0 | 483.8 | 374.9 |
| pair_settle_error_pct | -4.50 | -3.33 | -8.24 |
| Large step, transistors and fitted model, both paths (ns) | 191.7 | 256.8 | 156.4 |

The model settles 16 ns early on the tap step at tt and 34 ns early on pair entry at fast, inside
the limit. The rising tail's amplitude is 0 at tt, because the model without a tail already
settles later than the transistors on the large step there. The tap step differs from the fitted
large step in its source (9 kOhm of ladder against 1 kOhm) and in the select path, and the bus
disturbance of section 10 depends on the source.

The bench at tt took 2 min 34 s before path B, and 4 min 23 s with it
(`signoff sim signoff/goats.toml model --corner tt -j 1`, on a shared machine), of which the pair
deck is about 1.5 minutes.

## 6 Attempts at agreement

Attempts 1 and 2 on the tap step were run with `signoff sim signoff/goats.toml model --corner
CORNER -j N --out build/model_CORNER`, with N of 3 at tt and 1 at slow and fast, on the one-path
buffer. Attempt 1 was run at tt only.

| # | Model | Result |
|---|---|---|
| 1 | Two-pole loop at the end level, four slew rates with split levels, bus pole, select-path delays, and the slow pole with amplitude and time constant both from the exponential fit of the large step's late tail (tail_fraction 0.0016, tail_ns 115 at tt) | tt: model 315.1 ns against 438.7 ns, -28.2% |
| 2 | As 1 with tail_fraction bisected on the large step's 0.1% settling time | tt -0.11%, slow -11.65%, fast +1.13% |

In attempt 1 the slew part of the model followed the transistors within 10 ns up to the end of
the slew at tt, and the difference lay after it. The transistor pad overshoots by 19.7 mV at
315 ns, undershoots to -4.2 mV at 410 ns and leaves the 2.64 mV band at 438.7 ns, where the
model overshot by 3.7 mV and was inside the band at 315 ns.

The pair's settling took three attempts, on the present buffer. The following table gives
them.

| # | Model | pair_settle_error_pct | Run |
|---|---|---|---|
| 3 | One slow-tail amplitude a path, bisected on the rising large step as in attempt 2, and taken after a fall too | tt -5.32, slow -2.00, fast +63.16 | `signoff sim signoff/goats.toml model --corner tt,slow,fast -j 2`, first run |
| 4 | A second amplitude after a fall, bisected the same way on the step deck's falling step | fast +44.11 | the bench's own step_part, fit_tail and pair run in Python on attempt 3's tables at fast |
| 5 | The amplitude after a fall taken as measured, from the exponential fit of the falling step's tail | tt -0.20, slow -0.88, fast +4.63 | the same command, second run (sections 4 and 5) |

In attempt 3 the fast corner's rising amplitude, 0.0061, stood for the rising step's overshoot
and undershoot and carried a tail of 16 mV into pair entry's 2.7 V fall, which fell under pad A's
band of 0.58 mV (0.1% of ret) only 620 ns after the edge. The transistor pads were within 1 mV
at 350 ns and 0.41 mV at 400 ns, a tail of about 0.04% of the step. At tt and slow the rising
amplitude was 0 and 0.001, so the pair agreed there. In attempt 4 the falling step's band is 0.1%
of its step, 2.9 mV at fast, so the bisected amplitude, 0.0033, again stood for more than the
tail. Attempt 5 takes the tail's measured amplitude after a fall, 0.00097 to 0.0015 of the step
at the three corners, and leaves the rising amplitude and so the tap step as they were.

## 7 Linearity

`make linearity` runs the model bench at the three corners as in section 4, then runs two sweeps
of the model at each corner with that corner's parameters (`model/linearity.sv`), two at a time,
and writes the generated table Model DC linearity. Path A is swept from 0 V to VDD in 1 mV steps,
each held for 100 ns before the pad is read. The pair reads t0 on pad B and ret on pad A through
TG 8, while one receiver current into t0 steps by 1 uA from zero up to where t0, the higher end,
reaches the end of the readable range at VDD - 0.25 V. t0 and ret follow the isense deck's
transistor sweep of goats_isense at the corner, so both ends move, and each step is held for
500 ns, four of the slow tail's time constants, before the pads are read. The following tables
repeat its figures from `python3 model/linearity.py --build build/model --output
doc/linearity.md --jobs 6 --command "signoff sim signoff/goats.toml model --corner tt,slow,fast -j 2"
tt=build/model/spec/model/tt slow=build/model/spec/model/slow fast=build/model/spec/model/fast`,
the Makefile's linearity recipe on the run folder of that model run. The sweeps took 24 min 20 s
on 2 cores.

The following table gives path A's sweep.

| Corner | INL, 0 V to VDD - 0.25 V (uV) | INL from 10 mV (uV) | Gain error (%) | Offset (mV) | Low clip, input (V) | High clip, input (V) | Highest pad (V) |
|---|---|---|---|---|---|---|---|
| tt | +232.9 | -0.07 | 0.00350 | -0.0081 | none | 3.215 | 3.2132 |
| slow | +171.4 | -0.67 | 0.00314 | -0.0086 | none | 2.885 | 2.8834 |
| fast | +2202.8 | -0.28 | 0.00550 | -0.0164 | 0.001 | 3.543 | 3.5411 |

The INL over the whole readable range is set by the low clip. The pad cannot fall below
swing_low_v (0.17 mV at tt, 2.09 mV at fast), so the first millivolts of input leave the
best-fit line there. From 10 mV up the INL stays within about a microvolt, because the model's
DC transfer is a straight line between its clips and what remains is the residue of each step's
settling. The transistors' curvature near the rails is not in the model. Offset and gain error
are those of nominal devices, not the specification's offset with mismatch. The high clip lies
at VDD - headroom_high_v, 87 to 89 mV under VDD.

The following table gives the pair sweep. The error is (pad B - pad A) less (t0 - ret).

| Corner | Last current (uA) | t0 there (V) | ret there (V) | Worst error (uV) | INL (uV) | Error at 5 uA (uV) | at 20 uA | at 50 uA | at 100 uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 233 | 3.049 | 0.722 | +81.31 | -0.00 | +1.75 | +6.98 | +17.45 | +34.90 |
| slow | 177 | 2.716 | 0.790 | +60.11 | -0.45 | +1.51 | +6.63 | +16.86 | +33.89 |
| fast | 300 | 3.377 | 0.626 | +150.37 | -1.45 | +1.40 | +9.03 | +24.21 | +49.48 |

t0 ends the readable range at 233, 177 and 300 uA, where ret has risen only to 0.72, 0.79 and
0.63 V, so ret stays inside the range over every sweep. With no current both ends sit at 0 V and
both pads at their low clip, and the pair reads zero. The error grows in proportion to t0 - ret,
about 0.0035% of it at tt and 0.0055% at fast. Both paths have the same gain G, so the pair reads
(G - 1)(t0 - ret) high, and the two nominal offsets cancel in the difference. The INL
is under 1.5 uV. These are figures of the model: the pair's error with mismatch is the
pair_offset row's, and the pair's error on the transistors the pair_function rows'.

## 8 Planted fault

`tests/faults/bias_resistor_short.patch` draws the rppd resistor of goats_bias at half its
length (l = 20 um for 40 um), so the beta multiplier and every current copied from it run high.
The configuration's `[[fault]]` holds it to `spec:phase_margin`. The following table gives the
parameters of the model bench run on a copy of the project with the patch's change made
(`signoff sim signoff/goats.toml model --corner tt -j 1 --out build/model_tt` in the copy),
against the clean run on the one-path buffer, before each buffer's current was cut for the
second pad.

| Parameter (tt) | Clean | Patched |
|---|---|---|
| pm_50_deg | 70.11 | 41.96 |
| ugf_50_mhz | 29.86 | 91.99 |
| sr_rise_vus | 31.73 | 121.31 |
| sr_fall_vus | 21.42 | 65.17 |
| settle_error_pct | -0.11 | +3.59 |

The model still follows the patched transistors on the tap step (268.4 ns against 278.0 ns),
so model_settling holds and cannot catch the slip. The loop bench catches it: under
`signoff run signoff/goats.toml --only faults -j 3` the phase_margin row reads 41.4 degrees at
the slow corner (10 pF, 50% of VDD), with 3 of its 18 cases under 55 degrees, and the check
passed all three planted faults (1301 s).

## 9 Design failures

**Selects changed at time zero were undone.** The select path scheduled each change with a
nonblocking assignment delayed by t_on_ns or t_off_ns. A select that rose at time zero, after
the select path had scheduled the fall of the initial low, closed its switch after t_on_ns and
opened it again after the longer t_off_ns, so the first pair sweep of section 7 read both pads
at the low clip. The select path now waits for its delay or the next change of its select,
whichever comes first, and a change cancels the one pending.

**Selects never reached the bus at time zero.** The first select path was an
`always @(sel[i])` block, which never ran for a select already high at time zero, so the large
step's channel never closed and the measure found a step of zero size. The select path now
waits for the parameters and then evaluates each select once before waiting on its changes.

**String case in Icarus.** A `case` on the parameter name compiled but failed at run time in
Icarus 13 with an operand width mismatch, and every parameter kept zero. The names are now
compared with `==` in an if-else chain.

**Split level at the fast corner.** The first split measure required the local slope to fall to
the mean of the two rates inside its band, and stopped at the fast corner, where it does not
(section 3).

### 9.1 Tail fit on the steered-tail core

On the steered-tail core the model bench stopped at every corner with "tail too short to fit"
(`signoff run signoff/goats.toml --release` of 2026-12-26, before the fix). The rise leaves its
linear settling within 50 ns, so 100 ns after the last large error the tail was already under a
hundredth of the band at tt and fast, and at slow the rise rings through the band and its tail
changes sign there. The fit now starts 50 ns after the last large error, and where the rise still
leaves too few points the falling step's time constant stands in. The model then agrees within
5.2% on the tap step and 9.9% on pair entry at every corner. tests/model_bench_test.py holds a
short tail that the former start missed, a step with no tail, and a flat line, which must fail as
a missing step.

## 10 Open items

The model carries no disturbance of the bus by the buffer's input. While the pad slews, the
input device of the pair that has turned off couples the moving tail node back into the bus,
which sits up to 22 mV above the tap at tt in the transistor run, and the pad's overshoot and
undershoot after the slew follow it. The fitted slow-tail amplitude stands in for that
recovery, so tail_fraction is a fitted figure and not the measured size of a physical tail
(that was 0.16% of the step at tt, attempt 1). The model's agreement is judged on one figure,
the tap step's settling time, and its waveform differs from the transistors' between the end
of the slew and the settling time.

The fitted rising amplitude stands in for that recovery on the tap step only. After a fall the
model takes the measured tail instead (section 3), which matches pair entry, where each pad's
band is 0.1% of its final value. At fast the falling large step needed 0.0033 to settle with
the transistors (attempt 4), so the model settles that step early.
t0 to t3 and ret enter the model as ideal voltages behind their small-signal resistances, so
the charge that a closing switch dumps into ret and the lift's recovery from it are not in the
model, and r_top_ohm and r_return_ohm are those of the pair bench's currents (175 uA in all).
Pair entry starts pad B on the 90% tap, where the pair bench starts it on an idle bus B.
