# Amplifier core layout

## 1 Floorplan

The core goats_amp_core is drawn by one Magic script, `layout/goats_amp_core.tcl`, from the
kit's device generators. The device sizes, unit counts and fingers stand in one table at the
top of the script, beside the row plan, the Miller branches and the hand-over resistor. Every
transistor is split into units, and every unit is a generated sg13_hv_nmos or sg13_hv_pmos
with its own guard ring (a p+ ring on VSS for NMOS, an n+ ring in the n-well on VDD for PMOS).
The rings of neighbouring units share their vertical strips, so each row is one ladder of tap
rings. A ring separates every NMOS unit from every PMOS unit. The widest NMOS unit ring is
10.8 um across, so no N+ diffusion outside a well lies more than 5.4 um from a substrate tie
(LU.b allows 20 um).

Seven rows are stacked from the bottom, three NMOS rows and then four PMOS rows. Source and
drain stripes rise on Metal2 to horizontal Metal3 tracks in the channel above their row, and
gates fall on Metal2 to tracks in the channel below. Every net on more than one track, every
port and the probed net vsw has a vertical Metal4 spine right of the rows. The ports are
labelled on their spines (out on its Metal2 rail), and vsw is labelled on its spine without a
port, so that the extraction keeps the name a bench probes. The two Miller capacitors and their
rppd resistors sit right of the spines, each beside the cascode row whose drains are its output
gate. The gn capacitor (39 um square) is wider than the gp capacitor (30 um square), and the
column and both resistors (12 um and 13 um long, 1 um wide) are placed by the wider one, so the
top-plate tabs clear the spines and both resistors end on one output rail.

The hand-over resistor xvsw_r (rppd, 1 um by 230 um, no bend) stands upright left of the rows,
on the substrate without a ring like the Miller resistors. Its upper end lands on a VSS track
added to the channel above the top row, and its lower end, below the bottom row, rises on
Metal2 beside the resistor to the vsw_low track above row 2, where the source of xvsw_dio
ends. The resistor is longer than the rows are high, so it sets the height of the cell.

The rows are listed below, bottom to top, with the height of their tallest unit.

| Row | Units | Finger width (um) | Height (um) |
|---|---|---|---|
| 1 | bottom mirror xbot1, xbot2 | 18 | 21.1 |
| 2 | NMOS cascodes xcasn1, xcasn2, then the NMOS bias, keeper, class-AB, hand-over and power-down devices | 1 to 12 | 15.1 |
| 3 | NMOS input pair, then the NMOS tail mirror xsteer, xtail_n and its copy xcopy_n | 12 | 15.1 |
| 4 | PMOS input pair between the halves of the current switch xsw | 16 | 19.8 |
| 5 | PMOS cascodes xcasp1, xcasp2, then the small PMOS devices | 1 to 12.5 | 16.3 |
| 6 | fixed top sources xtop1, xtop2, tracking top sources xtrk1, xtrk2, then xtrack and xfl_p | 15 to 25 | 28.8 |
| 7 | tail xtail_p, reference xbp, sources xcn_src, xsn_src and xvsw_src | 20 | 23.8 |

Row 6 is the widest, 127.5 um. The cell measures 216.9 um by 231.2 um, and `signoff run
signoff/goats_core.toml --release` of 2026-12-26 gives
goats_amp_core.area_um2 = 50149.

The hand-over diode xvsw_dio, 42 um in all, is one unit of four 10.5 um fingers in the schematic
and the drawing, which keeps row 2 at the 12 um fingers of its cascodes.

## 2 Matched groups

Each matched pair is split into four equal units per device, placed in one row as
A B B A B A A B, so both devices have their centroid at the middle of the group. A one-finger
dummy of the same finger width and length stands at each end of the group, with gate, drain
and source on the rail. The table below gives the split of each matched group.

| Group | A | B | Unit W/L (um) | Fingers a unit | Row |
|---|---|---|---|---|---|
| NMOS input pair | xin_np | xin_nn | 24/1.5 | 2 | 3 |
| NMOS tail mirror | xsteer | xtail_n | 24/2 | 2 | 3 |
| PMOS input pair | xin_pp | xin_pn | 32/1 | 2 | 4 |
| bottom mirror | xbot1 | xbot2 | 36/4 | 2 | 1 |
| NMOS cascodes | xcasn1 | xcasn2 | 24/0.6 | 2 | 2 |
| PMOS cascodes | xcasp1 | xcasp2 | 50/0.5 | 4 | 5 |
| fixed top sources | xtop1 | xtop2 | 50/3 | 2 | 6 |
| tracking top sources | xtrk1 | xtrk2 | 30/1.5 | 2 | 6 |

The NMOS tail mirror is interleaved as a pair, so the 1:1 ratio between the steered current
and the NMOS tail holds under a linear gradient, and its one-finger copy xcopy_n (12/2 um)
stands at its end. The current switch xsw has eight units of the PMOS pair's unit, four on each
side of the pair inside the row's two dummies, so the switch and the pair share one centroid
and the pair's outer units see switch units of the same size as neighbours. The tracking
diode xtrack stands beside the tracking group.

The schematic of the core lists the same units as separate instances, and the sixteen dummies,
named xdummy1 to xdummy8 by group as the script names them, as instances with every terminal
on the rail, so LVS compares unit with unit and each unit has its own mismatch draw. The total
W of every device is the sized one. The tail xtail_p (nine units) and the second class-AB
source xsn_src (two units) stand in the top row without interdigitation.

## 3 Commands

The layout is built from source by `make layout`, which `make` includes. For each drawn block
Magic writes the unit cells, the top cell and a GDS into `build/layout/magic/BLOCK/`, and
`layout/extblock.py` copies the GDS to `build/layout/BLOCK.gds` with EXTBlock (111/0) over the
rppd resistors, which Magic does not write. The drawing procs that both scripts use stand in
`layout/magic_common.tcl`. The pictures `doc/goats_amp_core.png` and `doc/goats_out.png` are made
by `make picture`.

The following commands gave the figures of this note.

| Command | Figures |
|---|---|
| `signoff run signoff/goats_core.toml -j 2` | DRC, LVS, extraction, core_phase_margin, the planted fault |
| `signoff sim signoff/goats.toml BENCH --corner tt,slow,fast -j 2 --out build/ext/BENCH` | gain, bandwidth, loop and rails on the extracted core |
| `signoff sim signoff/goats.toml offset --corner CORNER --samples 30 -j 2 --out build/ext/offset_CORNER` | offset on the extracted core |
| the same two with `--schematic` and `--out build/sch/...` | the schematic columns |

## 4 Sign-off of the drawn core

`signoff run signoff/goats_core.toml --release` of 2026-12-26
ends SIGNOFF PASS. The kit's KLayout deck finds no error (antenna and density rules are not
run), LVS matches, and Magic's extraction holds 2724 fF of wiring capacitance
(goats_amp_core.wiring_fF). The planted fault `tests/faults/core_pair_drain_crossed.patch`,
which puts the inn half of the NMOS pair on its partner's drain, is caught by LVS. The rule
script gives a tie distance of 4.74 um (margin 15.26 um) and a spacing margin of 0.46 um
(section 6).

The locked row core_phase_margin, the loop around the extracted core with the output stage,
bias, mux and channel as schematics, gives the phase margins below in degrees.

| Load, input | tt | slow | fast |
|---|---|---|---|
| 1 pF, 10% | 89.5 | 89.9 | 87.8 |
| 1 pF, 50% | 90.8 | 92.6 | 85.6 |
| 1 pF, 90% | 84.5 | 87.3 | 80.3 |
| 10 pF, 10% | 81.9 | 83.1 | 79.2 |
| 10 pF, 50% | 84.3 | 87.3 | 77.6 |
| 10 pF, 90% | 80.4 | 83.9 | 75.7 |

## 5 Extracted figures against the schematic

The following table gives the worst figure of each bench over its cases, on the extracted
core and on the schematic with the same units. It was made on the one-path buffer, before the
power cut and the larger gn network of the amplifier note, section 10, and was not repeated on
the present core. The present core's figures on its extraction are in the README, section 2. Offset is abs(mean) + 3 sigma over 30 seeded
samples, worst of 10%, 50% and 90% of VDD. The bandwidth at slow, 125 C is the stretch row
bandwidth_slow_hot.

| Figure | Limit | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|---|
| gain_error_pct | at most 0.1 | 0.0031 | 0.0031 | 0.0028 | 0.0028 | 0.0041 | 0.0041 |
| f3db_mhz | at least 15 (stretch 25) | 44.1 | 44.6 | 35.7 | 35.9 | 51.4 | 52.3 |
| f3db_mhz at 125 C | stretch 25 at slow | 38.3 | 38.7 | 28.5 | 28.6 | 51.4 | 52.3 |
| pm_deg, worst of six | at least 55 | 70.1 | 72.2 | 73.8 | 76.2 | 63.9 | 65.9 |
| offset_mv | at most 12 (stretch 6) | 3.45 | 3.49 | 3.43 | 3.47 | 3.25 | 3.32 |
| rail_low_error_mv | at most 12 | 0.19 | 0.19 | 0.13 | 0.13 | 2.98 | 2.98 |
| rail_high_error_mv | at most 12 | 0.0004 | 0.0004 | 0.0018 | 0.0018 | 0.0072 | 0.0072 |
| rail_top_error_mv | at most 12 | 0.80 | 0.80 | 0.79 | 0.79 | 0.85 | 0.85 |

The core's wiring costs about 2 degrees of phase margin and 1 to 2% of bandwidth. Gain error
and the rail reads are DC figures, which the capacitance-only extraction leaves unchanged.

## 6 Own rule measurement

`layout/rules.py` measures two of the kit's rules on the core's GDS beside the kit's deck and
prints each margin. For LU.b it takes N+ active outside every NWell and PWell block, and finds
the largest distance from any of its points to a substrate tie (pSD active outside a well) by
halving the distance until the grown ties cover it to 2 nm. For the wide-metal rules it finds
the parts of Metal1 to Metal5 and TopMetal2 wider than each rule's width and measures every
space to them with a parallel run above the rule's run, up to 2 um beyond the rule's space. It
runs as the command bench rules of `signoff/goats_core.toml`, and refuses a netlist that is
not Magic's extraction of the cell it measures, so the layout measured is the one simulated.
`make test` checks it against known cases that `tests/cases/rules_cases.py` writes into
`build/rules_cases/` (ties at 19 and 21 um, Metal2 spaces of 0.21 to 0.25 um from a narrow line
and of 0.23 and 0.25 um between two wide lines, Metal1 spaces of 0.21 and 0.23 um, the worse of
two cases in both orders, and missing, garbled and mismatched inputs, which must fail).

The following table gives its figures on the drawn core from `signoff run
signoff/goats_core.toml --release` of 2026-12-26.

| Figure | Value (um) | Row |
|---|---|---|
| tie_distance_um | 4.74 | |
| tie_margin_um | 15.26 | tie_distance, at least 0 |
| space_margin_um | 0.46 | wide_metal_space, at least 0 |

The core draws no Metal1 wider than 0.3 um, and its nearest pair of facing wide pieces on Metal2
to Metal5 leaves 0.46 um over the rule's space.

## 7 Design failures

Each failure below was reported by `signoff run signoff/goats_core.toml --only drc,lvs` on the
layout of its time, with the first sizes, and the counts are from those runs.

### 7.1 Gate bar against the middle stripe

With `conn_gates 1` and gate contacts at the bottom only, the generator joins the finger pads
with a Metal2 bar that ends 0.15 um below the source stripe between the fingers, and the deck
reported 253 M2.b errors. Every finger now keeps its own pad (`conn_gates 0`), and the script
drops one Metal2 stub from each pad to the gate track.

### 7.2 Thick-oxide strips over the rings

A generated ring is 0.3 um of hv diffusion. Where a unit's ring stands farther from its
device than the generator's own distance, which happens to every unit shorter than the
tallest of its row, the thick-oxide marker over the ring separates from the device's and is
0.84 um wide against TGO.f's 0.86 um (33 errors). Giving each unit the generator's own ring
height instead made rings of unequal height meet in T-junctions, which gave Cnt.b, NW.b, pSD
and Act.b errors. The rings are now 0.4 um wide (`diff_width`) and moved out by the added
0.05 um (`diff_tap_space`), and every unit of a row is redrawn to one ring height.

### 7.3 Via stacks under the minimum area

The stacks from the capacitor plates to Metal3 left Metal3 and Metal4 islands of 0.09 um2
against M3.d and M4.d's 0.144 um2. Each stack now has 0.42 um pads on Metal2 to Metal4.

### 7.4 The rppd resistors

LVS found no rppd, because Magic writes no EXTBlock (111/0) and the kit's deck then does not
recognise the resistor. `layout/extblock.py` adds EXTBlock over the resistor's poly, grown by
0.18 um as Magic's own EXTBLOCK rule draws it. With the resistor recognised, the contacts of
its generated guard ring, which shares the resistor's pSD, fell under Rppd.c (128 errors), so
the resistors are drawn without a ring on the substrate, tied to VSS by the rings of the
NMOS rows.

### 7.5 Spacing between two wide lines

The spacing check printed its 2 um cap on the drawn core in every run before this fix, on the
steered-tail core too, so the row wide_metal_space read 2.00 um. It measured each metal layer
against its own wide part with KLayout's shielded separation check, and a wide line's metal edges
coincide with its own wide edges, which shielded every wide neighbour from it. The known cases
paired each wide line with a narrow one and missed it. The check now runs unshielded, where a
farther line can only add a larger space, and two cases of two wide lines 0.23 and 0.25 um apart
hold it. The drawn core then reads 0.46 um.

## 8 Output stage

The output stage goats_out is drawn by `layout/goats_out.tcl` with the same generators and procs
as the core. Its device table holds xout_p as five units of 34 fingers of 10/0.5 um in one PMOS
row and xout_n as one unit of 18 fingers of 9/0.6 um in the NMOS row below, gates vertical as in
the core's replicas. The rppd series resistor stands turned a quarter between the output units
and the clamps, out on its left head and pad on its right, and the clamps stand at the pad edge,
one at the end of each row. Tracks are 1 um wide for the load current, gp, gn, out, vdd and vss
have Metal4 spines at the left edge and pad its own at the right edge.

The following table gives the figures of `signoff run signoff/goats_out.toml --release` of
2026-12-26, which ends SIGNOFF PASS. The kit's KLayout deck finds no error (antenna and density
rules are not run) and LVS matches five devices and six ports.

| Figure | Value |
|---|---|
| Cell | 189.9 x 51.9 um, goats_out.area_um2 = 9900.6 |
| Extracted wiring capacitance | 647 fF (goats_out.wiring_fF) |
| tie_margin_um (tie_distance, at least 0) | 14.625 um |
| space_margin_um (wide_metal_space, at least 0) | 0.56 um |
| Planted fault `tests/faults/out_clamp_off_pad.patch`, the NMOS clamp on out | caught by LVS |

The locked row out_phase_margin runs the loop bench with the extracted output stage and the
core and bias as schematics. The following table gives its phase margins in degrees from the
same run.

| Load, input | tt | slow | fast |
|---|---|---|---|
| 1 pF, 10% | 90.7 | 91.5 | 88.7 |
| 1 pF, 50% | 95.5 | 97.1 | 90.5 |
| 1 pF, 90% | 89.5 | 92.2 | 85.3 |
| 10 pF, 10% | 83.1 | 84.7 | 80.0 |
| 10 pF, 50% | 89.2 | 91.9 | 82.5 |
| 10 pF, 90% | 85.4 | 88.8 | 80.6 |

The loop deck still carries the wire-load estimates of netlist/goats_buffer.spice (cw_gp, cw_gn,
cw_out and cw_fb), so these margins count both the estimates and the extraction. The macro's
configuration signoff/goats.toml still simulates goats_out from its schematic with those
estimates. Its layout key, which drops them, comes with the guarded channel, so that the macro's
figures are taken again once for both drawn blocks.
