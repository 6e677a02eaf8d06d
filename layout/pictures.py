# Layout pictures
# Renders the bitcell and the tiled array from build/layout/array.gds into doc/img/hdcell.png and
# doc/img/array.png, the column slices (the write driver above the sense stage, each from its own GDS)
# into doc/img/wdrv.png and doc/img/sense.png, and the row slice into doc/img/rowslice.png, with the
# kit's layer colours. Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
# (GDS, cell, picture, width and height in pixels, stipples): the array is drawn in outline and colour
# only, which keeps its picture small
PICTURES = [
    ("build/layout/array.gds", "hdcell", "doc/img/hdcell.png", 900, 380, True),
    ("build/layout/array.gds", "array", "doc/img/array.png", 1400, 700, False),
    ("build/layout/wdrv.gds", "wdrv", "doc/img/wdrv.png", 420, 520, True),
    ("build/layout/sense.gds", "sense", "doc/img/sense.png", 420, 960, True),
    ("build/layout/rowslice.gds", "rowslice", "doc/img/rowslice.png", 1400, 200, True),
]


def render(gds, cell, path, width, height, stipples):
    view = lay.LayoutView()
    view.set_config("no-stipple", "false" if stipples else "true")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


def main():
    if not os.path.exists(LAYERS):
        sys.exit(f"pictures: missing {LAYERS} (set KLAYOUT_PATH to the kit's klayout folder)")
    for gds, cell, path, width, height, stipples in PICTURES:
        if not os.path.exists(gds):
            sys.exit(f"pictures: missing {gds} (run make layout)")
        layout = db.Layout()
        layout.read(gds)
        if not layout.has_cell(cell):
            sys.exit(f"pictures: {gds} has no cell {cell}")
        render(gds, cell, path, width, height, stipples)
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


main()
