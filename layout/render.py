# ============================================================================
# render.py  layout picture from a GDS, no display
# ============================================================================
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: render.py LAYOUT.gds LAYERS.lyp PICTURE.png")
layout_path, layers_path, picture_path = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(layers_path)
view.max_hier()
view.zoom_fit()
view.save_image(picture_path, 900, 1200)
