# GOATS

GOATS is the analog test-access macro of an optical-link transceiver on IHP SG13G2. It connects
one of eight internal nodes (five sense nodes and the 10%, 50% and 90% taps of an rppd ladder)
through a transmission-gate mux to a rail-to-rail unity-gain buffer, which drives one analog pad
for the production tester into 10 pF parallel 1 kOhm. The buffer's complementary NMOS and PMOS
input pairs share one tail, which a current switch hands from the PMOS pair to the NMOS pair as
the input rises, so the loop's bandwidth stays near constant over the input range. Both pairs
fold into one shared cascode summing stage, so the input reaches both rails, and a
Miller-compensated class-AB push-pull stage drives the pad through an rppd series resistor with
feedback taken at the pad. A second path of the same buffer drives pad B, and reads each of the
receiver's bias currents across an rppd sense resistor as pad B less pad A, which cancels ground
drops without trim. A beta-multiplier reference biases both buffers, cross-coupled level
shifters drive both muxes, and a SystemVerilog controller on the 1.2 V logic holds the two 4-bit
test registers and sequences the selects with break-before-make.

## 1 Block diagram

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

The leaf blocks are hand-written SPICE subcircuits in `cells/`. `netlist/goats_buffer.spice`
joins the core and the output stage, and `netlist/goats_analog.spice` is the whole analog macro,
both paths with their buffers, with estimated wire loads. The amplifier core goats_amp_core,
Miller networks included, is drawn by the Magic script `layout/goats_amp_core.tcl` from the
kit's device generators, with common-centroid input pairs, and every bench that holds the core
simulates its extraction. Both buffers are instances of the same drawn core. The controller is
`rtl/goats_ctrl.sv`, with its testbench and reset test in `tests/logic/` and its OpenROAD flow
in `flow/`. The benches are plain ngspice decks in `benches/`, and the real-number model of mux,
buffer and pad of both paths, with TG 8, is `model/goats_model.sv` with its bench in
`model/`.

The following table gives the macro's ports. The controller's ports at the logic side are in
the datasheet, [GOATS analog test-access macro](doc/datasheet.md), section 2.

| Port | Direction | Domain | Function |
|---|---|---|---|
| sense0 to sense4 | analog in | VDD | sense nodes, channels 0 to 4 of mux A |
| t0 to t3 | analog in | VDD | receiver bias currents, 5 to 100 uA each, into the sense resistors, channels 0 to 3 of mux B |
| sel0 to sel7 | in | VDDL | mux A selects from goats_ctrl |
| selb0 to selb7 | in | VDDL | mux B selects from goats_ctrl |
| sel_ret | in | VDDL | TG 8, ret onto bus A in pair mode |
| en | in | VDDL | enable of the reference, both buffers and the ladder |
| pad | analog out | VDD | pad A, buffer A's output |
| pad_b | analog out | VDD | pad B, buffer B's output |
| vddl, vdd, vss | supply | | 1.2 V logic, 3.3 V analog, ground |

The following table gives the controller's ports that the second pad adds.

| Port | Direction | Function |
|---|---|---|
| tr_a | in | a write with tr_a high loads register B, with tr_a low register A |
| trb_q[3:0] | out | register B read back, channel in [2:0], connect bit in [3] |
| selb[7:0] | out | one-hot selects of mux B |
| sel_ret | out | TG 8, high while register B connects a current (channel 0 to 3) |

![goats_amp_core layout](doc/goats_amp_core.png)

![goats_out layout](doc/goats_out.png)

The pictures show the drawn core (216.9 x 231.2 um) and the drawn output stage (189.9 x 51.9 um),
rendered by `make picture`.

## 2 Results

The following table gives every row of the specification and the project's own rows, with the
worst figure at each corner. The figures come from `make check` of 2026-12-27 on a clean clone
(`signoff run` of signoff/goats.toml, signoff/goats_core.toml and signoff/goats_out.toml, signoff
1.6c), which CI repeats. The amplifier cores of both buffers are simulated from the drawn core's
Magic extraction in every bench that holds them, and every other block from its schematic. In a
configuration of kind models signoff words each verdict "on the schematic" even so, and each
run's cells.spice names the core "extracted by Magic". The specification takes the offset row on
the schematic with mismatch, so the extracted figure carries the core's wiring as well. Offset
is abs(mean) + 3 sigma over 30 seeded samples, worst of 10%, 50% and 90% of VDD, and phase
margin is the worst of its six cases.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| Gain error (%) | at most 0.1 | 0.00003 | 0.00010 | 0.0012 | extracted core |
| Offset (mV) | within 12 | 3.09 | 3.10 | 3.05 | extracted core, mismatch |
| Offset, stretch (mV) | within 6 | 3.09 | 3.10 | 3.05 | extracted core, mismatch |
| -3 dB bandwidth (MHz) | at least 15 (stretch 25) | 20.5 | 17.3 | 27.4 | extracted core |
| Phase margin (deg) | at least 55 | 80.4 | 83.1 | 75.7 | extracted core |
| Settling to 0.1% (ns) | at most 1000 | 423 | 451 | 369 | whole circuit, extracted core |
| Read error, function_tt and function (mV) | at most 12 | 0.029 | 0.029 | 0.033 | whole circuit, extracted core |
| 10% tap ratio error (% of VDD) | within 0.4 | +0.024 | +0.018 | +0.033 | whole circuit, extracted core |
| 50% tap ratio error (% of VDD) | within 0.4 | -0.003 | -0.008 | +0.001 | whole circuit, extracted core |
| 90% tap ratio error (% of VDD) | within 0.4 | -0.031 | -0.034 | -0.031 | whole circuit, extracted core |
| Off-channel leakage (nA) | at most 2, fast only | | | 1.78 | schematic |
| Quiescent current, no load, path A on a node at mid-supply and path B on the 50% tap (mA) | at most 1.6, tt only | 1.470 | | | extracted core, rest schematic |
| Reference start-up (us) | at most 5 | 1.020 | 1.027 | 1.010 | schematic |
| Pair read error, pair_function_tt and pair_function (mV) | at most 12 | 0.025 | 0.026 | 0.033 | whole circuit, extracted core |
| Pair settling to 0.1% of each pad's final value (ns) | at most 1000 | 454 | 469 | 406 | whole circuit, extracted core |
| Pair offset, pad B less pad A on one tap (mV) | within 12 | 5.18 | 5.17 | 5.17 | extracted core, mismatch |
| Phase margin around the drawn core (deg), core_phase_margin | at least 55 | 80.4 | 83.1 | 75.7 | extracted core |
| Phase margin around the drawn output stage (deg), out_phase_margin | at least 55 | 83.1 | 84.7 | 80.0 | extracted output stage, core schematic |
| Model against transistors, 0.1% settling of the tap step (%) | within 20 | -3.84 | +1.63 | -1.86 | model against the whole macro, extracted core |
| Controller testbench, failed checks | 0 | 0 | | | Icarus, model at its typical parameters |
| Controller reset test, unknown output bits | 0 | 0 | | | Icarus |
| Controller flow, routing and antenna violations | 0 | 0 | | | OpenROAD, routed block |
| Controller flow, worst setup slack (ns) | at least 0 | 77.27 | | | OpenROAD, worst of slow and fast Liberty, 5% derate |
| Controller flow, worst hold slack (ns) | at least 0 | 0.109 | | | OpenROAD, worst of slow and fast Liberty, 5% derate |

The project's own rows follow. The bandwidth at ss, 125 C and 2.97 V is a stretch row, and the
power-state rows hold the macro with VDDL absent and in power-down with both pads held by the
line. The steered tail halves the bandwidth at mid-supply against the former core's 40.1, 31.8
and 49.4 MHz, since mid-supply now lies above the hand-over, where one pair carries the tail, and
the locked stretch row of 25 MHz is missed at tt and slow (Amplifier, section 12.4).

| Own row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| Read at 0 V into 1 kOhm (mV) | at most 12 | 0.37 | 0.26 | 1.15 | extracted core |
| Read at VDD - 0.25 V into 1 kOhm (mV) | at most 12 | 0.019 | 0.015 | 0.039 | extracted core |
| Read at VDD into 100 kOhm (mV) | at most 12 | 0.78 | 0.77 | 0.83 | extracted core |
| Loop gain at 10% and 90% into 1 kOhm (dB), loop_gain_ends | at least 70 | 90.6 | 91.0 | 83.7 | extracted core |
| Phase margin into 10 pF alone (deg), phase_margin_light | at least 55 | 68.4 | 72.0 | 63.2 | extracted core |
| -3 dB bandwidth at 125 C (MHz), stretch | at least 25 | | 28.2 | | extracted core |
| Shifter pull-down over pull-up | at least 2 | 5.5 | 3.9 | 6.9 | schematic |
| Shifter keeper hand-over margin (V) | at least 0.5 | 1.24 | 1.14 | 1.32 | schematic |
| Sense-node current, VDD up with VDDL off (nA) | at most 2 | 0.0002 | 0.000004 | 0.113 | extracted core, rest schematic |
| VDD current, VDD up with VDDL off (uA) | at most 5 | 0.017 | 0.004 | 0.400 | extracted core, rest schematic |
| VDD current in power-down, pads at 0, VDD/2, VDD (uA) | at most 1 (tt, slow), 5 (fast) | 0.015 | 0.007 | 0.399 | extracted core, rest schematic |
| Test register A read back, wrong codes | 0 | 0 | 0 | 0 | whole circuit, extracted core |
| Test register B read back, wrong codes | 0 | 0 | 0 | 0 | whole circuit, extracted core |
| Static pair read on fixed selects (mV), pair_static | at most 12 | 0.014 | 0.014 | 0.019 | whole macro without the controller, extracted core |
| Static single reads on fixed selects, both pads (mV), read_static | at most 12 | 0.029 | 0.029 | 0.034 | whole macro without the controller, extracted core |
| Unity-gain frequency, largest over smallest of 10%, 50%, 90% and the hand-over, ugf_spread | at most 1.4 | 1.25 | 1.24 | 1.25 | extracted core |
| Output stage idle at 10% and 90% over mid-supply, idle_ratio | 0.7 to 1.4 | 0.93 to 1.18 | 0.93 to 1.21 | 0.94 to 1.15 | extracted core |
| Model against transistors, 0.1% settling of pair entry (%), model_pair_settling | within 20 | -4.50 | -3.33 | -8.24 | model against the whole macro, extracted core |
| LU.b margin, own script (um) | at least 0 | 15.26 | | | drawn core |
| Wide-metal spacing margin, own script (um) | at least 0 | 0.46 | | | drawn core |
| LU.b margin, own script (um) | at least 0 | 14.63 | | | drawn output stage |
| Wide-metal spacing margin, own script (um) | at least 0 | 0.56 | | | drawn output stage |

The drawn core passes the kit's KLayout DRC with no error and matches its schematic in LVS. It
covers 50,149 um2 (goats_amp_core.area_um2) and carries 2,724 fF of extracted wiring. The
whole circuit is every analog block in transistors with the controller's source running in
ngspice through d_cosim. The readable range into 1 kOhm is 0 V to VDD - 0.25 V. The second pad,
its benches and its two read methods are described in the note [Second pad](doc/notes/pair.md).

The real-number model `model/goats_model.sv` carries both paths and takes each path's
parameters from block simulations that the model bench makes at each corner. Its 0.1% settling
time lies within 4% of the transistors' on the tap step and within 9% on pair entry at every
corner. `make linearity` sweeps path A over the full range in 1 mV steps and the pair over the
full range of one receiver current, and writes `doc/linearity.md`. The controller passes its
self-checking testbench around the model and its reset test in Icarus, and routes through the
stock OpenROAD flow at 10 MHz on a 158.5 x 158.5 um die with no violation.

The sign-off runs catch each of the eight planted faults. The following table lists them.

| Fault | Slip | Caught by |
|---|---|---|
| startup_kick_wrong_node | the reference's start-up device on the wrong node | startup, 20 us at tt |
| sense_channels_swapped | sense channels 2 and 3 crossed in mux A of the macro netlist | read_static, 594 to 726 mV |
| bias_resistor_short | the reference resistor drawn at half its length, so every current of the macro runs high | gain_error, 2.14% at tt and 10.5% at slow (0.097% at fast) |
| break_one_cycle | one clock cycle of break-before-make on bus A in the controller | logic_bench, 75 failed checks |
| ret_held_on_release | sel_ret opened one edge late on release from the pair mode in the controller | logic_bench, 12 failed checks |
| pair_channel_wrong_node | mux B's channel 4 on t0 in place of ret in the macro netlist | read_static, 46.1 to 54.5 mV |
| core_pair_drain_crossed | the inn half of the NMOS pair on its partner's drain in the layout script | LVS of goats_core |
| out_clamp_off_pad | the NMOS clamp's drain on out, the core side of the series resistor, in the output stage's layout script | LVS of goats_out |

Each block's shortest bench also runs at the crossings that the specification's ranges allow,
outside CI, and `doc/crossings.md` records every figure with the command that made it, from
`make crossings` of 2026-12-26, and the amplifier core's shortest benches from the commands of
`make crossings-core` of 2026-12-26 at ss, ff and tt at 125 C and tt at -40 C. At those four the
unity-gain frequency's spread reads 1.23 to 1.36 against the 1.4 of ugf_spread and the phase
margin into 10 pF alone 57.8 degrees or more against 55. Both had missed on the core as first
drawn (1.53 and 54.8 degrees), and a larger sink at the NMOS tail mirror, an output PMOS of twice
the width with its replica, and a gn zero resistor of 3.2 kOhm met them, at the cost of slew
(Amplifier, section 12.5). The quiescent current, which the specification takes at the typical
corner alone with both paths at mid-supply, is largest at the fast corner, 2.17 mA, and rises
with the level of the nodes read (datasheet, section 3).

The datasheet, [GOATS analog test-access macro](doc/datasheet.md), gives the pins, operating
conditions, electrical characteristics, test register timing, power-up order, the tester's
procedures for a receiver current read (the pair and two reads of pad B, with their errors at 5,
20, 50 and 100 uA over mismatch) and its self-test with the ladder taps on either pad.

The three runs above ended with the following last lines. `signoff/pending` still holds three
rows of the project's own, each with its reason and figure, and CI prints that list. Two are
limits that the plan sets for parts not built yet, the bandwidth at 10% to 90% inputs and a
supply rejection of 60 dB at 100 kHz, whose figures stand in the datasheet, section 12, from
benches outside CI. The third is a find in the plan's current budget for the steered tail, which
the project can't edit.

```
SIGNOFF PASS goats: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS goats_core: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS goats_out: 6 passed; not applicable: lef, rebuilt, goals
```

## 3 Use

The project needs the machine's `signoff` command, ngspice 45 with the kit's OSDI models,
Icarus Verilog 13, Magic, KLayout's Python module (the Python that `$PYTHON_EXE` names),
OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit
under `$PDK_ROOT`. `signoff` is the project's sign-off. A run is signed off only
when its last line is SIGNOFF PASS; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The following table lists the make targets.

| Command | What it does |
|---|---|
| `make` | builds the controller for ngspice's d_cosim and the core's layout (`build/layout/`) from source |
| `make sim` | runs the whole circuit at the typical corner and prints its figures |
| `make test` | runs the short tests of the project's own scripts (`layout/rules.py`, `crossings/report.py`, `doc/characteristics.py`, `plots/plots.py`, `plots/pair_plots.py`, `plots/bandwidth_levels.py`, `model/measure.py`, `model/linearity.py`, `flow/figures.py`, `benches/ugf_spread.py`) and the controller testbench on planted copies |
| `make check` | runs `make test` beside `signoff run` on every configuration in `signoff/`, then prints the tests' log and `signoff/pending` |
| `make model` | runs the model bench at tt, slow and fast (about 1.5 minutes on 3 cores) |
| `make linearity` | runs `make model`, then the model's DC sweeps at each corner (path A in 1 mV steps, the pair over one receiver current in 1 uA steps), and writes `doc/linearity.md` (about 25 minutes on 3 cores) |
| `make logic` | runs the controller testbench and reset test in Icarus through signoff |
| `make flow` | runs the controller through the stock OpenROAD flow and prints violations and slack (about a minute on 3 cores) |
| `make flow-picture` | renders the routed controller into `doc/goats_ctrl.png` |
| `make pair-mismatch` | runs both read methods of a receiver current at 5, 20, 50 and 100 uA with 30 mismatch samples at each corner, outside CI (about 20 minutes on 2 cores), recorded in the datasheet, section 9 |
| `make pair-plots` | runs `make pair-mismatch` and the pair bench at tt, then draws the datasheet's two plots of the receiver current read into `doc/` |
| `make characterisation` | runs the benches of `characterisation/` at tt, slow and fast outside CI (supply rejection, bandwidth against input level, charge injection, pad shorts, off isolation and crosstalk) and draws the bandwidth plot into `doc/` (about 15 minutes on 2 cores), recorded in the datasheet, section 12 |
| `make crossings` | runs each block's shortest bench at the crossings outside CI and writes `doc/crossings.md` (about an hour on 2 cores) |
| `make crossings-core` | runs the amplifier core's shortest benches (ugf_spread, loop, bandwidth, quiescent, idle) at ss_hot, ff_hot_low, tt_cold and tt_hot outside CI and writes their section of `doc/crossings.md`, keeping the rest (about 10 minutes on 2 cores) |
| `make plots` | runs the plot decks of `plots/plots.toml` outside CI and draws the datasheet's plots into `doc/` |
| `make datasheet` | writes the characteristics tables of the datasheet from the last `make check` runs |
| `make picture` | renders the drawn blocks into `doc/goats_amp_core.png` and `doc/goats_out.png` |

`make check` is the test command, and CI runs it through `.ci/run`.
