#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Renders a GDS cell to a small PNG
# ==============================================================================
"""Draws a cell of a GDS file with the kit's layer colours, for the documents."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="region in um, the whole cell by default")
    parser.add_argument("--layers", default=os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    options = parser.parse_args()

    if not os.path.isfile(options.gds):
        sys.exit(f"layout_png: no GDS file {options.gds}")
    if not os.path.isfile(options.layers):
        sys.exit(f"layout_png: no layer properties {options.layers}")

    view = lay.LayoutView()
    view.load_layout(options.gds)
    layout = view.cellview(0).layout()
    if not layout.has_cell(options.cell):
        sys.exit(f"layout_png: no cell {options.cell} in {options.gds}")
    view.select_cell(layout.cell(options.cell).cell_index(), 0)
    view.load_layer_props(options.layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    if options.window:
        view.zoom_box(db.DBox(*options.window))
    else:
        view.zoom_fit()
    view.save_image(options.out, options.width, options.height)


if __name__ == "__main__":
    main()
