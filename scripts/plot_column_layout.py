import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "column.gds")
PNG = os.path.join(ROOT, "doc", "column_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# Layers are drawn in outline: their stipples would take the image past 200 kB.
view.set_config("no-stipple", "true")
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

cell = view.active_cellview().layout().top_cell()
box = cell.dbbox()
width = 240
height = int(width * box.height() / box.width())
view.save_image_with_options(PNG, width, height, 1, 2, 0, box, False)
print(f"wrote {PNG}")
