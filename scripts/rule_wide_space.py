#!/usr/bin/env python3
"""Space beside wide metal"""

import sys

import klayout.db as db

from gds_rules import MeasureError, open_cell

# layers of the kit's sg13g2.lyp, drawing and filler
METALS = {
    "Metal1": [(8, 0), (8, 22)],
    "Metal2": [(10, 0), (10, 22)],
    "Metal3": [(30, 0), (30, 22)],
    "Metal4": [(50, 0), (50, 22)],
    "Metal5": [(67, 0), (67, 22)],
    "TopMetal2": [(134, 0), (134, 22)],
}

# layer, width over, parallel run over, least space (um)
BANDS = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Neighbours are searched out to twice the required space, so a layout with
# none that close reports the smallest required space as a lower bound.
SEARCH_FACTOR = 2.0
LISTED = 10


def read_metal(layout, cell, layers):
    region = db.Region()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def check_band(metal, dbu, width_over, run_over, space):
    # Opening by a square just wider than the threshold keeps the parts of
    # the metal that are strictly wider than it.
    half = round(width_over / dbu) // 2 + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return [], db.Region()

    # measure wide edges against every metal edge
    wide_edges = metal.edges() & wide.edges()
    search = round(SEARCH_FACTOR * space / dbu)
    pairs = wide_edges.separation_check(
        metal.edges(), search, False, db.Metrics.Projection, None,
        round(run_over / dbu) + 1, None)

    # collect distances and violation markers
    required = round(space / dbu)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    close = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() < required:
            close.insert(pair)
    markers = close.polygons(1).merged()
    return distances, markers


def measure(layout, cell):
    dbu = layout.dbu
    metals = {name: read_metal(layout, cell, layers) for name, layers in METALS.items()}
    present = [name for name, region in metals.items() if not region.is_empty()]
    print(f"rule_wide_space: metal present on {' '.join(present) or 'no layer'}")

    worst = None
    floor = None
    violations = []
    for name, width_over, run_over, space in BANDS:
        metal = metals[name]
        if metal.is_empty():
            continue
        floor = space if floor is None else min(floor, space)

        # measure one band
        distances, markers = check_band(metal, dbu, width_over, run_over, space)
        label = f"{name} wider than {width_over:g} um, run over {run_over:g} um, space {space:g} um"
        if distances:
            margin = min(distances) - space
            worst = margin if worst is None else min(worst, margin)
            print(f"rule_wide_space: {label}: least space {min(distances):.3f} um, "
                  f"{markers.count()} violations")
        else:
            print(f"rule_wide_space: {label}: no neighbour within {SEARCH_FACTOR * space:g} um")
        violations += [(name, space, polygon) for polygon in markers.each()]

    if floor is None:
        print("rule_wide_space: no metal on any checked layer")
        floor = min(space for _, _, _, space in BANDS)
    if worst is None:
        worst = floor
    return worst, violations


def main():
    layout, cell = open_cell("rule_wide_space", "space beside wide metal lines (Mx.e, Mx.f, TM2.bR)")
    try:
        worst, violations = measure(layout, cell)
    except MeasureError as error:
        print(f"rule_wide_space: {error}", file=sys.stderr)
        return 1

    # list the violations
    for name, space, polygon in violations[:LISTED]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"rule_wide_space: {name} under {space:g} um at {box}")
    if len(violations) > LISTED:
        print(f"rule_wide_space: {len(violations) - LISTED} more")

    print(f"wide_space_worst_margin_um = {worst:.3f}")
    print(f"wide_space_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
