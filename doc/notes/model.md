# Real-number model

## 1 Design

`model/goats_model.sv` is a real-number SystemVerilog model of the mux, the buffer and the pad
into 10 pF parallel 1 kOhm. It advances on a 1 ns step (`timescale 1ns / 1ps`) in 20 substeps of
50 ps each and runs in Icarus Verilog 13 with `iverilog -g2012`. The following table gives its
ports.

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | input | real | analog supply (V) |
| node0 to node7 | input | real | channel inputs, channels 5, 6 and 7 being the 10%, 50% and 90% taps |
| sel[7:0] | input | logic | one-hot selects from goats_ctrl |
| en | input | logic | buffer enable from goats_ctrl |
| bus | output | real | mux bus (V) |
| pad | output | real | pad (V) |
| closed[7:0] | output | logic | channel switches conducting, after the select-path delay |

The parameters are read at time zero from the file that the plusarg `+parameters=FILE` names,
one `name = value` a line, with `#` starting a comment. An unknown name, a missing name, a name
given twice or an unreadable line stops the run with `$fatal`. Without the plusarg the model
takes its built-in defaults, which are the typical corner's parameters from the run named in
section 4. The model bench writes the file at each corner from its own block simulations.

## 2 Equations

**Select path.** `closed[i]` rises t_on_ns after `sel[i]` rises and falls t_off_ns after it
falls. Both delays run from the select's midpoint at the input of the kit stdcell buffer that
drives the level shifter, to the shifter's output at VDD/2. The turn-off delay is the longer
one, so the gap at the bus is the controller's 200 ns plus t_on_ns less t_off_ns.

**Bus.** Every closed channel i charges the bus through its source resistance R_i and the TG
on-resistance R_tg, so

    C_bus dV_bus/dt = sum over closed i of (v_i - V_bus) / (R_i + R_tg(V_bus))

R_i is r_sense_ohm for channels 0 to 4 and the ladder's tap resistance for channels 5 to 7.
R_tg is taken at 10%, 50% and 90% of VDD and joined by straight lines in V_bus / VDD, held flat
beyond the ends. With no channel closed the bus holds its charge.

**DC transfer and slow tail.** The buffer follows the target

    v_t = VDD/2 + V_os + G (V_bus - VDD/2) - a (V_bus - V_s),   dV_s/dt = (V_bus - V_s) / tau_s

with V_os = offset_mv and G = gain from the DC sweep. V_s is the bus seen through the slow pole
(tail_ns), so after a step of size S the output carries an extra error of -a S exp(-t / tau_s)
with a = tail_fraction.

**Loop.** The unity-gain frequency f_u and phase margin PM are taken at 10%, 50% and 90% of VDD
and joined by straight lines in V_bus / VDD, so at the end of a step they are those of the level
where it ends. With omega_u = 2 pi f_u, the non-dominant pole and the integrator gain are

    p2 = omega_u tan(PM),   omega_t = omega_u sqrt(1 + (omega_u / p2)^2)

which gives a two-pole loop omega_t / (s (1 + s / p2)) that crosses unity at f_u with margin PM.
The first stage is an integrator x and the output stage the pole p2:

    dx/dt = clamp(omega_t (v_t - V_pad), -SR_fall, +SR_rise),   dV_pad/dt = p2 (x - V_pad)

**Slew.** During a rising slew the non-inverting input sits at the final level and the
inverting input at the pad, so the PMOS pair conducts only while the pad is below a level some
way under VDD (2.15 V at tt). SR_rise is therefore sr_rise_vus while the pad is below
split_rise_v and sr_rise_single_vus above it, where the NMOS pair steers alone. In a falling
slew the NMOS pair conducts only while the pad is above split_fall_v, so SR_fall is sr_fall_vus
above that level and sr_fall_single_vus below it, where the PMOS pair steers alone.

**Swing.** x is held between swing_low_v and VDD - headroom_high_v, the lowest and highest pad
voltages of the DC sweep into 1 kOhm, so the pad clips there.

**Disabled.** With en low the output stage is off and the pad discharges through the load with
r_load_ohm and c_load_pf. The states x and V_s follow the pad and the bus, so the buffer starts
from the pad's level when en rises.

## 3 Parameter sources

The model bench `model/bench.py` runs as the command bench `model` of `signoff/goats.toml`. At
the corner that signoff gives, it writes five decks from `model/decks/` on signoff's header and
cells (the drawn core from its Magic extraction, every other block from its schematic), runs
each in ngspice, measures the tables that they write with `model/measure.py`, writes
`parameters.txt` in the run folder, and runs the model on the same tap step in Icarus. It exits
non-zero when a simulation, a measure or a parse fails. The following table gives where each
parameter comes from.

| Parameters | Deck | Circuit | Measure |
|---|---|---|---|
| offset_mv, gain, swing_low_v, headroom_high_v | dc | goats_buffer behind one channel and 1 kOhm, 10.3 pF parallel 1 kOhm, input swept from 0 V to VDD in 0.25% steps | offset at 50%, slope from 10% to 90%, lowest pad, VDD less the highest pad |
| ugf_*_mhz, pm_*_deg | loop | goats_buffer_open as in the loop bench, 10 pF, inputs at 10%, 50% and 90% | first fall of the loop gain through 0 dB, 180 degrees plus its phase there |
| r_tg_*_ohm | bus | one goats_tg held on at the rails, 10 mV across it, at 10%, 50% and 90% | 10 mV over the current |
| r_tap*_ohm | bus | goats_ladder enabled, 1 A of AC into one tap at 1 kHz | tap voltage |
| c_bus_pf | bus | goats_analog with sense4 selected, 1 kOhm source at 90% of VDD | -3 dB frequency of bus over source, as 1 / (2 pi f (1 kOhm + r_tg_90_ohm)) |
| sr_*_vus, split_*_v, tail_ns, tail_fraction | step | goats_buffer behind one channel and 1 kOhm, 10% to 90% of VDD and back with 1 ns edges | see below |
| t_on_ns, t_off_ns | tap | goats_analog, channel 5 to channel 7 as in the system bench | see above |
| r_sense_ohm, r_load_ohm, c_load_pf | | the bench's 1 kOhm source and its load of 10 pF, 0.3 pF of pad metal and 40 fF of route | constants |

The slew rates are mean slopes of the pad between two levels. Rising, both pairs are taken from
20% to 45% of VDD and the NMOS pair alone from 72% to 79%. Falling, both pairs are taken from 80%
to 55% and the PMOS pair alone from 26% to 18%. A split level is the pad level where the slope
over 5 ns first falls to the mean of the two rates, searched from 45% to 75% of VDD rising and
from 55% to 25% falling. At the fast corner the rising slope stays above that mean up to 75%,
where the hand-over between the pairs merges with the approach to the final value, so the split
is the end of the search band there.

tail_ns is an exponential fitted to the log of the rising step's error, from 100 ns after the
last time the error exceeds half of the 0.1% band until it falls under a hundredth of the band.
tail_fraction is then bisected until the model, run on the same step by `model/large_step.sv`,
settles to 0.1% at the same time as the transistors. The amplitude is fitted this way because
the error that the exponential reaches back to at the step (0.16% of the step at tt) leaves the
model settling 28% early (section 6). The tap step that judges the model is not part of the fit.

The tap deck drives the selects from sources timed as the controller drives them in the system
bench (10 ps of input bridge, 300 ps of flip-flop and a 100 ps bridge edge after the buffered
clock edge), through the same kit buffers, and times the step from the same clock edge with the
same 0.1% band. Its transistor figure agrees with the system bench's settle_ns within 1 ns at
every corner (438.7, 439.6 and 390.8 ns against 438, 440 and 391 ns). The model runs the step in
`model/tap_step.sv` with the controller's own source, a write of channel 5 and, 1.2 us later, a
write of channel 7. Both figures come from the same measure on the two waveforms.

## 4 Parameters at the three corners

The following table gives the parameters that the model bench wrote, from
`signoff sim signoff/goats.toml model --corner tt,slow,fast -j 2 --out build/model`, with the
extracted core. This table and section 5 were made on the one-path buffer, before the power cut
of the amplifier note, section 10, and the model's built-in defaults still hold that run's tt
column. On the present buffer the model bench gives settle_error_pct of -10.49, +1.30 and
+0.16% at tt, slow and fast (`signoff run signoff/goats.toml -j 5` of 2026-12-25), inside the
limit of 20%, and its parameters were not tabled again. `make model` runs the same with `-j 3`, and the separate runs of section 6 gave
the same figures. The built-in defaults of the model are the tt column.

| Parameter | tt | slow | fast |
|---|---|---|---|
| t_on_ns | 0.827 | 1.169 | 0.720 |
| t_off_ns | 4.087 | 4.426 | 4.401 |
| r_tap10_ohm | 9012 | 9812 | 8285 |
| r_tap50_ohm | 24980 | 27212 | 22945 |
| r_tap90_ohm | 9017 | 9826 | 8282 |
| r_tg_10_ohm | 529 | 449 | 655 |
| r_tg_50_ohm | 1263 | 1260 | 1433 |
| r_tg_90_ohm | 12922 | 13417 | 13766 |
| c_bus_pf | 0.492 | 0.496 | 0.486 |
| offset_mv | -0.0035 | -0.0046 | +0.0004 |
| gain | 1.00003 | 1.00003 | 1.00004 |
| swing_low_v | 0.00019 | 0.00013 | 0.00298 |
| headroom_high_v | 0.0772 | 0.0764 | 0.0787 |
| ugf_10_mhz | 12.48 | 10.89 | 15.70 |
| ugf_50_mhz | 29.86 | 26.46 | 33.22 |
| ugf_90_mhz | 13.60 | 12.08 | 15.51 |
| pm_10_deg | 73.97 | 75.11 | 69.27 |
| pm_50_deg | 70.11 | 74.75 | 63.88 |
| pm_90_deg | 70.23 | 73.82 | 64.33 |
| sr_rise_vus | 31.73 | 21.85 | 51.03 |
| sr_rise_single_vus | 26.62 | 14.36 | 44.99 |
| split_rise_v | 2.149 | 2.106 | 2.723 |
| sr_fall_vus | 21.42 | 14.78 | 33.80 |
| sr_fall_single_vus | 19.65 | 13.49 | 31.46 |
| split_fall_v | 1.712 | 1.580 | 1.791 |
| tail_fraction | 0.00677 | 0.00427 | 0.00473 |
| tail_ns | 115.3 | 115.6 | 115.7 |

r_sense_ohm is 1000, r_load_ohm 1000 and c_load_pf 10.34 at every corner.

## 5 Agreement with the transistors

The following table gives the 0.1% settling time of the 10% to 90% tap step from the select
clock edge, from the same run. settle_error_pct is 100 x (model - transistors) / transistors,
and the specification's limit is 20% either way. The large step is the fitted one of section 3.

| Figure | tt | slow | fast |
|---|---|---|---|
| Tap step, transistors (ns) | 438.7 | 439.6 | 390.8 |
| Tap step, model (ns) | 438.2 | 388.4 | 395.2 |
| settle_error_pct | -0.11 | -11.65 | +1.13 |
| Large step, transistors and fitted model (ns) | 233.2 | 181.2 | 190.6 |

The model settles 51 ns early at the slow corner, inside the limit. The cause was not isolated.
The tap step differs from the fitted large step in its source (9.8 kOhm of ladder against
1 kOhm) and in the select path, and the bus disturbance of section 10 depends on the source.

## 6 Attempts at agreement

Each attempt below was run with `signoff sim signoff/goats.toml model --corner CORNER -j N
--out build/model_CORNER`, with N of 3 at tt and 1 at slow and fast. Attempt 1 was run at tt
only.

| # | Model | Result |
|---|---|---|
| 1 | Two-pole loop at the end level, four slew rates with split levels, bus pole, select-path delays, and the slow pole with amplitude and time constant both from the exponential fit of the large step's late tail (tail_fraction 0.0016, tail_ns 115 at tt) | tt: model 315.1 ns against 438.7 ns, -28.2% |
| 2 | As 1 with tail_fraction bisected on the large step's 0.1% settling time | tt -0.11%, slow -11.65%, fast +1.13% |

In attempt 1 the slew part of the model followed the transistors within 10 ns up to the end of
the slew at tt, and the difference lay after it. The transistor pad overshoots by 19.7 mV at
315 ns, undershoots to -4.2 mV at 410 ns and leaves the 2.64 mV band at 438.7 ns, where the
model overshot by 3.7 mV and was inside the band at 315 ns.

## 7 Linearity

`make linearity` runs the model bench at the three corners as in section 4, then sweeps the
model from 0 V to VDD in 1 mV steps with each corner's parameters (`model/linearity.sv`, each
step held for 100 ns before the pad is read) and writes the generated table Model DC
linearity. The following table repeats its figures from `make linearity`, whose model runs were
`signoff sim signoff/goats.toml model --corner tt,slow,fast -j 3 --out build/model`. The target
took 3 min 15 s in all.

| Corner | INL, 0 V to VDD - 0.25 V (uV) | INL from 10 mV (uV) | Gain error (%) | Offset (mV) | Low clip, input (V) | High clip, input (V) | Highest pad (V) |
|---|---|---|---|---|---|---|---|
| tt | +232.9 | -0.07 | 0.00350 | -0.0081 | none | 3.215 | 3.2132 |
| slow | +171.4 | -0.67 | 0.00314 | -0.0086 | none | 2.885 | 2.8834 |
| fast | +2202.9 | -0.28 | 0.00550 | -0.0164 | 0.001 | 3.543 | 3.5411 |

The INL over the whole readable range is set by the low clip. The pad cannot fall below
swing_low_v (0.17 mV at tt, 2.09 mV at fast), so the first millivolts of input leave the
best-fit line there, by 0.23 mV at tt and 2.2 mV at fast. From 10 mV up the INL is under 1 uV,
because the model's DC transfer is a straight line between its clips and what remains is the
residue of each step's settling. The transistors' curvature near the rails is not in the model.
The sweep's offset lies about 5 uV below offset_mv, which is the lag that the slow pole carries
on a staircase of 1 mV every 100 ns. Offset and gain error are those of nominal devices, not the
specification's offset with mismatch. The high clip lies at VDD - headroom_high_v, 77 to 79 mV
under VDD, and the low clip is above 1 mV only at the fast corner.

## 8 Planted fault

`tests/faults/bias_resistor_short.patch` draws the rppd resistor of goats_bias at half its
length (l = 20 um for 40 um), so the beta multiplier and every current copied from it run high.
The configuration's `[[fault]]` holds it to `spec:phase_margin`. The following table gives the
parameters of the model bench run on a copy of the project with the patch's change made
(`signoff sim signoff/goats.toml model --corner tt -j 1 --out build/model_tt` in the copy),
against the clean run of section 4.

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

## 10 Open items

The model carries no disturbance of the bus by the buffer's input. While the pad slews, the
input device of the pair that has turned off couples the moving tail node back into the bus,
which sits up to 22 mV above the tap at tt in the transistor run, and the pad's overshoot and
undershoot after the slew follow it. The fitted slow-tail amplitude stands in for that
recovery, so tail_fraction is a fitted figure and not the measured size of a physical tail
(that was 0.16% of the step at tt, attempt 1). The model's agreement is judged on one figure,
the tap step's settling time, and its waveform differs from the transistors' between the end
of the slew and the settling time.
