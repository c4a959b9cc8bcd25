# VCDU pair layout picture

import os
import sys

import pya

SOURCE = "build/layout/vcdu_pair.gds"
TARGET = os.environ.get("PLOT_TARGET", "doc/vcdu_pair_layout.png")
WIDTH = int(os.environ.get("PLOT_WIDTH", "1000"))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Check the layout exists before opening a view on it
if not os.path.isfile(SOURCE):
    sys.exit(f"plot: missing {SOURCE}; run make layout first")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Hide marker layers that only clutter the picture
for layer_props in view.each_layer():
    if layer_props.source_layer in (51, 63, 40, 32):
        layer_props.visible = False

bbox = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * bbox.height() / bbox.width()))
view.save_image(TARGET, WIDTH, height)
print(f"plot: wrote {TARGET} ({WIDTH} x {height})")
