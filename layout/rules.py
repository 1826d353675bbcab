#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS numbers: SG13G2 Layout Rules Rev. 0.4, section 2 (Layer Table); the kit's
# KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp) give the same.
ACTIV = (1, 0)
NSD_DRAWING = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_DRAWING = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    ACTIV: "Activ", NSD_DRAWING: "nSD", NSD_BLOCK: "nSD:block", PSD: "pSD",
    NWELL: "NWell", PWELL_DRAWING: "PWell", PWELL_BLOCK: "PWell:block",
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
    METAL5: "Metal5", TOPMETAL2: "TopMetal2",
}

# Every drawn block has a tie and first metal, so a cell without either was
# written on another layer map.
REQUIRED = (ACTIV, METAL1)

# (rule, layer, line wider than, parallel run above, least space), all in um.
# SG13G2 Layout Rules Rev. 0.4, section 5.16 (M1.e, M1.f), section 5.17
# (Mn.e, Mn.f for Metal2 to Metal5) and section 5.25 (TM2.bR).
WIDE_METAL_RULES = [("M1.e", METAL1, 0.3, 1.0, 0.22), ("M1.f", METAL1, 10.0, 10.0, 0.6)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_METAL_RULES += [(f"M{number}.e", layer, 0.39, 1.0, 0.24), (f"M{number}.f", layer, 10.0, 10.0, 0.6)]
WIDE_METAL_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

COARSE_SIDES = 32
FINE_SIDES = 256


class RulesError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path} as GDS: {error}") from None
    if not layout.has_cell(top_name):
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RulesError(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, layout.cell(top_name)


def read_layer(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    try:
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
    except RuntimeError as error:
        raise RulesError(f"cannot read {LAYER_NAMES[layer]} ({layer[0]}/{layer[1]}) in {cell.name}: {error}") from None
    return region


def read_layers(layout, cell):
    regions = {layer: read_layer(layout, cell, layer) for layer in LAYER_NAMES}
    for layer in REQUIRED:
        if regions[layer].is_empty():
            raise RulesError(f"{cell.name} has no {LAYER_NAMES[layer]} ({layer[0]}/{layer[1]}) shapes, "
                             "so it is not on the SG13G2 layer map")
    return regions


def disk(radius, sides):
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(sides)])


def covered_within(target, pieces, radius, sides):
    grown = pieces.minkowski_sum(disk(radius, sides)) if radius > 0 else pieces
    return (target - grown).is_empty()


def smallest_cover(target, pieces, low, high, sides):
    """Least radius in dbu, between low (fails) and high (covers), of a disk that carries pieces over target."""
    while high - low > 1:
        middle = (low + high) // 2
        if covered_within(target, pieces, middle, sides):
            high = middle
        else:
            low = middle
    return high


def latchup(regions, layout, cell):
    """LU.b: largest Euclidean distance from N+Activ inside PWell to a pSD-PWell tie, and that N+ area."""
    # derived layers: SG13G2 Layout Rules Rev. 0.4, section 4.2 (Special Layer
    # Configuration); rule LU.b: section 7.2.2
    chip = db.Region(cell.bbox().enlarged(1000, 1000))
    pwell = (chip - (regions[NWELL] + regions[PWELL_BLOCK])) + regions[PWELL_DRAWING]
    nsd = (chip - (regions[PSD] + regions[NSD_BLOCK])) + regions[NSD_DRAWING]
    nplus = (regions[ACTIV] & nsd & pwell).merged()
    ties = (regions[ACTIV] & regions[PSD] & pwell).merged()
    area = nplus.area() * layout.dbu ** 2
    if nplus.is_empty():
        return 0.0, area
    if ties.is_empty():
        return math.inf, area
    if (nplus - ties).is_empty():
        return 0.0, area

    # Holes are split off first, and only ties within the coarse bound are grown.
    pieces = db.Region()
    for polygon in ties.each():
        for part in polygon.decompose_trapezoids():
            pieces.insert(part)
    span = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(span.width(), span.height())) + 1

    # An inscribed polygon covers less than its circle, so each search lands at or
    # just above the true distance, the coarse one within a factor 1/cos(pi/32)
    # and the fine one within 0.002 um at 20 um.
    coarse = smallest_cover(nplus, pieces, 0, high, COARSE_SIDES)
    near = pieces.interacting(nplus.sized(2 * coarse))
    low = max(0, math.floor((coarse - 1) * math.cos(math.pi / COARSE_SIDES)) - 2)
    fine = smallest_cover(nplus, near, low, coarse, FINE_SIDES)
    return fine * layout.dbu, area


def wide_metal(regions, layout):
    """Spaces beside wide lines below the rule, counted as separate gaps, and where they are."""
    found = []
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        # only the wide part's own outline faces a neighbour, so a short wide
        # head on a long narrow line does not count as a long wide line
        wide_edges = wide.edges() & metal.edges()
        pairs = wide_edges.separation_check(metal.edges(), round(space / layout.dbu), False,
                                            db.Metrics.Projection, None, round(run / layout.dbu) + 1, None)
        for gap in pairs.polygons().merged().each():
            found.append((rule, gap.bbox().center().to_dtype(layout.dbu)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--prefix", default="", help="put before every figure's name, such as divider_")
    options = parser.parse_args()
    try:
        layout, cell = load(options.gds, options.top)
        regions = read_layers(layout, cell)
        distance, area = latchup(regions, layout, cell)
        violations = wide_metal(regions, layout)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for rule, place in violations:
        print(f"rules.py: {options.top}: {rule} at ({place.x:.3f}, {place.y:.3f})", file=sys.stderr)
    print(f"{options.prefix}latchup_tie_distance_um = {distance:.3f}")
    print(f"{options.prefix}latchup_nplus_area_um2 = {area:.3f}")
    print(f"{options.prefix}wide_metal_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
