#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  Latch-up tie distance and wide-metal spacing
# ==============================================================================
"""Measure latch-up rule LU.b and the wide-metal spacing rules on one cell.

LU.b is read as written, so every point of an N+ area must lie within 20 um of
a tie. A check that only asks for some part of the area to be that close passes
long N+ strips that end far from any tie.
"""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# A layout drawn with another layer map would pass every rule unseen, so these
# layers must hold shapes.
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, "Metal1": METALS["metal1"]}

LU_B_LIMIT_UM = 20.0
CIRCLE_POINTS = 256
BISECTION_UM = 0.001

# figure, layer, width above, parallel run above, space (um)
WIDE_RULES = [
    ("wide_space_metal1",      "metal1",    0.30,  1.0, 0.22),
    ("wide10_space_metal1",    "metal1",   10.0,  10.0, 0.60),
    ("wide_space_metal2",      "metal2",    0.39,  1.0, 0.24),
    ("wide10_space_metal2",    "metal2",   10.0,  10.0, 0.60),
    ("wide_space_metal3",      "metal3",    0.39,  1.0, 0.24),
    ("wide10_space_metal3",    "metal3",   10.0,  10.0, 0.60),
    ("wide_space_metal4",      "metal4",    0.39,  1.0, 0.24),
    ("wide10_space_metal4",    "metal4",   10.0,  10.0, 0.60),
    ("wide_space_metal5",      "metal5",    0.39,  1.0, 0.24),
    ("wide10_space_metal5",    "metal5",   10.0,  10.0, 0.60),
    ("wide_space_topmetal2",   "topmetal2", 5.0,  50.0, 5.00),
]

# The smallest space is searched up to this multiple of the rule, so a
# clean layout still reports its closest neighbour.
SEARCH_FACTOR = 3


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    """Return (layout, top cell) or raise LayoutError."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), give --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def dilate(region, distance):
    """Grow region by distance (dbu) with a polygon inscribed in the circle.

    The inscribed polygon grows slightly less than the circle, so a distance
    found with it is never smaller than the true one.
    """
    if distance <= 0:
        return region.dup()
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    grown = region.minkowski_sum(db.Polygon(points))
    grown.merge()
    return grown


def lu_b(layout, cell):
    """Return (largest N+ to tie distance in um or None, areas beyond limit)."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    outside_well = (activ - flat_region(layout, cell, NWELL)
                    - flat_region(layout, cell, PWELL_BLOCK))

    nplus = outside_well - psd - flat_region(layout, cell, NSD_BLOCK)
    ties = (outside_well & psd).interacting(flat_region(layout, cell, CONT))
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return None, nplus.count()

    # bisection on the grown ties until they cover every N+ point
    dbu = layout.dbu
    box = (nplus + ties).bbox()
    low = 0
    high = box.width() + box.height()
    step = max(1, round(BISECTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - dilate(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    beyond = nplus - dilate(ties, round(LU_B_LIMIT_UM / dbu))
    return high * dbu, nplus.interacting(beyond).count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space(metal, dbu, width_um, run_um, space_um):
    """Return (smallest space in um or None, violations) beside wide lines."""
    half = round(width_um / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0

    # Projection metrics keep only the facing parts of two edges, so the
    # longest piece of an edge that lies on a wide line is the parallel run.
    # Short wide pieces along one edge, such as via pads, are not added up.
    # A separation check against the wide lines alone is not used because the
    # edges a wide line shares with the metal shield it from other wide lines.
    run = round(run_um / dbu)
    wide_edges = (metal.edges() & wide.edges()).with_length(run + 1, None, False)
    search = round(SEARCH_FACTOR * space_um / dbu)
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, run + 1, None)
    pairs = pairs.interacting(wide_edges)

    spaces = []
    for pair in pairs.each():
        beside_wide = max((part.length() for edge in (pair.first, pair.second)
                           for part in (db.Edges([edge]) & wide_edges).each()), default=0)
        if beside_wide > run:
            spaces.append(pair.distance())
    if not spaces:
        return None, 0
    limit = round(space_um / dbu)
    return min(spaces) * dbu, sum(1 for space in spaces if space < limit)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def figure(value):
    return "none" if value is None else f"{value:.3f}"


def measure(path, cell_name):
    """Return the figures as a list of (name, value) and the violation count."""
    layout, cell = load(path, cell_name)
    empty = [f"{name} ({layer}/{datatype})"
             for name, (layer, datatype) in REQUIRED.items()
             if flat_region(layout, cell, (layer, datatype)).is_empty()]
    if empty:
        raise LayoutError(f"{path}: cell {cell.name} has no shapes on " + ", ".join(empty))

    distance, lu_b_violations = lu_b(layout, cell)
    figures = [("lu_b_max_distance_um", figure(distance)),
               ("lu_b_violations", lu_b_violations)]

    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    wide_violations = 0
    for name, layer, width, run, space in WIDE_RULES:
        smallest, violations = wide_space(metals[layer], layout.dbu, width, run, space)
        figures.append((f"{name}_min_um", figure(smallest)))
        figures.append((f"{name}_violations", violations))
        wide_violations += violations
    figures.append(("wide_space_violations", wide_violations))
    return figures, lu_b_violations + wide_violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and wide-metal spacing.",
        epilog="Exit status 1 on a violation, 2 when the layout cannot be judged.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, the only top cell if omitted")
    args = parser.parse_args(argv)
    try:
        figures, violations = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    if violations:
        print(f"layout_rules: {violations} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
