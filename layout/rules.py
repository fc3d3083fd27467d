#!/usr/bin/env python3
# ============================================================================
# rules.py: latch-up tie distance and wide-metal spacing margins
# ============================================================================

import math
import sys

import klayout.db as db

# GDS layers, layer and datatype
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# LU.b
TIE_DISTANCE_UM = 20.0

# wide-line spacing: name, layers, wider than, run above, space (um)
SPACING_RULES = [
    ("metal1_wide",          ["metal1"],                                0.30,  1.0, 0.22),
    ("metal1_very_wide",     ["metal1"],                               10.0,  10.0, 0.60),
    ("metaln_wide",          ["metal2", "metal3", "metal4", "metal5"],  0.39,  1.0, 0.24),
    ("metaln_very_wide",     ["metal2", "metal3", "metal4", "metal5"], 10.0,  10.0, 0.60),
    ("topmetal2_wide",       ["topmetal2"],                             5.0,  50.0, 5.00),
]

# Margins above this read as this value, because the search for a neighbour
# stops there.
SEARCH_UM = 2.0

CIRCLE_POINTS = 64
RESOLUTION_UM = 0.002


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    # Inscribed polygon, so a distance reads at most 0.12% long, never short.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance_um(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)

    everything = db.Region(top.bbox()).sized(round(1.0 / dbu))
    pwell = everything - pwell_block - nwell
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise RuleError("no N+ area outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("N+ area outside a well and no substrate tie at all")

    def covered(distance):
        if distance == 0:
            return (nplus - ties).is_empty()
        return (nplus - ties.minkowski_sum(circle(distance))).is_empty()

    box = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    if covered(low):
        return 0.0
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


def space_margins_um(layout, top):
    dbu = layout.dbu
    margins = {}
    found_wide = False
    for name, layers, width, run, space in SPACING_RULES:
        worst = None
        for layer in layers:
            metal = region(layout, top, METALS[layer])
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            found_wide = True
            # Shielding is off, since a wide line's own edges coincide with its
            # metal edges and would hide it from a wide neighbour.
            pairs = metal.separation_check(
                wide, round((space + SEARCH_UM) / dbu), False, db.Metrics.Projection,
                None, round(run / dbu) + 1, None, False)
            for pair in pairs.each():
                margin = pair.distance() * dbu - space
                if worst is None or margin < worst:
                    worst = margin
        if worst is not None:
            margins[name] = min(worst, SEARCH_UM)
    if not found_wide:
        raise RuleError("no metal line wide enough for a spacing rule, so the spacing rules have nothing to measure")
    return margins


# The sign-off hands over the netlist that it simulates for the cell. Its
# margins count only if that netlist is the extraction of this very GDS cell.
def check_netlist(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if f"* {cell}, extracted by Magic" not in text:
        raise RuleError(f"{path} holds no extraction of {cell}, so the layout measured is not the one simulated")
    if f".subckt {cell} " not in text:
        raise RuleError(f"{path} has no subcircuit {cell}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1])
        if len(argv) == 3:
            check_netlist(argv[2], top.name)
        distance = tie_distance_um(layout, top)
        margins = space_margins_um(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"tie_distance_um = {distance:.4f}")
    print(f"tie_margin_um = {TIE_DISTANCE_UM - distance:.4f}")
    for name, margin in margins.items():
        print(f"{name}_space_margin_um = {margin:.4f}")
    worst = min(margins.values(), default=SEARCH_UM)
    print(f"space_margin_um = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
