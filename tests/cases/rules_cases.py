#!/usr/bin/env python3
# ============================================================================
# rules_cases.py: small GDS cases for layout/rules.py
# ============================================================================

import os
import sys

import klayout.db as db

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def tie(cell, layout, left, bottom):
    box(cell, layout, ACTIV, left, bottom, left + 2, bottom + 2)
    box(cell, layout, PSD, left - 0.2, bottom - 0.2, left + 2.2, bottom + 2.2)


def nplus(cell, layout, left, bottom, width=2):
    box(cell, layout, ACTIV, left, bottom, left + width, bottom + 2)


def wide_pair(cell, layout, layer, left, space, second=0.2):
    box(cell, layout, layer, left, 0, left + 1, 5)
    box(cell, layout, layer, left + 1 + space, 0, left + 1 + space + second, 5)


def tie_at(distance):
    # The far edge of the N+ area sets the distance.
    layout, cell = new()
    tie(cell, layout, -2, 0)
    nplus(cell, layout, distance - 2, 0)
    wide_pair(cell, layout, METAL2, 0, 1.0)
    return layout


def tie_two(first, second):
    layout, cell = new()
    tie(cell, layout, -2, 0)
    nplus(cell, layout, first - 2, 0)
    tie(cell, layout, -2, 100)
    nplus(cell, layout, second - 2, 100)
    wide_pair(cell, layout, METAL2, 0, 1.0)
    return layout


def tie_in_well():
    # A tie inside an NWell is no substrate tie, so the far one at 22 um counts.
    layout, cell = new()
    tie(cell, layout, -2, 0)
    nplus(cell, layout, 20, 0)
    tie(cell, layout, 24, 0)
    box(cell, layout, NWELL, 23, -1, 27, 3)
    wide_pair(cell, layout, METAL2, 0, 1.0)
    return layout


def tied():
    # A tie beside a small N+ area, so LU.b holds and only spacing is tested.
    layout, cell = new()
    tie(cell, layout, -2, -10)
    nplus(cell, layout, 2, -10)
    return layout, cell


def space_at(layer, space):
    layout, cell = tied()
    wide_pair(cell, layout, layer, 0, space)
    return layout


def wide_wide(space):
    # Two wide lines face each other, so each is the other's wide neighbour.
    layout, cell = tied()
    wide_pair(cell, layout, METAL2, 0, space, second=1.0)
    return layout


def space_two(first, second):
    layout, cell = tied()
    wide_pair(cell, layout, METAL2, 0, first)
    wide_pair(cell, layout, METAL2, 20, second)
    return layout


def short_run():
    # A run of 0.8 um is under the rule's 1 um, so only the 2 um search window remains.
    layout, cell = tied()
    box(cell, layout, METAL2, 0, 0, 1, 5)
    box(cell, layout, METAL2, 1.1, 0, 1.3, 0.8)
    return layout


def no_tie():
    layout, cell = new()
    nplus(cell, layout, 0, 0)
    wide_pair(cell, layout, METAL2, 0, 1.0)
    return layout


def no_wide_metal():
    layout, cell = new()
    tie(cell, layout, -2, 0)
    nplus(cell, layout, 2, 0)
    box(cell, layout, METAL2, 0, 10, 0.2, 15)
    return layout


CASES = {
    "tie_19":           lambda: tie_at(19),
    "tie_21":           lambda: tie_at(21),
    "tie_19_21":        lambda: tie_two(19, 21),
    "tie_21_19":        lambda: tie_two(21, 19),
    "tie_in_well":      tie_in_well,
    "metal2_space_025": lambda: space_at(METAL2, 0.25),
    "metal2_space_023": lambda: space_at(METAL2, 0.23),
    "metal2_space_021": lambda: space_at(METAL2, 0.21),
    "metal1_space_023": lambda: space_at(METAL1, 0.23),
    "metal1_space_021": lambda: space_at(METAL1, 0.21),
    "wide_wide_025":    lambda: wide_wide(0.25),
    "wide_wide_023":    lambda: wide_wide(0.23),
    "space_023_020":    lambda: space_two(0.23, 0.20),
    "space_020_023":    lambda: space_two(0.20, 0.23),
    "short_run":        short_run,
    "no_tie":           no_tie,
    "no_wide_metal":    no_wide_metal,
}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/rules_cases"
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        make().write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, "extracted.spice"), "w") as handle:
        handle.write("* case, extracted by Magic\n.subckt case a b\n.ends\n")
    with open(os.path.join(folder, "schematic.spice"), "w") as handle:
        handle.write("* case, schematic\n.subckt case a b\n.ends\n")
    with open(os.path.join(folder, "other.spice"), "w") as handle:
        handle.write("* other, extracted by Magic\n.subckt other a b\n.ends\n")
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58 this is no stream file \xff\xfe")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
