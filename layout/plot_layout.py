#!/usr/bin/env python3
"""Draw a small PNG of the built csa_core GDS with the kit's KLayout layer colours.

usage: plot_layout.py GDS PNG [WIDTH_PX]
Needs the klayout Python module ($PYTHON_EXE) and $PDK_ROOT.  Fails on a missing or
unreadable GDS, or on a GDS without the cell csa_core.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELL = "csa_core"


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no GDS at {gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(CELL):
        sys.exit(f"plot_layout: {gds} has no cell {CELL}")
    view.cellview(0).cell = layout.cell(CELL)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(CELL).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot_layout: {png} ({width} x {height} px) from {gds}, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
