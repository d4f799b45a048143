"""The layout's picture: a PNG of a GDS drawn with the kit's KLayout layer colours.

    $PYTHON_EXE layout/png.py build/layout/kolvar_core.gds doc/kolvar_core_layout.png

Generator of doc/kolvar_core_layout.png (`make layout-png`); the GDS itself is built by `make layout`
and never committed. Needs the klayout module ($PYTHON_EXE has it) and the kit under $PDK_ROOT.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900          # pixels; the height follows the cell's aspect


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, WIDTH, height)
    if not os.path.getsize(png):
        sys.exit(f"{png}: empty picture")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/png.py GDS PNG")
    main(*sys.argv[1:])
