# Layout pictures
# Renders the bitcell and the tiled array from build/layout/array.gds into doc/img/hdcell.png and
# doc/img/array.png with the kit's layer colours. Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/array.gds"
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
# (cell, picture, width and height in pixels, stipples): the array is drawn in outline and colour only,
# which keeps its picture small
PICTURES = [("hdcell", "doc/img/hdcell.png", 900, 380, True), ("array", "doc/img/array.png", 1400, 700, False)]


def render(cell, path, width, height, stipples):
    view = lay.LayoutView()
    view.set_config("no-stipple", "false" if stipples else "true")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


def main():
    if not os.path.exists(GDS) or not os.path.exists(LAYERS):
        sys.exit(f"pictures: missing {GDS} or {LAYERS} (run make layout; set KLAYOUT_PATH to the kit's klayout folder)")
    layout = db.Layout()
    layout.read(GDS)
    for cell, path, width, height, stipples in PICTURES:
        if not layout.has_cell(cell):
            sys.exit(f"pictures: {GDS} has no cell {cell}")
        render(cell, path, width, height, stipples)
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


main()
