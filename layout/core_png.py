#!/usr/bin/env python3
"""core_png.py: the README's picture of the drawn core (doc/core.png), made from the GDS that
layout/core.tcl writes. Run by `make core-png` with $PYTHON_EXE (it has the klayout module):
    core_png.py OUT.png build/layout/ota.gds build/layout/cmfb.gds build/layout/bias.gds
Each cell is read into one layout of its own and copied, whole, under a top cell, side by side
with 10 um between them, bottoms aligned; the kit's KLayout layer colours; a white background.
The PNG is a generated file: committed with this generator, remade when the layout changes.
"""
import sys

import klayout.db as db
import klayout.lay as lay

LYP = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(out, gds_files, width=1600):
    import os

    top_layout = db.Layout()
    top_layout.dbu = 0.001
    top = top_layout.create_cell("vensettle_core")
    x = 0.0
    for gds in gds_files:
        src = db.Layout()
        src.read(gds)
        cell = src.top_cell()
        copy = top_layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        x += box.width() + 10.0
    tmp = out + ".gds"
    top_layout.write(tmp)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(tmp, 0)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LYP)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(out, width, height)
    os.remove(tmp)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: core_png.py OUT.png CELL.gds ...")
    main(sys.argv[1], sys.argv[2:])
