"""Draws a cell's GDS as a small PNG for doc/. make pictures runs it.

Usage: $PYTHON_EXE layout/picture.py CELL.gds OUT.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 700


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    gds, png = argv
    if not os.path.isfile(gds):
        raise SystemExit(f"picture.py: no layout {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"picture.py: no layer properties {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"{png}: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
