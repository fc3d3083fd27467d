# ============================================================================
# render.py  layout picture from a GDS, no display
# ============================================================================
import sys

import klayout.lay as lay

if len(sys.argv) not in (4, 6):
    sys.exit("usage: render.py LAYOUT.gds LAYERS.lyp PICTURE.png [WIDTH HEIGHT]")
layout_path, layers_path, picture_path = sys.argv[1:4]
width, height = (int(size) for size in sys.argv[4:6]) if len(sys.argv) == 6 else (900, 1200)

view = lay.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(layers_path)
view.max_hier()
view.zoom_fit()
view.save_image(picture_path, width, height)
