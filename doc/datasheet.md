# GOATS analog test-access macro

## 1 Description

GOATS connects one of eight internal nodes of an optical-link transceiver on IHP SG13G2 to one
analog pad for the production tester. Five channels take sense nodes and three take the 10%, 50%
and 90% taps of an rppd ladder inside the macro, which serve as self-test references. The
selected node passes through an hv transmission gate to a rail-to-rail unity-gain buffer, which
drives the pad into 10 pF parallel 1 kOhm with at most 0.1% gain error.

The buffer's complementary NMOS and PMOS input pairs share one tail, which a current switch hands
from the PMOS pair to the NMOS pair as the input rises, so the loop's bandwidth stays near
constant over the input range. Both pairs fold into one shared cascode summing stage, so the
input reaches both rails. A floating class-AB control sets the quiescent current of a
Miller-compensated common-source push-pull stage, which drives the pad through an rppd series
resistor. Feedback is taken at the pad, so the drop across that resistor lies inside the loop.
In power-down the output devices are off and off-state hv NMOS and PMOS clamps hold the pad.

A second path of the same buffer drives pad B. It reads the receiver's bias currents, each
entering t0 to t3 and crossing a 10 kOhm rppd sense resistor to a shared return ret, as pad B on
t_k less pad A on ret, so ground drops and the return's level cancel in the difference. A ninth
gate on bus A, TG 8, puts ret on pad A while register B connects a current.

A beta-multiplier reference with an rppd resistor and a start-up branch biases both buffers
through two output pairs. Eighteen cross-coupled level shifters take the seventeen selects and
the enable from the 1.2 V logic to the 3.3 V supply. The controller goats_ctrl on the 1.2 V
logic holds two 4-bit test registers, drives one-hot selects with two clock cycles of
break-before-make and sequences power-down and wake. The block diagram below shows the signal
paths.

```
  sense0..4 ──┐   ┌─────────────┐
  ladder taps ┼──►│ mux A, 8 TG ├─ bus ──┬─► goats_buffer A ── Rs ──► pad   ──► tester, 10 pF || 1 k
  10/50/90 %  ┘   └─────────────┘        │   (core, goats_out, feedback at the pad)
                           ret ─► TG 8 ──┘ pair mode
  receiver   ──► goats_isense: t0..t3 ─ 4 x Rs ─┬─ ret ── lift ── vss
  currents                                       │
  t0..t3, ret ┐   ┌─────────────┐                │
  ladder taps ┴──►│ mux B, 8 TG ├─ busb ─► goats_buffer B ── Rs ──► pad_b ──► tester, 10 pF || 1 k
                  └──▲──────────┘
               ┌─────┴──────┐
  clk,rst_n ──►│ goats_ctrl ├─ sel[7:0], selb[7:0], sel_ret, en ─► 18 x goats_ls (1.2 V to 3.3 V)
  pd, tr_* ───►│ (1.2 V)    │        en_h, en_hb ──► goats_bias (two output pairs) ──► both cores
               └────────────┘                    └─► goats_ladder enable
```

The amplifier core goats_amp_core, from the input pairs to the Miller capacitors, is drawn in
Magic with common-centroid input pairs and simulated from its extraction, and both buffers are
instances of it. The output stage goats_out is drawn too and signed off on its own, while the
macro's runs still simulate it from its schematic. Every other analog block is a hand-written
SPICE schematic. The pictures below show the drawn core (216.9 x 231.2 um) and output stage
(189.9 x 51.9 um), rendered by `make picture`.

![goats_amp_core layout](goats_amp_core.png)

![goats_out layout](goats_out.png)

## 2 Pins

The analog macro goats_analog has the pins below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| sense0 to sense4 | analog input | VDD | sensed nodes of channels 0 to 4 of mux A |
| t0 to t3 | analog input | VDD | receiver bias currents, 5 to 100 uA each, into the sense resistors, channels 0 to 3 of mux B |
| sel0 to sel7 | input | VDDL | one-hot channel selects of mux A, high closes the channel |
| selb0 to selb7 | input | VDDL | one-hot channel selects of mux B |
| sel_ret | input | VDDL | closes TG 8, ret onto bus A |
| en | input | VDDL | enables the reference, both buffers and the ladder together |
| pad | analog output | VDD | pad A, buffered channel of mux A |
| pad_b | analog output | VDD | pad B, buffered channel of mux B |
| vdd | supply | | 3.3 V analog supply |
| vddl | supply | | 1.2 V logic supply of the level shifters' input inverters |
| vss | ground | | common ground of both supplies |

The ladder taps and ret are internal nodes of the macro. The taps reach pad A through
channels 5 to 7 of mux A and pad B through channels 5 to 7 of mux B, and ret reaches pad B
through channel 4 of mux B and pad A through TG 8. The controller goats_ctrl has the pins below.
Its sel[7:0], selb[7:0], sel_ret and en drive the macro's pins of the same names.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk | input | VDDL | 10 MHz clock, rising edge |
| rst_n | input | VDDL | asynchronous reset, active low |
| pd | input | VDDL | power-down, active high, sampled at the rising edge |
| tr_we | input | VDDL | test register write enable, sampled at the rising edge |
| tr_a | input | VDDL | register select of a write, high for register B, low for register A |
| tr_d[3:0] | input | VDDL | test register data |
| tr_q[3:0] | output | VDDL | register A read-back |
| trb_q[3:0] | output | VDDL | register B read-back |
| sel[7:0] | output | VDDL | one-hot channel selects of mux A |
| selb[7:0] | output | VDDL | one-hot channel selects of mux B |
| sel_ret | output | VDDL | TG 8, high while register B connects a current (channel 0 to 3) |
| en | output | VDDL | macro enable |
| ready | output | VDDL | high once en has been high for 32 cycles, gates every select |

## 3 Operating conditions

The macro is specified over the conditions below.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Analog supply VDD | 2.97 | 3.3 | 3.63 | V |
| Logic supply VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 10 | | MHz |
| Pad load | | 10 pF parallel 1 kOhm | | |
| Source impedance of a sense node | | 1 kOhm | | |
| Sense node level | 0 | | VDD | V |

The wake time of 32 cycles and the settling time of section 4 assume the 10 MHz clock. Every
bench that holds the pad adds an estimated 0.3 pF of pad metal to the load, because the kit's
bondpad model is empty. The phase margin is also taken with 1 pF parallel 1 kOhm.

Sign-off runs every bench at the three corners below. MOS devices take the process corner,
resistors and MIM capacitors the kit's corner in the third column.

| Corner | MOS | rppd, MIM | VDD (V) | VDDL (V) | Temperature (C) |
|---|---|---|---|---|---|
| tt | tt | typical | 3.30 | 1.20 | 27 |
| slow | ss | wcs | 2.97 | 1.08 | -40 |
| fast | ff | bcs | 3.63 | 1.32 | 125 |

Each block's shortest bench also runs once, outside CI, at the crossings that these three
leave out (ss at 125 C and 2.97 V, ff at 125 C and 2.97 V, sf and fs at -40 C with VDD of 3.63 V
and VDDL of 1.08 V, and the passives at the opposite extreme to the transistors). The document
GOATS crossings gives every figure there in section 2 and the rows missed there in section 3, and
its section 4 gives the amplifier core's shortest benches with the steered tail at four
crossings, typical devices at -40 C and 125 C among them.

The quiescent row is taken with path A on a node at mid-supply and path B on the 50% tap. The
supply current rises with the level of the nodes read, and with both paths reading near 90% of
VDD it exceeds 1.6 mA at tt. With both paths at mid-supply and no load, the supply current from
VDD over the supply and temperature ranges above is largest at the fast corner, at most 2.17 mA,
as the table below gives from `signoff sim crossings/crossings.toml quiescent --corner
fast,ff_passive_wcs,sf_cold,fs_cold,slow,ss_passive_bcs -j 2` and `make crossings-core` of
2026-12-26, with the typical figure from the sign-off run of section 4.

| Condition | MOS, VDD, temperature | Supply current, both paths at mid-supply, no load (mA) |
|---|---|---|
| tt | tt, 3.3 V, 27 C | 1.47 |
| slow | ss, 2.97 V, -40 C | 1.06 |
| fast | ff, 3.63 V, 125 C | 2.17 |
| ss_hot | ss, 2.97 V, 125 C | 1.45 |
| ff_hot_low | ff, 2.97 V, 125 C | 1.94 |
| ff_passive_wcs | ff, 3.63 V, 125 C, passives wcs | 1.64 |
| tt_cold | tt, 3.3 V, -40 C | 1.29 |
| tt_hot | tt, 3.3 V, 125 C | 1.79 |

## 4 Electrical characteristics

The tables below come from the last sign-off run of each configuration, written by `make
datasheet`. Each figure is the worst at its corner over the row's input levels and loads, as
signoff printed it. A blank cell is a corner that the row does not name. The offset figure is
the bound of mean plus or minus 3 sigma that lies farther from zero, with its sign. The view
names what the amplifier core was simulated from, since every bench that holds the core
simulates its Magic extraction while signoff words each verdict of the models configuration
"on the schematic". Every other analog block is simulated from its schematic, and the
controller runs from its source in ngspice through d_cosim in the system bench. The
model_settling row compares the real-number model with the transistors on the tap step (section
10.4). The logic rows come from Icarus and the flow rows from OpenROAD on the routed controller
(section 11). Signoff runs those two benches without corners, so their rows stand at tt. A row
that is not measured yet carries its reason from the pending list.

<!-- generated by doc/characteristics.py (make datasheet) from signoff's values.csv and report.json; edit the script, not this block -->
The following table gives the rows of `signoff run signoff/goats.toml` (signoff 1.6c, verdict PASS).

| Row | Limit | Unit | tt | slow | fast | View | Bench | Verdict |
|---|---|---|---|---|---|---|---|---|
| Gain error, slope between inputs at 10% and 90% of VDD (`gain_error`) | at most 0.1 | % | 3.38e-05 | 9.86e-05 | 0.00117 | extracted core | gain | met |
| Untrimmed input offset, \|mean\| + 3 sigma, at 10%, 50% and 90% of VDD (`offset`) | within ±12 | mV | -3.09 | -3.1 | -3.05 | extracted core, mismatch, 30 samples | offset | met |
| Stretch: untrimmed input offset, \|mean\| + 3 sigma (`offset_stretch`) | within ±6 | mV | -3.09 | -3.1 | -3.05 | extracted core, mismatch, 30 samples | offset | met (stretch) |
| -3 dB bandwidth at mid-supply (`bandwidth`) | at least 15 | MHz | 20.5 | 17.3 | 27.4 | extracted core | bandwidth | met |
| Stretch: -3 dB bandwidth at mid-supply (`bandwidth_stretch`) | at least 25 | MHz | 20.5 | 17.3 | 27.4 | extracted core | bandwidth | missed (stretch) |
| Phase margin at 10%, 50% and 90% inputs, 1 pF and 10 pF loads, each parallel 1 kOhm (`phase_margin`) | at least 55 | deg | 80.4 | 83.1 | 75.7 | extracted core | loop | met |
| Settling to 0.1% from the 10% tap to the 90% tap, from the select clock edge, break-before-make included (`settling`) | at most 1000 | ns | 423 | 451 | 369 | extracted core | system | met |
| Whole circuit reads every selected node, worst \|pad - node\| at the end of each read, typical (`function_tt`) | at most 12 | mV | 0.0291 |  |  | extracted core | system | met |
| Whole circuit reads every selected node, worst \|pad - node\| at the end of each read (`function`) | at most 12 | mV | 0.0291 | 0.029 | 0.033 | extracted core | system | met |
| Self-test read of the 10% ladder tap, pad / VDD - 0.1 (`tap_ratio_10`) | within ±0.4 | % of VDD | 0.0237 | 0.0175 | 0.0333 | extracted core | system | met |
| Self-test read of the 50% ladder tap, pad / VDD - 0.5 (`tap_ratio_50`) | within ±0.4 | % of VDD | -0.00339 | -0.00835 | 0.00124 | extracted core | system | met |
| Self-test read of the 90% ladder tap, pad / VDD - 0.9 (`tap_ratio_90`) | within ±0.4 | % of VDD | -0.0307 | -0.0344 | -0.031 | extracted core | system | met |
| Off-channel leakage into a sensed node, 125 C, fast corner (`leakage`) | at most 2 | nA |  |  | 1.78 | schematic | leakage | met |
| Quiescent current from the 3.3 V supply, no load, typical, 27 C (`quiescent`) | at most 1.6 | mA | 1.47 |  |  | extracted core | quiescent | met |
| Reference start-up from a 1 us supply ramp, to within 2% of its final current (`startup`) | at most 5 | us | 1.02 | 1.03 | 1.01 | schematic | startup | met |
| Pair reads each receiver current, worst \|(pad_b - pad_a) - (V(t_k) - V(ret))\|, and pad B alone its other nodes, typical (`pair_function_tt`) | at most 12 | mV | 0.0249 |  |  | extracted core | pair | met |
| Pair reads each receiver current, worst \|(pad_b - pad_a) - (V(t_k) - V(ret))\|, and pad B alone its other nodes (`pair_function`) | at most 12 | mV | 0.0249 | 0.026 | 0.033 | extracted core | pair | met |
| Pair settling, both pads within 0.1% of their final values, from the write's clock edge, break-before-make included (`pair_settling`) | at most 1000 | ns | 454 | 469 | 406 | extracted core | pair | met |
| Pair offset, \|mean\| + 3 sigma of pad_b - pad_a with both paths on one ladder tap (`pair_offset`) | within ±12 | mV | 5.18 | 5.17 | 5.17 | extracted core, mismatch, 30 samples | pair_offset | met |
| Real-number model against the transistors, 0.1% settling time of the 10% to 90% tap step (`model_settling`) | within ±20 | % | -3.84 | 1.63 | -1.86 | model | model | met |
| Self-checking controller bench around the model: failed checks (`logic_bench`) | at most 0 | checks | 0 |  |  | Icarus | logic | met |
| Reset test: controller output bits unknown after reset (`logic_reset`) | at most 0 | bits | 0 |  |  | Icarus | logic | met |
| Controller through the stock OpenROAD flow: routing and antenna violations (`flow_violations`) | at most 0 | violations | 0 |  |  | OpenROAD | flow | met |
| Controller worst setup slack at the slow and fast library corners, 5% derate, 10 MHz (`flow_setup`) | at least 0 | ns | 77.3 |  |  | OpenROAD | flow | met |
| Controller worst hold slack at the slow and fast library corners, 5% derate (`flow_hold`) | at least 0 | ns | 0.109 |  |  | OpenROAD | flow | met |
| Read of a node at 0 V into 10 pF parallel 1 kOhm, \|pad - node\| (`rail_low`) | at most 12 | mV | 0.366 | 0.262 | 1.15 | extracted core | rails | met |
| Read of a node at VDD - 0.25 V into 10 pF parallel 1 kOhm, \|pad - node\| (`rail_high`) | at most 12 | mV | 0.0186 | 0.0148 | 0.0392 | extracted core | rails | met |
| Read of a node at VDD into 10 pF parallel 100 kOhm, \|pad - node\| (`rail_top`) | at most 12 | mV | 0.782 | 0.772 | 0.829 | extracted core | rails | met |
| Low-frequency loop gain at 10% and 90% inputs into 10 pF parallel 1 kOhm (`loop_gain_ends`) | at least 70 | dB | 90.6 | 91 | 83.7 | extracted core | loop | met |
| Phase margin at 10%, 50% and 90% inputs into 10 pF alone, a high-impedance tester input (`phase_margin_light`) | at least 55 | deg | 68.4 | 72 | 63.2 | extracted core | loop | met |
| Stretch: -3 dB bandwidth at mid-supply at ss, 125 C, 2.97 V (`bandwidth_slow_hot`) | at least 25 | MHz |  | 28.2 |  | extracted core | bandwidth | met (stretch) |
| Level shifter latch pull-down current over pull-up current at mid-rail (`shifter_drive`) | at least 2 |  | 5.51 | 3.91 | 6.89 | schematic | shifter | met |
| Level shifter keeper hand-over level above the pulled-down side's level, so the latch flips (`shifter_keeper`) | at least 0.5 | V | 1.24 | 1.14 | 1.32 | schematic | shifter | met |
| VDD up with VDDL off, largest sense-node current, neighbours at opposite rails (`powerup_sense`) | at most 2 | nA | 0.000221 | 3.98e-06 | 0.113 | extracted core | powerup | met |
| VDD up with VDDL off, VDD current averaged from 6 to 8 us (`powerup_supply`) | at most 5 | uA | 0.0172 | 0.00353 | 0.4 | extracted core | powerup | met |
| VDD current in power-down, pad held at 0, VDD/2 and VDD through 1 kOhm (`powerdown_supply`) | at most 1 | uA | 0.0148 | 0.00713 |  | extracted core | powerdown | met |
| VDD current in power-down at the fast corner, pad held at 0, VDD/2 and VDD through 1 kOhm (`powerdown_supply_fast`) | at most 5 | uA |  |  | 0.399 | extracted core | powerdown | met |
| Real-number model against the transistors, 0.1% settling time of pair entry, each pad within 0.1% of its own final value (`model_pair_settling`) | within ±20 | % | -4.5 | -3.33 | -8.24 | model | model | met |
| Static pair read of each receiver current on fixed selects, worst \|(pad_b - pad_a) - (V(t_k) - V(ret))\| (`pair_static`) | at most 12 | mV | 0.0139 | 0.014 | 0.0193 | extracted core | isense_pair | met |
| Static reads of every channel alone on fixed selects, both pads, worst \|pad - node\| (`read_static`) | at most 12 | mV | 0.029 | 0.029 | 0.034 | extracted core | isense_pair | met |
| Whole circuit, test register read back after each of its eight writes, wrong codes (`register_readback`) | at most 0 | reads | 0 | 0 | 0 | extracted core | system | met |
| Whole circuit, test register B read back after each of its nine writes, wrong codes (`pair_register_readback`) | at most 0 | reads | 0 | 0 | 0 | extracted core | pair | met |
| Loop unity-gain frequency at 10%, 50% and 90% inputs and at the hand-over input into 10 pF parallel 1 kOhm, largest over smallest (`ugf_spread`) | at most 1.4 |  | 1.25 | 1.24 | 1.25 | extracted core | ugf_spread | met |
| Output stage idle current at 10% and 90% inputs over that at mid-supply, 10 pF alone (`idle_ratio`) | 0.7 to 1.4 |  | 1.18 | 1.21 | 0.942 | extracted core | idle | met |

The following table gives the planted faults of the same run.

| Check | Item | Status | Result |
|---|---|---|---|
| faults | startup_kick_wrong_node | pass | caught by spec:startup: 20 us (at most 5) at tt; 3 values from 20 to 20, 3 outside |
| faults | bias_resistor_short | pass | caught by spec:gain_error: 10.4931 % (at most 0.1) at slow; 3 values from 0.097322 to 10.493, 2 outside |
| faults | break_one_cycle | pass | caught by spec:logic_bench: 75 checks (at most 0) at tt |
| faults | ret_held_on_release | pass | caught by spec:logic_bench: 12 checks (at most 0) at tt |
| faults | pair_channel_wrong_node | pass | caught by spec:read_static: 54.5231 mV (at most 12) at slow; 3 values from 46.107 to 54.523, 3 outside |
| faults | sense_channels_swapped | pass | caught by spec:read_static: 726.018 mV (at most 12) at fast; 3 values from 594.03 to 726.02, 3 outside |

The following table gives the rows of `signoff run signoff/goats_core.toml` (signoff 1.6c, verdict PASS).

| Row | Limit | Unit | tt | slow | fast | View | Bench | Verdict |
|---|---|---|---|---|---|---|---|---|
| Phase margin around the drawn core at 10%, 50% and 90% inputs, 1 pF and 10 pF loads, each parallel 1 kOhm (`core_phase_margin`) | at least 55 | deg | 80.4 | 83.1 | 75.7 | extracted core | core_loop | met |
| LU.b, 20 um less the farthest distance from N+ outside a well to a substrate tie (`tie_distance`) | at least 0 | um | 15.3 |  |  | drawn core, own script | rules | met |
| Wide-metal spacing on Metal1 to Metal5 and TopMetal2, least space less the rule's, capped at 2 um (`wide_metal_space`) | at least 0 | um | 0.46 |  |  | drawn core, own script | rules | met |

The following table gives the layout checks and planted faults of the same run.

| Check | Item | Status | Result |
|---|---|---|---|
| drc | goats_amp_core | pass | no violation |
| lvs | goats_amp_core | pass | 134 devices and 11 ports match |
| pex | goats_amp_core | pass | 2724 fF and 0 resistors of wiring in build/signoff/goats_core/netlists/goats_amp_core.spice |
| faults | core_pair_drain_crossed | pass | caught by lvs:goats_amp_core: unmatched nets of the layout: net@(3.41,66.67) (2 sg13_hv_nmos source/drain, 3 sg13_hv_pmos source/drain), net@(3.25,117.37) (3 sg13_hv_pmos source/drain); unmatched nets of the schematic: fold_p2 (1 sg13_hv_nmos source/drain, 3 sg13_hv_pmos source/drain), fold_p1 (1 sg13_hv_nmos source/drain, 3 sg13_hv_pmos source/drain) |

The following table gives the rows of `signoff run signoff/goats_out.toml` (signoff 1.6c, verdict PASS).

| Row | Limit | Unit | tt | slow | fast | View | Bench | Verdict |
|---|---|---|---|---|---|---|---|---|
| Phase margin at 10%, 50% and 90% inputs, 1 pF and 10 pF loads, each parallel 1 kOhm (`out_phase_margin`) | at least 55 | deg | 83.1 | 84.7 | 80 | extracted core | out_loop | met |
| LU.b, 20 um less the farthest distance from N+ outside a well to a substrate tie (`tie_distance`) | at least 0 | um | 14.6 |  |  | drawn core, own script | rules | met |
| Wide-metal spacing on Metal1 to Metal5 and TopMetal2, least space less the rule's, capped at 2 um (`wide_metal_space`) | at least 0 | um | 0.56 |  |  | drawn core, own script | rules | met |

The following table gives the layout checks and planted faults of the same run.

| Check | Item | Status | Result |
|---|---|---|---|
| drc | goats_out | pass | no violation |
| lvs | goats_out | pass | 5 devices and 6 ports match |
| pex | goats_out | pass | 647 fF and 0 resistors of wiring in build/signoff/goats_out/netlists/goats_out.spice |
| faults | out_clamp_off_pad | pass | caught by lvs:goats_out: in the layout, port out also has 1 sg13_hv_nmos source/drain; in the layout, port pad lacks 1 sg13_hv_nmos source/drain |
<!-- end of the block generated by doc/characteristics.py -->

The loop gain and phase of the buffer at the three input levels are plotted below. The curves
come from the extracted core at tt into 10 pF parallel 1 kOhm, written by the deck
`plots/loop_curve.spice` (the loop bench's circuit) through `signoff sim plots/plots.toml
loop_curve --corner tt --at vin_frac=0.1,0.5,0.9 -j 2 --out build/plots/loop`, which `make
plots` of 2026-12-26 runs. The phase margins in the legend are those of the phase_margin row at
tt with 10 pF. The steered tail holds the unity-gain frequency at 15.0, 18.6 and 15.6 MHz at 10%,
50% and 90%, where the former core with two fixed tails crossed at about twice the ends' frequency
at mid-supply.

![Loop gain and phase at 10%, 50% and 90% of VDD](goats_loop.png)

The output noise of the buffer is not characterised.

Section 12 gives the figures that no row of this section holds, from benches outside CI: supply
rejection, bandwidth against input level, charge kicked into a sensed node, the pad's current
into a short, off isolation and the crosstalk between the two paths.

## 5 Test register and timing

The test register holds the channel and a connect bit, as listed below. tr_q shows the register
at all times.

| Bit | Name | Function |
|---|---|---|
| 3 | connect | 1 closes the channel in bits 2 to 0, 0 opens every channel |
| 2 to 0 | channel | channel number |

The channels are numbered as below.

| Channel | Node | Write code tr_d |
|---|---|---|
| 0 to 4 | sense0 to sense4 | 8 to 12 |
| 5 | 10% ladder tap | 13 |
| 6 | 50% ladder tap | 14 |
| 7 | 90% ladder tap | 15 |

A write is tr_we high at a rising clock edge, which loads tr_d into the register at that edge.
The table below gives the edge at which each event takes effect.

| Event | Effect |
|---|---|
| rst_n low | register, selects, en and ready cleared at once |
| write that changes the one-hot value | every select low at the write's edge, new select high two edges later |
| write that leaves the one-hot value | no select moves |
| pd high at an edge | ready and every select low at that edge, en low at the next edge |
| pd low at an edge | en high at the next edge |
| en high for 32 edges | ready high |
| ready high | selects follow the register from the next edge |

A write during break-before-make restarts the two-cycle gap. A write during wake loads the
register, and its select rises one edge after ready. Leaving reset with pd low raises en at the
second edge. No sequence closes a channel before the buffer has been enabled for 3.2 us.

The diagrams below follow the controller's source, rtl/goats_ctrl.sv. Inputs change at the
falling edge, and each edge is labelled above the clock. A write of channel 7 while channel 5 is
closed gives two full cycles of break-before-make.

```
edge        E-1     E       E+1     E+2     E+3
clk         /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
tr_we       ____/‾‾‾‾‾‾‾\___________________________
tr_d        ====X 1111  X===========================
tr_q        1101    X 1111
sel[5]      ‾‾‾‾‾‾‾‾\_______________________________
sel[7]      ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                    |<- 2 cycles -->|
```

In power-down the selects open at the first edge that sees pd high and en falls one edge later,
so the buffer is still biased while the channel opens.

```
edge        P-1     P       P+1     P+2
clk         /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
pd          ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sel[7]      ‾‾‾‾‾‾‾‾\_______________________
ready       ‾‾‾‾‾‾‾‾\_______________________
en          ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
```

On wake en rises first, ready follows 32 cycles later, and the select held in the register
closes one edge after ready.

```
edge        W-1     W       W+1     W+2      W+32    W+33    W+34
clk         /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\_//_/‾‾‾\___/‾‾‾\___/‾‾‾\___
pd          ‾‾‾‾\_________________________//_________________________
en          ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾//‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ready       ______________________________//_________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sel[7]      ______________________________//_________________/‾‾‾‾‾‾‾
```

The system bench reads the register back through tr_q after each of its eight writes, and the
register_readback row of section 4 counts the codes that differ from the one written.

## 6 Power-up and power-down

rst_n must stay low until both VDD and VDDL are valid. The normal order is VDDL first, then VDD,
then rst_n released with pd high. The reset holds every select and en low, so the level
shifters come up with every channel open and the reference, buffer and ladder off. pd then
falls, and the first write may follow at once, since its select waits for ready.

VDD may also rise before VDDL. Each level shifter's latch is then tipped to its off state by two
MOS capacitors as VDD rises, and two weak cross-coupled NMOS keepers hold it there while VDDL is
absent. Every transmission gate stays off and the macro stays disabled. The rows powerup_sense
(current into a sense node, neighbours at opposite rails) and powerup_supply (VDD current) of
section 4 hold this state at every corner.

While the macro is disabled (en low, which follows one edge after pd rises) the output devices
are off and the pad is left to the off-state clamps, so the tester or another macro on the line
may hold the pad anywhere between VSS and VDD. The power-down switches pull both output gates and
both class-AB gates to their rails, so neither the output stage nor the class-AB control
conducts. The rows powerdown_supply and powerdown_supply_fast of section 4 hold the VDD current
with the pad held at 0, VDD/2 and VDD through 1 kOhm. The pad must not be driven beyond the
rails, because the clamps' drain junctions then conduct. Driving the pad while VDD is off has not
been simulated.

## 7 Readable range and device rating

The readable range into 1 kOhm is 0 V to VDD - 0.25 V. Above about 92% of VDD the output PMOS
runs out of overdrive while it sources the load current through the series resistor, so a higher
node cannot be read into 1 kOhm within 12 mV. Into a light load (100 kOhm) the range reaches VDD.
The table below lists the rows that read nodes at the ends of the range and inside it, each
within 12 mV.

| Node level | Load | Row of section 4 |
|---|---|---|
| 0 V | 10 pF parallel 1 kOhm | rail_low |
| 10% to 90% of VDD, eight nodes | 10 pF parallel 1 kOhm | function_tt, function |
| 10% and 90% of VDD, slope | 10 pF parallel 1 kOhm | gain_error |
| VDD - 0.25 V | 10 pF parallel 1 kOhm | rail_high |
| VDD | 10 pF parallel 100 kOhm | rail_top |

The kit rates hv devices for a gate voltage of 3.3 V, the NMOS at L of 0.6 um or more and the
PMOS at L of 0.5 um or more. The supply reaches 3.63 V, 10% above that rating. Every hv NMOS of
the macro has L of 0.6 um or more and every hv PMOS L of 0.5 um or more, as read from the cell
netlists and from the core's extracted netlist of the sign-off run. The only thin-oxide devices
of the macro are the level shifters' input inverters, which sit on VDDL.

## 8 Self-test with the ladder taps

The ladder is ten equal rppd units of 10 kOhm between an enable switch at each end, so its taps
sit at 10%, 50% and 90% of VDD whatever the supply. The enable switches add about 30 to 45 Ohm
to each end, which raises the 10% tap and lowers the 90% tap by about 0.02 to 0.03% of VDD (Mux,
level shifter and ladder, section 3). The tester reads the three taps as follows.

1. Hold rst_n low until VDD and VDDL are valid, then release it with pd high.
2. Take pd low. en rises one edge later.
3. Measure VDD at the macro, since every tap is a fraction of it.
4. Write 14 (50% tap) and read the pad no earlier than 1 us after the write's clock edge.
5. Write 13 (10% tap) and read the pad no earlier than 1 us after the write's clock edge.
6. Write 15 (90% tap) and read the pad no earlier than 1 us after the write's clock edge.

The select of the first write after wake closes one edge after ready, 34 edges after the edge
that samples pd low, so the first read comes no earlier than 1 us after that, about 4.5 us after
pd falls at 10 MHz. The step from the 10% tap to the 90% tap is the one that the settling row of
section 4 times, from the write's clock edge with break-before-make included. Each read must lie
within 0.4% of VDD of its tap's fraction, as the tap_ratio rows of section 4 require. A single
sample of the pad carries wideband noise, so the tester averages each read or limits its
bandwidth.

The table below gives the expected pad voltage of each tap and its limits at the three supplies.
The design value is the tap's fraction of VDD, and the limits are 0.4% of VDD either side of it.
The simulated pad voltage comes from the whole circuit at tt (27 C) with the extracted core,
from `signoff sim signoff/goats.toml system --corner tt --at vdd=2.97,3.3,3.63 -j 3 --out
build/taps` of 2026-12-25, read at the end of each read window.

| VDD (V) | Tap | Design value (V) | Lower limit (V) | Upper limit (V) | Simulated pad at tt (V) | Ratio error (% of VDD) |
|---|---|---|---|---|---|---|
| 2.97 | 10% | 0.2970 | 0.2851 | 0.3089 | 0.29766 | +0.022 |
| 2.97 | 50% | 1.4850 | 1.4731 | 1.4969 | 1.48489 | -0.004 |
| 2.97 | 90% | 2.6730 | 2.6611 | 2.6849 | 2.67203 | -0.033 |
| 3.30 | 10% | 0.3300 | 0.3168 | 0.3432 | 0.33070 | +0.021 |
| 3.30 | 50% | 1.6500 | 1.6368 | 1.6632 | 1.64989 | -0.003 |
| 3.30 | 90% | 2.9700 | 2.9568 | 2.9832 | 2.96900 | -0.030 |
| 3.63 | 10% | 0.3630 | 0.3485 | 0.3775 | 0.36375 | +0.021 |
| 3.63 | 50% | 1.8150 | 1.8005 | 1.8295 | 1.81490 | -0.003 |
| 3.63 | 90% | 3.2670 | 3.2525 | 3.2815 | 3.26597 | -0.028 |

The three reads P10, P50 and P90 give the path's slope s and offset o, taken as a straight line
through the 10% and 90% reads, and the residual r of the 50% read from that line.

    s = (P90 - P10) / (0.8 VDD)
    o = (9 P10 - P90) / 8
    r = P50 - (P10 + P90) / 2

An offset shifts all three reads by the same voltage, so it appears in o alone. A gain error
grows with the level, so it appears in s and moves the 90% read about nine times as far as the
10% read. A fault at one channel or at the ladder's middle shows in r. The ladder's own end
error compresses the taps towards mid-supply, so a sound path reads s slightly below 1 and o
slightly above 0. In the runs above s - 1 is -0.069%, -0.064% and -0.061% at 2.97, 3.3 and
3.63 V, o is 0.87, 0.91 and 0.97 mV, and r is 0.04 mV, computed from the printed pad voltages.
The taps therefore check the path to the tap_ratio limits and not to the gain_error row, which
the gain bench holds with sources at exactly 10% and 90% of VDD. A VDD at the macro that differs
from the value used in the ratios looks exactly like a gain error, which is why step 3 measures
it.

The table below lists the patterns that point to a fault.

| Reads | Likely cause |
|---|---|
| all three near 0 V | no output, because the buffer is disabled (pd high, rst_n low, VDDL absent) or the path to the pad is broken, so the 1 kOhm load pulls the pad down |
| all three equal at another level | no channel closes and the bus holds its last level, or the buffer output is stuck |
| each read off by the same voltage | offset in the buffer |
| error growing with the level | gain error in the buffer or its feedback, or VDD measured wrongly |
| 10% and 50% right, 90% low | the output stage cannot source the load (weak output PMOS or high series resistance), since the 90% tap lies below VDD - 0.25 V at every supply |
| reads in the wrong order, for example the 10% write giving the 50% level | crossed selects or register bits, told apart by tr_q |
| 10% near 0 V, 90% near the upper swing limit | an open ladder unit |
| all three taps at one rail while sense nodes read correctly | a ladder enable switch stuck off |

## 9 Receiver current read

### 9.1 What the pair reads

Each of the receiver's four bias currents enters t0 to t3 from the receiver's own mirror and
crosses one rppd sense resistor Rs to the shared return ret, which a diode-connected hv NMOS
lifts off VSS. The voltage across the resistor is the current times Rs, as below.

    V(t_k) - V(ret) = I_k x Rs

Pad B reads t_k through mux B while pad A reads ret through TG 8, so the tester takes pad B less
pad A, and the drop in the ground between macro and tester, the level of ret and the tester's own
ground offset cancel in the difference. Rs is the ladder's unit, rppd 2 x 77 um, 10 kOhm
nominal. The four resistors match far better than their absolute value (the read's sigma over
the mismatch samples is 0.13% of its value at every corner), so the ratio of two currents is
read to the buffers' error while each current itself carries Rs's spread. The table below gives
Rs as the read of V(t0) - V(ret) at 100 uA divided by that current, over the mismatch samples of
`signoff sim mismatch/pair_read.toml pair_read --corner tt,slow,fast --at i_read=5u,20u,50u,100u -j 2`
of 2026-12-26 (30 samples a corner) and of
`signoff sim mismatch/pair_read.toml pair_read --corner tt --at temp=-40,27,125 --at i_read=100u --samples 3 -j 2`
of the same day (3 samples a temperature).

| Corner | rppd | Temperature (C) | Rs (kOhm) |
|---|---|---|---|
| tt | typical | -40 | 9.880 to 9.910 |
| tt | typical | 27 | 9.972 to 10.018 |
| tt | typical | 125 | 10.173 to 10.205 |
| slow | wcs | -40 | 10.863 to 10.913 |
| fast | bcs | 125 | 9.158 to 9.200 |

Rs thus rises by 3% from -40 C to 125 C, and the slow and fast corners lie 8.9% above and 8.2%
below its typical value at 27 C, their temperatures included.
A current is known to that spread unless Rs is measured on the part, while the read of I x Rs
itself carries only the errors of section 9.4.

ret sits between 0.43 V (20 uA in all at the fast corner) and 0.85 V (400 uA in all at the slow
corner), so both ends of every resistor stay inside the readable range of section 7 (Mux, level
shifter and ladder, section 4). The receiver's currents must be on during a read. With no
current the lift is off and ret sinks towards VSS at high impedance, so neither pad reads a
defined level.

### 9.2 Register B

A write with tr_a high loads register B, and trb_q shows it at all times. Its bits are those of
register A (section 5), and the table below gives what each value connects.

| Write code tr_d (tr_a high) | Bus A, pad A | Bus B, pad B |
|---|---|---|
| 0 to 7 | register A's channel | open |
| 8 to 11 | ret through TG 8, the pair mode | t0 to t3 |
| 12 | register A's channel | ret |
| 13 to 15 | register A's channel | 10%, 50% and 90% ladder taps |

Each bus has its own break-before-make of two cycles, with the event table of section 5. At pair
entry register A's select falls at the write's edge and sel_ret rises two edges later, with
pad B's new select. A write from one current to the next leaves sel_ret closed and moves bus B
alone. A write that leaves the pair mode opens sel_ret at its edge and closes register A's
channel two edges later, whether register A was written meanwhile or not. pd, reset and ready
act on register B's selects as on register A's.

### 9.3 Tester procedure

The pair read takes one settling window and reads both pads at once, so a change of ret between
reads does not enter it. The two reads of pad B take two windows and need ret to hold still
between them, but cancel pad B's own offset, and are the more accurate at every current of
section 9.4. The tester reads a receiver current by the pair as follows.

1. Hold rst_n low until VDD and VDDL are valid, release it with pd high, then take pd low, as in
   section 8.
2. Turn on the receiver's bias currents and leave them on through the reads.
3. Write register B (tr_a high) with 8 + k for current k, for example 8 for t0.
4. Wait at least 1 us after the write's clock edge, then read pad A and pad B, at the same time
   where the tester can. I_k x Rs is pad B less pad A.
5. For the next current write 8 + k again and wait 1 us. Only pad B moves.
6. Write register B with 0 to leave the pair mode. Pad A returns to register A's channel.

The two reads of pad B go as follows, after steps 1 and 2 above.

1. Write register B with 8 + k and wait at least 1 us after the write's clock edge. Read pad B
   as P_t.
2. Write register B with 12 and wait at least 1 us. Read pad B as P_r.
3. I_k x Rs is P_t less P_r.

The first select after wake closes one edge after ready, 34 edges after the edge that samples pd
low, so the first read comes no earlier than 1 us after that. The pair_settling row of section 4
times pair entry from pad A on sense0 at 90% of VDD to both pads within 0.1% of their final
values, at most 469 ns over the corners. The step of pad B from t_k to ret is at most the
1.09 V of the 100 uA read at the slow corner, smaller than the 10% to 90% step that the settling row
times within 451 ns, and was not timed on its own.

### 9.4 Read error

The table below gives the error of each method against V(t0) - V(ret), as |mean| + 3 sigma over
30 mismatch samples of the extracted cores at each corner, in mV, from the first run of section
9.1 (`make pair-mismatch` of 2026-12-26, deck `mismatch/pair_read.spice`), on the core of section
4. Each sample reads t0 by both methods at DC while t1 to t3 carry 20, 50 and 100 uA, and the
table was printed by `plots/pair_plots.py` from that run's values, with the two reads' figures
under 0.1 mV given to the third decimal from the same values.

| Current (uA) | Method | tt | slow | fast |
|---|---|---|---|---|
| 5 | pair, pad B less pad A | 2.60 | 2.50 | 2.67 |
| 5 | two reads of pad B | 0.003 | 0.003 | 0.004 |
| 20 | pair, pad B less pad A | 2.60 | 2.50 | 2.67 |
| 20 | two reads of pad B | 0.009 | 0.018 | 0.012 |
| 50 | pair, pad B less pad A | 2.62 | 2.63 | 2.68 |
| 50 | two reads of pad B | 0.13 | 1.70 | 0.036 |
| 100 | pair, pad B less pad A | 3.40 | 3.45 | 2.56 |
| 100 | two reads of pad B | 2.92 | 2.94 | 1.68 |

The pair's error is the difference of the two buffers' offsets. While t_k lies below the hand-over
of the input stage (Amplifier, section 12), both buffers read on their PMOS pairs alone and the
error holds at 2.5 to 2.7 mV, 4.6 to 5.8% of the 46 to 54 mV read at 5 uA. At 100 uA t_k lies
about 1 V above ret, past the hand-over at tt and slow, so pad B reads on its NMOS pair while pad
A stays on its PMOS pair, and the error rises to 3.4 to 3.5 mV, 0.31 to 0.35% of the read. The two
reads of pad B lose only the change of pad B's offset between t_k and ret. Below the hand-over the
same PMOS pair reads both levels with the NMOS pair's tail held off, and the error stays under
0.02 mV. Where t_k reaches the hand-over, at 50 uA at slow and at 100 uA at every corner, pad B
reads the two levels on different pairs and the error rises to 1.7 to 2.9 mV, still under the
pair's. Both methods lie within the 12 mV that the run's rows hold them to at every point. The
plot below shows the table.

![Receiver current read error against current, both methods](goats_pair_error.png)

The plot below shows both pads through the four pair reads of the pair bench at tt, from
`signoff sim signoff/goats.toml pair --corner tt -j 1` of 2026-12-26 on the core of section 4,
drawn by `make pair-plots` from the bench's curves with `plots/pair_plots.py`. Register A holds sense0 at 90% of VDD until
register B enters the pair mode at 7 us, and pad B reads about 1.45 V until then, with its bus
open. The lower panel gives pad B less pad A against V(t_k) - V(ret), which the bench holds within
0.025 mV at the end of each read (pair_function_tt).

![Both pads through the pair reads of 5, 20, 50 and 100 uA at tt](goats_pair_read.png)

### 9.5 Self-test on path B

Pad B reads the three ladder taps as pad A does. The tester writes register B with 13, 14 and
15 and reads pad B no earlier than 1 us after each write, with the limits and the three
equations of section 8. Register B on 12 reads ret alone. The pair bench reads ret and the three
taps on pad B after its pair reads, and pair_function holds each within 12 mV (0.166 mV worst,
fast). Writing register A and register B with the same tap puts both pads on it, so pad B less
pad A is then the pair's own offset, which the pair_offset row of section 4 holds within 12 mV
(5.41 mV worst, at the 10% tap).

## 10 Real-number model

### 10.1 Scope

The real-number model goats_model (`model/goats_model.sv`) describes both paths into their
pads, each into 10 pF parallel 1 kOhm: path A (mux A, TG 8, buffer A, pad A) and path B (mux B,
buffer B, pad B). It serves runs too long for the transistors, such as the DC sweeps of section
10.5 and the controller's testbench of section 11. It is written in SystemVerilog with real
ports, runs in Icarus Verilog 13 under `iverilog -g2012`, and advances on a 1 ns step in 20
substeps of 50 ps. The table below lists what it carries, on each path with that path's own
parameters. The design note Real-number model gives the equations in section 2.

| Effect | Model |
|---|---|
| Select path | turn-on and turn-off delay from each of the seventeen selects to its switch, with TG 8's own; a select that changes back first cancels the pending change |
| Bus | charged by each closed channel through its source resistance and the transmission gate's on-resistance, into the bus capacitance, and holding its charge while no channel is closed; t0 to t3 and ret behind the sense resistor and the lift |
| DC transfer | offset and gain, a straight line between the two clipping levels |
| Slew | rising and falling rates with both input pairs and with one pair alone, changing at a split level |
| Small signal | two-pole loop with the unity-gain frequency and phase margin of the level where a step ends |
| Slow tail | one slow pole after a step, with a fitted amplitude after a rise and a measured one after a fall |
| Clipping | pad held between swing_low_v and VDD - headroom_high_v |
| Disabled | both output stages off, each pad discharged through its load |

The model does not carry the following, so a figure that depends on them must come from the
transistors.

1. The disturbance of the bus by the buffer's input while the pad slews, and the overshoot and
   undershoot of the pad after the slew that follow it (Real-number model, section 10). The model
   is judged on the settling time of the tap step and of pair entry, and its waveform differs
   from the transistors' between the end of the slew and that time (section 10.4).
2. The fall of the bus during break-before-make. In the transistor runs of section 10.4 the bus,
   and the pad with it, falls by 46 mV at tt, 39 mV at slow and 52 mV at fast while no channel is
   closed, where the model's bus holds its level.
3. The curvature of the transfer near the rails. The DC transfer is a straight line up to the
   clipping levels, so the linearity of section 10.5 is that of the model and not of the
   transistors, which the rows rail_low, rail_high and rail_top of section 4 hold.
4. Mismatch and noise. Temperature and supply enter only through each corner's parameters, and
   each path's offset is that of nominal devices, so the pair's offset with mismatch comes from
   the pair_offset row.
5. The charge that a closing switch dumps into ret or t0 to t3, and the lift's recovery from it.
   Those inputs are ideal voltages behind their small-signal resistances at the pair bench's
   currents.

### 10.2 Ports and parameters

The model has the ports below.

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

The parameters are read at time zero from the file named by the plusarg `+parameters=FILE`,
one `name = value` a line, with `#` starting a comment. An unknown, missing or repeated name or
an unreadable line stops the run with `$fatal`. Path B's parameters carry the prefix `b_`, and
the TG, ladder and goats_isense figures are shared. Without the plusarg the model takes its
built-in defaults, which are the tt column below.

The model bench `model` of the sign-off configuration writes the file `parameters.txt` into its
run folder at each corner, from block simulations of that corner with the extracted core and
every other block as schematic, buffer B on the bias block's second output pair beside buffer A.
The table below gives the parameters of the model bench in `signoff run signoff/goats.toml
--release` of 2026-12-26, on the steered-tail core, with the circuit each comes from. Where path
B's value differs from path A's in the fourth digit, the cell gives path A's, then path B's. The
design note Real-number model gives the decks and measures in section 3.

| Parameter | Unit | Source | tt | slow | fast |
|---|---|---|---|---|---|
| t_on_ns, t_off_ns | ns | whole macro, tap step (A) and pair entry (B) | 0.827, 4.085; 0.806, 3.969 | 1.169, 4.429; 1.148, 4.310 | 0.720, 4.401; 0.702, 4.272 |
| t_on_ret_ns, t_off_ret_ns | ns | whole macro, pair entry | 0.810, 4.086 | 1.149, 4.408 | 0.710, 4.404 |
| r_tap10_ohm, r_tap50_ohm, r_tap90_ohm | Ohm | ladder, tap impedance at 1 kHz | 9012, 24980, 9017 | 9812, 27212, 9826 | 8285, 22945, 8282 |
| r_tg_10_ohm, r_tg_50_ohm, r_tg_90_ohm | Ohm | one transmission gate at 10%, 50% and 90% of VDD | 529, 1263, 12922 | 449, 1260, 13417 | 655, 1433, 13766 |
| r_top_ohm, r_return_ohm | Ohm | goats_isense in the macro, 5 to 100 uA, impedance at 1 kHz | 10389, 404 | 11241, 363 | 9657, 487 |
| c_bus_pf | pF | whole macro, bus pole (A, then B) | 0.490; 0.482 | 0.496; 0.417 | 0.480; 0.542 |
| offset_mv | mV | each buffer, DC sweep | -0.0105 | -0.0104 | -0.0103 |
| gain |  | each buffer, DC sweep | 1.000000 | 1.000001 | 0.999988 |
| swing_low_v, headroom_high_v | V | each buffer, DC sweep | 0.000366, 0.0757 | 0.000262, 0.0749 | 0.00115, 0.0771 |
| ugf_10_mhz, ugf_50_mhz, ugf_90_mhz | MHz | loop bench circuit, 10 pF | 15.0, 18.6, 15.6 | 13.0, 16.1, 13.7 | 17.3, 21.1, 16.9 |
| pm_10_deg, pm_50_deg, pm_90_deg | deg | loop bench circuit, 10 pF | 81.9, 84.3, 80.4 | 83.1, 87.3, 83.9 | 79.2, 77.6, 75.7 |
| sr_rise_vus, sr_rise_single_vus | V/us | each buffer, 10% to 90% step | 14.5, 14.6 | 11.3, 10.4 | 23.9, 26.8 |
| split_rise_v | V | each buffer, 10% to 90% step | 1.501 | 1.353 | 1.666 |
| sr_fall_vus, sr_fall_single_vus | V/us | each buffer, 90% to 10% step | 12.1, 11.2 | 8.1, 7.7 | 20.2, 17.9 |
| split_fall_v | V | each buffer, 90% to 10% step | 1.787 | 1.614 | 1.950 |
| tail_ns | ns | each buffer, fit to the rising step's tail, or to the falling step's where the rise leaves none | 91.4 | 92.9 | 52.8 |
| tail_fraction |  | fitted so that the model's large step settles with the transistors' | 0 | 0.00699; 0.00702 | 0.0156; 0.0155 |
| tail_fall_fraction |  | fit to the falling step's tail, as measured | 0.00234 | 0.00423 | 0.00131 |

r_sense_ohm (1000), r_load_ohm (1000) and c_load_pf (10.34, with 0.3 pF of pad metal and 40 fF of
route) are the bench's constants at every corner, on both paths.

### 10.3 Use in a long run

A testbench instantiates goats_model with the ports of section 10.2 and declares
`timescale 1ns / 1ps` as the model does. It is compiled with the model's source and run with the
parameter file of the wanted corner, for example as follows.

    iverilog -g2012 -o build/sweep.vvp SWEEP.sv model/goats_model.sv
    vvp -n build/sweep.vvp +parameters=build/model/spec/model/slow/parameters.txt

The linearity sweeps `model/linearity.sv` of section 10.5 and the model runs of the model bench
(`model/tap_step.sv` with the controller's own source, `model/pair_step.sv` with fixed selects)
are built this way. The path A sweep at tt covers 332 us of simulated time in 3301 steps.

### 10.4 Agreement with the transistors

The model bench runs the 10% to 90% tap step of the system bench on the transistors, with the
selects timed as the controller drives them in the system bench, and on the model with the
controller's own source. It also runs pair entry: pad A leaves sense0 at 90% of VDD for ret
through TG 8 while pad B leaves the 90% tap for t0 at 5 uA, the pair bench's first and longest
read, on the whole macro with fixed selects and on the model with the same selects. Each pad of
the pair is held within 0.1% of its own final value, as in the pair_settling row. It compares the
0.1% settling times from the select clock edge. settle_error_pct and pair_settle_error_pct are
100 x (model - transistors) / transistors, and the limit is 20% either way. The table below gives
the figures of `signoff run signoff/goats.toml --release` of 2026-12-26, on the steered-tail core
after the crossing changes of the amplifier note.

| Figure | tt | slow | fast |
|---|---|---|---|
| Tap step, transistors (ns) | 421.0 | 451.9 | 368.2 |
| Tap step, model (ns) | 404.8 | 459.3 | 361.3 |
| settle_error_pct | -3.84 | +1.63 | -1.86 |
| Pair entry, transistors (ns) | 458.6 | 500.4 | 408.6 |
| Pair entry, model (ns) | 438.0 | 483.8 | 374.9 |
| pair_settle_error_pct | -4.50 | -3.33 | -8.24 |

The plot below shows the tap step at the three corners, drawn by `make plots` of 2026-12-26 from
the transistor waveform (tap.txt) and the model's trace (model_trace.txt) in each corner's run
folder of `signoff sim signoff/goats.toml model --corner tt,slow,fast -j 3 --out build/model`,
whose settling times are those of the table. The upper row gives the pad, the lower row the pad
less its final value with the 0.1% band shaded, and the dotted lines mark both settling times.
The transistor curves come from the whole macro with the extracted core and every other block as
schematic, the dashed curves from the model. The transistors overshoot the band at tt and fast
and come back into it after the model, which approaches from below, so the model settles 16 ns
early at tt and 7 ns early at fast, inside the limit. Pair entry agreed only once the tail after
a fall was taken as measured: with the rising step's fitted amplitude the model settled 63% late
at fast on an earlier core (Real-number model, section 6).

![10% to 90% tap step, transistors and model, at tt, slow and fast](goats_tap_step.png)

### 10.5 DC linearity

`make linearity` runs the model bench at the three corners as in section 10.2, then sweeps
path A of the model from 0 V to VDD in 1 mV steps with each corner's parameters, holding each
step for 100 ns before the pad is read, sweeps the pair over one receiver current, and writes
the generated table Model DC linearity. Its sweeps were last run by `make plots` of 2026-12-26,
on the model runs of `signoff sim signoff/goats.toml model --corner tt,slow,fast -j 3 --out
build/model` with the core of section 4. The table below repeats path A's figures. The integral
nonlinearity (INL) is the largest departure from the least-squares line over the readable
range, 0 V to VDD - 0.25 V, and again from 10 mV up. A clipping input is the one beyond which the
pad leaves that line by more than 1 mV.

| Corner | INL, 0 V to VDD - 0.25 V (uV) | INL from 10 mV (uV) | Gain error (%) | Offset (mV) | Low clip, input (V) | High clip, input (V) | Highest pad (V) |
|---|---|---|---|---|---|---|---|
| tt | +375.0 | -0.02 | 0.00003 | -0.0105 | none | 3.226 | 3.2243 |
| slow | +277.2 | -0.24 | 0.00008 | -0.0145 | none | 2.897 | 2.8951 |
| fast | +1143.1 | -0.20 | 0.00119 | -0.0136 | 0.000 | 3.554 | 3.5529 |

The plot below shows the pad less the least-squares line over the full sweep, from 0 V to VDD,
at the three corners, drawn by `make plots` from the sweep data that `make linearity` leaves in
build/model. The scale is logarithmic above 1 uV either side of zero, and the right panel
enlarges the first 20 mV. The INL over the readable range is set by the low clip, since the pad
cannot fall below swing_low_v (0.37 mV at tt, 1.15 mV at fast). From 10 mV to VDD - 0.25 V the
curve stays within 0.6 uV of the line at tt and slow. At fast the first 2 mV tilt the line, so
the curve lies between -1.7 and +0.6 uV there, while a line fitted from 10 mV up leaves under
0.25 uV (the INL from 10 mV). What remains is the residue of each step's settling on a straight
transfer. Above the high clip the pad holds at VDD - headroom_high_v, 75 to 77 mV under VDD.
These are figures of the model. The gain error agrees within 0.00002% with the gain_error row of
section 4 (0.00003%, 0.00010% and 0.00117%), which the gain bench measures on the transistors.

![Model DC linearity error from 0 V to VDD at tt, slow and fast](goats_linearity.png)

The pair sweep reads t0 on pad B and ret on pad A through TG 8 while one receiver current into
t0 steps by 1 uA from zero until t0 reaches VDD - 0.25 V, with t0 and ret following a transistor
sweep of goats_isense at the corner, so both ends move, and each step held 500 ns. The error is
(pad B - pad A) less (t0 - ret), and the INL the largest departure of pad B - pad A from its own
least-squares line against t0 - ret. The table below repeats its figures from the same record.

| Corner | Last current (uA) | t0 there (V) | ret there (V) | Worst error (uV) | INL (uV) | Error at 5, 20, 50 and 100 uA (uV) |
|---|---|---|---|---|---|---|
| tt | 233 | 3.049 | 0.722 | -0.8 | +0.00 | -0.02, -0.07, -0.17, -0.34 |
| slow | 177 | 2.716 | 0.790 | -1.6 | -1.21 | -0.38, -0.21, +0.12, +0.65 |
| fast | 300 | 3.377 | 0.626 | -32.3 | -0.04 | -0.55, -2.17, -5.40, -10.78 |

Both buffers of the model carry nominal offsets that nearly cancel, so the pair's error here is
the gain error times t0 - ret, far below the pair's error with mismatch in section 9.4.

## 11 Controller verification and implementation

The controller goats_ctrl (`rtl/goats_ctrl.sv`) is verified in Icarus Verilog 13 by a
self-checking testbench around the real-number model of both paths and by a reset test, and is
implemented through the kit's stock OpenROAD flow. The design note Controller verification and
implementation holds the detail. The testbench and reset test figures below come from
`signoff sim signoff/goats.toml logic --corner tt` of 2026-12-26, which `make logic` runs. The
flow figures come from `signoff sim signoff/goats.toml flow --corner tt -j 1` of the same day,
which `make flow` runs, here with the flow held to two cores (MAKEFLAGS=NUM_CORES=2). Signoff
runs both benches without corners, so their rows of section 4 stand at tt.

### 11.1 Self-checking testbench

The testbench `tests/logic/goats_ctrl_tb.sv` drives the controller from a 10 MHz clock and feeds
all seventeen selects and the enable into the model with its built-in tt parameters. The eight
nodes sit at distinct fractions of VDD, t0 to t3 33 mV apart and ret at least 165 mV from every
other input, so a wrong channel on either bus reads well outside 12 mV. Three kinds of check run.

1. An edge monitor compares sel, sel_ret, selb, tr_q, trb_q, en and ready after every rising
   edge with a cycle reference. The reference holds its own two registers, wake count and
   break-before-make count for each bus, built from the event table of section 5 and the
   register B table of section 9.2.
2. A bus monitor checks every 1 ns that no two selects of one bus are high together, and that at
   most one switch of each bus conducts in the model. On bus A that includes TG 8.
3. A directed sequence times every event of sections 5 and 9.2, and reads both pads 2 us after
   each select. The special cases are a write during break-before-make, pd after a write, a
   write of either register during wake and at the edge that sets ready, pair entry and exit, a
   write of register A in the pair mode, each register written inside the other's
   break-before-make, writes on consecutive edges to one register and alternating, power-down
   and wake with the pair mode held, and reset in a read and from the pair mode.

The sequence covers 127.65 us, and a group of checks that never runs counts as a failure. The
table below gives the figures of the run.

| Figure | Value | Limit | Row of section 4 |
|---|---|---|---|
| Checks run | 263,588 in 31 groups | | |
| failures | 0 | 0 | logic_bench |
| Largest \|pad A - source\| at the 28 reads | 0.048 mV | | |
| Largest \|pad B - source\| at the 16 reads | 0.048 mV | | |
| Largest \|(pad B - pad A) - (t_k - ret)\| at the 9 pair reads | 0.013 mV | | |

### 11.2 Reset test

The reset test `tests/logic/goats_reset_tb.sv` holds the controller alone in reset from an
unknown state with no clock, then for four clock cycles, and releases it between edges with pd
high. It then wakes, enters the pair mode and takes an asynchronous reset between edges. It
samples the 27 output bits (trb_q, tr_q, selb, sel, sel_ret, en and ready) sixteen times and
counts every bit found unknown. The run gave `unknown_outputs = 0` (limit 0, row logic_reset).

### 11.3 Planted logic faults

Two deliberate test bugs are expected to fail the row logic_bench, each as a `[[fault]]` of the
configuration. `tests/faults/break_one_cycle.patch` loads bus A's break-before-make count with 1
instead of 2, so a new select rises one cycle after its write.
`tests/faults/ret_held_on_release.patch` keeps sel_ret high at the edge of a write that changes
bus A, so on release from the pair mode TG 8 opens one edge late. The table below gives the
testbench's failed checks on a copy of `rtl/`, `model/` and `tests/logic/` with each patch
applied, from `sh tests/logic/run.sh` in the copy, as `tests/test_logic.py` runs it.

| Group | break_one_cycle | ret_held_on_release |
|---|---|---|
| select_sequence | 26 | 4 |
| break_gap | 34 | 0 |
| write_opens | 0 | 4 |
| path_b_idle | 0 | 1 |
| pd_in_break, write_in_wake, restart_gap | 1, 2, 2 | 0, 0, 0 |
| pair_entry, pair_exit, pair_in_break, back_to_back | 1, 2, 4, 3 | 0, 1, 1, 1 |
| failures | 75 | 12 |

In both faults the switches of a bus never overlap, so bus_overlap does not fire, and the select
checks catch them. The reset test has its own planted case, `tests/faults/register_not_reset.patch`,
which takes the reset off register A and which `tests/test_logic.py` applies under `make test`.
On a copy the reset test prints `unknown_outputs = 4` and names tr_q[0] to tr_q[3].

### 11.4 Routed controller

`flow/run.sh` runs the kit's stock OpenROAD flow to its finish target on platform ihp-sg13g2,
with a 100 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the
platform, and a timing derate of 0.95 early and 1.05 late on cells and nets. `flow/figures.py`
reads the routing violations and the worst slack of each corner from the flow's reports, with
parasitics extracted by OpenRCX. The table below gives the figures of the run.

| Figure | slow | fast | Worst | Limit | Row of section 4 |
|---|---|---|---|---|---|
| Setup slack (ns) | 77.268 | 78.797 | 77.268 | at least 0 | flow_setup |
| Hold slack (ns) | 0.337 | 0.109 | 0.109 | at least 0 | flow_hold |
| Routing DRC and antenna violations | | | 0 | 0 | flow_violations |

The routed block has the size below, from the flow's final report of the same run.

| Figure | Value |
|---|---|
| Die | 158.5 x 158.5 um (25,124 um2) |
| Core | 14,864 um2, cells at 34% (4,991 um2) |
| Cells without fill | 354 (37 flip-flops, 234 gates, 17 inverters, 9 clock buffers, 57 buffers) |
| Fill cells | 2,780 |

The picture below shows the routed block, rendered from the flow's GDS by `make flow-picture`.

![goats_ctrl routed](goats_ctrl.png)

## 12 Further characteristics

The figures of this section describe path A beyond the rows of section 4. Each comes from a deck
in `characterisation/`, run through `characterisation/characterisation.toml`, which includes the
sign-off configuration, so the amplifier core is simulated from its extraction and every other
block from its schematic at the three corners of section 3, outside CI. Sources are 1 kOhm and
the pad carries 10 pF parallel 1 kOhm plus 0.3 pF of pad metal unless a subsection says
otherwise. The design note Characterisation gives the decks, the measures and the causes. That
configuration holds three rows whose limits the plan sets for parts not built yet, the guarded
channel and a later supply rejection mode. All three are missed today and stand in
`signoff/pending`, and since the parts that they guard are not built they are not part of the
sign-off configuration yet. The figures of this section come from the macro with the steered-tail
core after the crossing changes of the amplifier note (Amplifier, section 12.5), `make
characterisation` of 2026-12-26. The table below gives the three rows, each as the
worst of its input levels at each corner.

| Row | Limit | tt | slow | fast | Verdict |
|---|---|---|---|---|---|
| Rejection of VDD at pad A at 100 kHz, mid-supply input (`supply_rejection`) | at least 60 dB | 51.9 | 50.6 | 53.2 | missed |
| -3 dB bandwidth at 10%, 30%, 50%, 70% and 90% inputs (`bandwidth_levels`) | at least 15 MHz | 10.5 | 8.6 | 13.6 | missed |
| Stretch: the same (`bandwidth_levels_stretch`) | at least 25 MHz | 10.5 | 8.6 | 13.6 | missed (stretch) |

### 12.1 Supply rejection

A small signal on VDD reaches pad A with the input at mid-supply as the table below gives, from
`signoff sim characterisation/characterisation.toml supply_rejection bandwidth_level pad_short
crosstalk --corner tt,slow,fast -j 2`. The figure is -20 log10 |v(pad) / v(vdd)|.

| Frequency | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| 10 kHz | 71.9 | 70.6 | 72.9 |
| 100 kHz | 51.9 | 50.6 | 53.2 |
| 1 MHz | 31.9 | 30.7 | 33.2 |

The rejection falls 20 dB a decade, so it misses 60 dB at 100 kHz by 6.8 to 9.4 dB. The
steered-tail core's lower unity-gain frequency at mid-supply takes about 3 dB from the former
core's figures, 1.2 dB of it from the crossing changes (53.1, 51.8 and 54.5 dB at 100 kHz before
them, `make characterisation` of 2026-12-26 on the core as first drawn).

### 12.2 Bandwidth against input level

The -3 dB bandwidth from a 1 kOhm source to the pad depends on the input level, as the table
below gives in MHz, from `signoff sim characterisation/characterisation.toml bandwidth_level
--corner tt,slow,fast --at level=0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9 -j 2`.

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

From 10% to 60% the bandwidth lies within 14.5 to 27.4 MHz at every corner, but for a peak near
the hand-over at 40% at tt and fast. It falls under 15 MHz there only at slow, 14.5 MHz at 10%,
where the PMOS pair carries the whole tail, and 14.9 MHz at 60%. Before the crossing changes of
the amplifier note the same levels read 15.5 and 15.4 MHz at slow (`make characterisation` of
2026-12-26 on the core as first drawn). From about 60% of VDD up only the
transmission gate's PMOS conducts, and the channel's pole falls to 11.5 to 28.4 MHz, which sets
the figure there until the guarded channel is built. The mid-supply row of section 4 (`bandwidth`) is met at every corner. The plot below was
drawn by `python3 plots/bandwidth_levels.py` from the curves that the same run wrote, with
15 MHz and the 25 MHz stretch marked.

![Path A bandwidth against input level at tt, slow and fast](goats_bandwidth_levels.png)

### 12.3 Charge kicked into a sensed node

A channel that closes or opens kicks charge into its sensed node through the level shifter, the
transmission gate, bus A and the buffer's input. The table below gives the figures of
`signoff sim characterisation/characterisation.toml injection --corner tt,slow,fast --at
rsource=1k,100k -j 2`, on the whole analog macro with the selects driven from kit stdcell
buffers, a node at mid-supply with no capacitance beyond the macro's 10 fF route, and bus A left
by the previous read of a node at the same level and a break-before-make gap of two cycles. The
peak is the largest departure of the node from its level before the edge. The charge is what the
source gives the node over the 800 ns after the edge, less its steady current. The recovery runs
from the select's crossing of VDDL / 2 until the node stays within 0.1 mV of its final level.

| Source | Corner | Closing, peak (mV) | Closing, charge (fC) | Closing, recovery (ns) | Opening, peak (mV) | Opening, charge (fC) | Opening, recovery (ns) |
|---|---|---|---|---|---|---|---|
| 1 kOhm | tt | 23.3 | -4.40 | 11.4 | 8.0 | 4.21 | 4.9 |
| 1 kOhm | slow | 13.7 | -3.88 | 10.3 | 7.4 | 3.75 | 4.6 |
| 1 kOhm | fast | 30.9 | -4.98 | 12.6 | 9.5 | 4.72 | 5.6 |
| 100 kOhm | tt | 260 | -4.47 | 205 | 246 | 4.04 | 11.6 |
| 100 kOhm | slow | 228 | -3.94 | 205 | 226 | 3.62 | 11.6 |
| 100 kOhm | fast | 287 | -5.06 | 213 | 257 | 4.44 | 12.4 |

Closing lifts the node and opening drops it. The charge on closing includes the bus's return from
the break-before-make gap, 12 to 19 mV below the node. A node with capacitance of its own takes
the same charge with a smaller peak.

### 12.4 Pad shorted while enabled

With the input at mid-supply, pad A shorted through 0.1 Ohm carries the currents below, from the
run of section 12.1. The recovery runs from the release of the short until the pad stays within
0.1% of its final level.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current out of the pad, shorted to VSS (mA) | 136.1 | 111.3 | 161.0 |
| Current into the pad, shorted to VDD (mA) | 68.5 | 60.9 | 70.3 |
| Recovery to 0.1% after the short to VSS (ns) | 333 | 410 | 268 |
| Recovery to 0.1% after the short to VDD (ns) | 224 | 283 | 174 |

The macro has no pad current limit, so a short draws the output devices' full current through the
series resistor for as long as it lasts. A limit near 10 mA is planned as a later mode.

### 12.5 Off isolation and crosstalk

A 1 MHz signal behind 1 kOhm on an off channel of mux A, while another channel is read, reaches
pad A as the table below gives, from `signoff sim characterisation/characterisation.toml
off_isolation --corner tt,slow,fast --at c_cross=0,0.5f -j 2`. The kit's hv MOS models give an off
gate almost no capacitance from source to drain, so the deck adds c_cross from the sensed node to
the bus for the gate's metal and the route crossing. The isolation falls 6 dB each time that
capacitance doubles.

| Coupling | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| none, devices alone | 190.7 | 191.5 | 188.9 |
| 0.5 fF, estimate | 102.9 | 102.9 | 102.3 |

The table below gives the crosstalk between the two paths at 1 MHz, from the run of section
12.1, on the whole analog macro with static selects. The first two cases read as attenuation, the
last three as pad A's response against pad B's.

| Case | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| Pad A reads a sense node carrying the signal, pad B below it | 166.8 | 167.2 | 166.5 |
| Pair mode, signal on an off sense node, pad B below it | 205.0 | 206.9 | 202.0 |
| Pair mode, ripple on the t0 current, pad A against pad B | -28.2 | -29.8 | -26.0 |
| Pair mode, the same, ret against pad B | -28.2 | -29.8 | -26.0 |
| Pair mode, the same, pad A less ret against pad B | -52.1 | -52.7 | -51.0 |

The schematic couples the two paths only through the shared reference and enable, with ideal
supplies, so the first two figures bound what the netlist holds and not the crosstalk of the
chip. In pair mode pad A follows ret, which the t0 current moves through the lift, and that
movement cancels in pad B less pad A. What remains is pad A's own tracking error at 1 MHz.
