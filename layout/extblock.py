# ============================================================================
# extblock.py  add EXTBlock over the rppd resistors Magic writes
# ============================================================================
import sys

import klayout.db as db

POLY      = (5, 0)
POLY_RES  = (128, 0)
EXT_BLOCK = (111, 0)

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py MAGIC.gds OUT.gds")
source_path, target_path = sys.argv[1:]

layout = db.Layout()
layout.read(source_path)
top = layout.top_cell()


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# EXTBlock covers the resistor's poly, body and contact heads, by 0.18 um,
# as Magic's own EXTBLOCK rule draws it.
resistors = region(POLY_RES)
if resistors.is_empty():
    sys.exit(f"extblock.py: no rppd body (128/0) in {source_path}")
cover = (resistors + region(POLY).interacting(resistors)).merged().sized(180).merged()
if cover.count() != resistors.merged().count():
    sys.exit(f"extblock.py: {resistors.merged().count()} rppd bodies but {cover.count()} covers")
top.shapes(layout.layer(*EXT_BLOCK)).insert(cover)
layout.write(target_path)
