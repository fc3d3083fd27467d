# Amplifier core layout

## 1 Floorplan

The core goats_amp_core is drawn by one Magic script, `layout/goats_amp_core.tcl`, from the
kit's device generators. Every transistor is split into units, and every unit is a generated
sg13_hv_nmos or sg13_hv_pmos with its own guard ring (a p+ ring on VSS for NMOS, an n+ ring in
the n-well on VDD for PMOS). The rings of neighbouring units share their vertical strips, so
each row is one ladder of tap rings. The ring separates every NMOS unit from every PMOS unit,
and no N+ diffusion outside a well lies more than 11 um from a substrate tie (LU.b asks for
20 um).

Seven rows are stacked from the bottom: three NMOS rows, then four PMOS rows, each listed in
the table below. Source and drain stripes rise on Metal2 to horizontal Metal3 tracks in the
channel above their row, and gates fall on Metal2 to tracks in the channel below. Every net
on more than one track, and every port, has a vertical Metal4 spine right of the rows, and
the ports are labelled on the spines (out on its Metal2 rail). The two Miller capacitors and
their rppd resistors sit right of the spines, each beside the cascode row that drives its
output gate.

The rows are the following, bottom to top.

| Row | Units | Finger width (um) | Ring height (um) |
|---|---|---|---|
| 1 | bottom mirror xbot1, xbot2 | 18 | 21.1 |
| 2 | NMOS cascodes xcasn1, xcasn2, then tail xtail_n | 12 | 15.1 |
| 3 | NMOS input pair, then the small NMOS devices | 1 to 8 | 11.1 |
| 4 | PMOS input pair, then the small PMOS devices | 1 to 16 | 19.8 |
| 5 | PMOS cascodes xcasp1, xcasp2 | 12.5 | 16.3 |
| 6 | top sources xtop1, xtop2 | 35 | 38.8 |
| 7 | tail xtail_p, reference xbp and sources xcn_src, xsn_src | 20 | 23.8 |

The cell measures 153 um by 206 um, and `signoff run signoff/goats_core.toml` gives
goats_amp_core.area_um2 = 31483.

## 2 Matched groups

Each matched pair is split into four equal units per device and placed in one row as
A B B A B A A B, so both devices have their centroid at the middle of the row. A one-finger
dummy of the same finger width and length stands at each end of the row, with gate, drain and
source on the rail. The table below gives the split of each matched group.

| Group | A | B | Unit (W/L um, fingers) | Row |
|---|---|---|---|---|
| NMOS input pair | xin_np | xin_nn | 10/1, 2 | 3 |
| PMOS input pair | xin_pp | xin_pn | 16/0.5, 2 | 4 |
| bottom mirror | xbot1 | xbot2 | 36/3, 2 | 1 |
| NMOS cascodes | xcasn1 | xcasn2 | 24/0.6, 2 | 2 |
| PMOS cascodes | xcasp1 | xcasp2 | 50/0.5, 4 | 5 |
| top sources | xtop1 | xtop2 | 70/3, 2 | 6 |

The schematic `cells/goats_amp_core.spice` lists the same units as separate instances, and
the twelve dummies as instances with every terminal on the rail, so LVS compares unit with
unit and each unit has its own mismatch draw. The total W of every device is the sized one.

## 3 Commands

The layout is built from source by `make layout` (part of `make`). Magic writes the unit
cells, the top cell and a GDS into `build/layout/magic/`, and `layout/extblock.py` copies the
GDS to `build/layout/goats_amp_core.gds` with EXTBlock (111/0) over the rppd resistors, which
Magic does not write. The picture `doc/goats_amp_core.png` is made by `make picture`.

The following commands gave the figures of this note.

| Command | Figures |
|---|---|
| `signoff run signoff/goats_core.toml -j 2` | DRC, LVS, extraction, core_phase_margin, the planted fault |
| `signoff sim signoff/goats.toml BENCH --corner tt,slow,fast -j 2 --out build/ext/BENCH` | gain, bandwidth, loop and rails, extracted core |
| `signoff sim signoff/goats.toml offset --corner CORNER --samples 30 -j 2 --out build/ext/offset_CORNER` | offset, extracted core |
| the same with `--schematic` and `--out build/sch/...` | the schematic column |

## 4 Sign-off of the drawn core

`signoff run signoff/goats_core.toml -j 2` ends SIGNOFF PASS. The kit's KLayout deck finds no
error (antenna and density rules are not run), LVS matches uniquely with 49 devices after
parallel units are merged, and Magic's extraction holds 1764 fF of wiring capacitance
(goats_amp_core.wiring_fF). The planted fault `tests/faults/core_pair_drain_crossed.patch`
is caught by LVS.

The locked row core_phase_margin, the loop around the extracted core with the output stage,
bias, mux and channel as schematics, gives the phase margins below in degrees.

| Load, input | tt | slow | fast |
|---|---|---|---|
| 1 pF, 10% | 81.8 | 81.4 | 80.4 |
| 1 pF, 50% | 78.7 | 80.9 | 75.6 |
| 1 pF, 90% | 82.4 | 84.3 | 81.5 |
| 10 pF, 10% | 74.9 | 75.5 | 71.8 |
| 10 pF, 50% | 70.1 | 73.6 | 65.4 |
| 10 pF, 90% | 80.3 | 82.6 | 78.7 |

## 5 Extracted figures against the schematic

The following table gives the worst figure of each bench over its cases, on the extracted
core and on the schematic with the same units. Offset is abs(mean) + 3 sigma over 30 seeded
samples, worst of 10%, 50% and 90% of VDD.

| Figure | Limit | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|---|
| gain_error_pct | at most 0.1 | 0.0057 | 0.0057 | 0.0040 | 0.0040 | 0.030 | 0.030 |
| f3db_mhz | at least 15 (stretch 25) | 33.8 | | 27.7 | 27.9 | 41.4 | 42.5 |
| pm_deg, worst of six | at least 55 | 70.1 | 72.7 | 73.6 | 76.1 | 65.4 | 67.9 |
| offset_mv | at most 12 | 4.86 | 6.28 | 4.78 | 6.24 | 5.21 | 6.73 |
| rail_low_error_mv | at most 12 | 0.22 | 0.22 | 0.16 | 0.16 | 2.76 | 2.76 |
| rail_high_error_mv | at most 12 | 0.06 | 0.06 | 0.03 | 0.03 | 0.12 | 0.12 |
| rail_top_error_mv | at most 12 | 0.80 | 0.80 | 0.79 | 0.79 | 0.86 | 0.86 |

## 6 Design failures

### 6.1 Gate bar against the middle stripe

With `conn_gates 1` and gate contacts at the bottom only, the generator joins the finger pads
with a Metal2 bar that ends 0.15 um below the source stripe between the fingers, and the deck
reported 253 M2.b errors. Every finger now keeps its own pad (`conn_gates 0`), and the script
drops one Metal2 stub from each pad to the gate track.

### 6.2 Thick-oxide strips over the rings

A generated ring is 0.3 um of hv diffusion. Where a unit's ring stands farther from its
device than the generator's own distance, which happens to every unit shorter than the
tallest of its row, the thick-oxide marker over the ring separates from the device's and is
0.84 um wide against TGO.f's 0.86 um (33 errors). Giving each unit the generator's own ring
height instead made rings of unequal height meet in T-junctions, which gave Cnt.b, NW.b, pSD
and Act.b errors. The rings are now 0.4 um wide (`diff_width`) and moved out by the added
0.05 um (`diff_tap_space`), and every unit of a row is redrawn to one ring height.

### 6.3 Via stacks under the minimum area

The stacks from the capacitor plates to Metal3 left Metal3 and Metal4 islands of 0.09 um2
against M3.d and M4.d's 0.144 um2. Each stack now has 0.42 um pads on Metal2 to Metal4.

### 6.4 The rppd resistors

LVS found no rppd, because Magic writes no EXTBlock (111/0) and the kit's deck then does not
recognise the resistor. `layout/extblock.py` adds EXTBlock over the resistor's poly, grown by
0.18 um as Magic's own EXTBLOCK rule draws it. With the resistor recognised, the contacts of
its generated guard ring, which shares the resistor's pSD, fell under Rppd.c (128 errors), so
the resistors are drawn without a ring on the substrate, tied to VSS by the rings of the
NMOS rows.
