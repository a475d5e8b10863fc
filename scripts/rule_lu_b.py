#!/usr/bin/env python3
"""LU.b substrate tie distance"""

import math
import sys

import klayout.db as db

from gds_rules import MeasureError, open_cell

# layers of the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LIMIT_UM = 20.0
RESOLUTION_UM = 0.005
CIRCLE_POINTS = 128
LISTED = 10


def read_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    # Vertices sit on the circle, so the polygon lies inside it and a point
    # it covers is truly within the radius.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
        for i in range(CIRCLE_POINTS)
    ])


def uncovered(nplus, ties, radius):
    reach = ties.minkowski_sum(disc(radius)).merged()
    return nplus - reach


def measure(layout, cell):
    dbu = layout.dbu

    # split the active area
    activ = read_region(layout, cell, ACTIV)
    psd = read_region(layout, cell, PSD)
    nwell = read_region(layout, cell, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    print(f"rule_lu_b: {nplus.count()} N+ regions outside n-well, {ties.count()} substrate tie regions")

    if nplus.is_empty():
        print("rule_lu_b: no N+ active outside n-well, nothing to tie")
        return 0.0, []
    if ties.is_empty():
        print("rule_lu_b: no substrate tie at all")
        return math.inf, list(nplus.each())

    # find regions beyond the limit
    limit = round(LIMIT_UM / dbu)
    outside = uncovered(nplus, ties, limit)
    violating = list(nplus.interacting(outside).each())

    # bisect the worst distance
    # Every N+ point lies within the diagonal of the joint bounding box of
    # any tie, so that radius is always enough.
    frame = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(frame.width(), frame.height())) + 1
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violating


def main():
    layout, cell = open_cell("rule_lu_b", "LU.b: N+ active outside n-well within 20 um of a substrate tie")
    try:
        worst, violating = measure(layout, cell)
    except MeasureError as error:
        print(f"rule_lu_b: {error}", file=sys.stderr)
        return 1

    # list the violating regions
    for polygon in violating[:LISTED]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"rule_lu_b: N+ beyond {LIMIT_UM:g} um of a tie at {box}")
    if len(violating) > LISTED:
        print(f"rule_lu_b: {len(violating) - LISTED} more")

    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_violations = {len(violating)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
