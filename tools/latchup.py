#!/usr/bin/env python3
"""Latch-up rule LU.b of the SG13G2 layout rules, as the rule is written: every part of N+ Activ
outside NWell lies within 20 um of a pSD substrate tie.

The kit's KLayout deck grows the ties by 20 um and flags only N+ shapes that touch none of the
grown ties, so a long finger with one end near a tie passes there whatever its length. This check
takes the grown ties away from the N+ Activ and reports each part that is left. A tie is pSD Activ
outside NWell with at least one contact on it, and the ties grow by a 64-sided polygon inside a
circle of the rule's radius, which reaches at most 0.025 um short of the circle.

It prints the number of parts left, each part's box, and the farthest distance of any N+ Activ
from a tie (found by halving to 0.01 um), and exits 1 when a part is left. A missing or unreadable
file, a missing cell, or a cell with no N+ Activ outside NWell exits 2.
"""
import argparse
import math
import sys

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
SIDES = 64
RESOLUTION = 0.01


class LayoutError(Exception):
    pass


def read(path, cell_name):
    try:
        import klayout.db as db
    except ImportError as error:
        raise LayoutError("the klayout Python module is not installed") from error
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:      # KLayout raises RuntimeError with the reader's message
        raise LayoutError(f"{path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name}")
    return db, layout, cell


def regions(db, layout, cell):
    def layer(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    activ, psd, nwell = layer(*ACTIV), layer(*PSD), layer(*NWELL)
    pwell = db.Region(cell.bbox()) - layer(*PWELL_BLOCK) - nwell
    ties = ((activ & psd) & pwell).merged().interacting(layer(*CONT))
    n_active = ((activ - psd - layer(*NSD_BLOCK)) & pwell).merged()
    return ties, n_active


def grown(db, layout, ties, radius):
    """The ties grown by a polygon of SIDES sides inscribed in a circle of radius um."""
    if radius <= 0:
        return ties.dup()
    r = radius / layout.dbu
    points = [db.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                       round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    shape = db.Polygon(points)
    return ties.minkowski_sum(shape).merged()


def check(path, cell_name, distance):
    db, layout, cell = read(path, cell_name)
    ties, n_active = regions(db, layout, cell)
    if n_active.is_empty():
        raise LayoutError(f"{path}: {cell_name} has no N+ Activ outside NWell")
    dbu = layout.dbu
    left = n_active - grown(db, layout, ties, distance)
    parts = sorted(((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                    for box in (polygon.bbox() for polygon in left.each())))
    # Farthest distance: the smallest radius that leaves nothing, halved down to RESOLUTION.
    box = cell.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    if ties.is_empty():
        farthest = math.inf
    else:
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            if (n_active - grown(db, layout, ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        farthest = high
    return parts, farthest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--distance", type=float, default=20.0, help="the rule's radius in um")
    args = parser.parse_args(argv)
    try:
        parts, farthest = check(args.gds, args.cell, args.distance)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    for x0, y0, x1, y1 in parts:
        print(f"LU.b part beyond {args.distance:g} um: ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    print(f"LU.b {args.cell}: {len(parts)} parts of N+ Activ beyond {args.distance:g} um of a "
          f"substrate tie; the farthest lies {farthest:.2f} um from one")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main())
