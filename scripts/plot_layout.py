import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CELLS = ("column", "replica_column", "row_driver")
WIDTH = 240  # pixels across the column; the other cells keep its scale


def plot(cell_name, scale):
    gds = os.path.join(ROOT, "build", "layout", f"{cell_name}.gds")
    png = os.path.join(ROOT, "doc", f"{cell_name}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # Layers are drawn in outline: their stipples would take the image past 200 kB.
    view.set_config("no-stipple", "true")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image_with_options(png, width, height, 1, 2, 0, box, False)
    print(f"wrote {png}")


def main(cells):
    scale = WIDTH / 4.60  # pixels per um, from the column's pitch
    for cell_name in cells or CELLS:
        plot(cell_name, scale)


if __name__ == "__main__":
    main(sys.argv[1:])
