#!/usr/bin/env python3
"""Own measure of two IHP SG13G2 layout rules: LU.b and the wide-metal spacing."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.gds import GdsError, load_top  # noqa: E402

# GDS layers from the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LU.b: every part of N+Activ in PWell within this of a substrate tie
TIE_REACH_UM = 20.0

# The reach is a 64-gon inside the circle, so a distance reads at most 0.12 % long
CIRCLE_POINTS = 64

# Wide-line spacing: kit rule, width over, parallel run over, least space (um)
METAL_N = [
    ("e", 0.39, 1.0, 0.24),
    ("f", 10.0, 10.0, 0.6),
]
WIDE_METAL = [
    ("M1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("M2", (10, 0), [(f"M2.{rule}", *values) for rule, *values in METAL_N]),
    ("M3", (30, 0), [(f"M3.{rule}", *values) for rule, *values in METAL_N]),
    ("M4", (50, 0), [(f"M4.{rule}", *values) for rule, *values in METAL_N]),
    ("M5", (67, 0), [(f"M5.{rule}", *values) for rule, *values in METAL_N]),
    ("TM2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(shapes, distance):
    points = [
        db.Point(
            math.trunc(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
            math.trunc(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)),
        )
        for k in range(CIRCLE_POINTS)
    ]
    return shapes.minkowski_sum(db.Polygon(points)).merged()


def farthest_distance(n_plus, ties, dbu):
    """Largest distance of any N+ point to its nearest tie, to the 5 nm grid."""
    low = 0
    high = round(TIE_REACH_UM / dbu)
    while not (n_plus - reach(ties, high)).is_empty():
        low, high = high, 2 * high

    step = max(1, round(0.005 / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    # The kit's PWell also leaves out a 1 nm ring inside the DigiSub edge
    digisub = region(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    outside_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + digisub_edge

    # N+Activ and pSD-PWell ties as the kit derives them; a tie also needs a contact
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - outside_pwell
    ties = ((activ & psd) - outside_pwell).overlapping(region(layout, cell, CONT))
    if n_plus.is_empty():
        return None, "no N+ area in PWell", []

    far = n_plus - reach(ties, round(TIE_REACH_UM / dbu))
    places = [
        f"N+ part at {box_text(polygon.bbox(), dbu)} um is over {TIE_REACH_UM:g} um from every tie"
        for polygon in far.each()
    ]
    if ties.is_empty():
        return len(places), "no substrate tie", places
    largest = farthest_distance(n_plus, ties, dbu)
    return len(places), f"largest N+ to tie distance {largest:.2f} um", places


def check_wide_metal(layout, cell, layer, rules, inductor):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None, []

    places = []
    for rule, width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # TM2.bR is not checked within IND
        if rule.startswith("TM2"):
            wide -= inductor
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Projection, None, round(run / dbu) + 1, None
        )
        for marker in pairs.polygons().merged().each():
            found = min(pair.distance() for pair in pairs.each() if pair.bbox().overlaps(marker.bbox()))
            places.append(
                f"{rule} space {found * dbu:.3f} um < {space:g} um beside a line over {width:g} um"
                f" at {box_text(marker.bbox(), dbu)} um"
            )
    return len(places), places


def check_file(path, cell_name):
    """Print one line per rule and layer; return True when all ran clean."""
    try:
        layout, cell = load_top(path, cell_name)
    except GdsError as error:
        hint = ": name one with --cell" if str(error).startswith("several top cells") else ""
        print(f"{path}: cannot check: {error}{hint}")
        return False

    clean = True
    measured = False

    count, summary, places = check_latchup(layout, cell)
    if count is None:
        print(f"{path} LU.b: not measured ({summary})")
    else:
        measured = True
        clean &= count == 0
        print(f"{path} LU.b: {count} violations ({summary})")
    for place in places:
        print(f"  {place}")

    inductor = region(layout, cell, IND)
    for name, layer, rules in WIDE_METAL:
        count, places = check_wide_metal(layout, cell, layer, rules, inductor)
        if count is None:
            print(f"{path} wide_metal {name}: not measured (no {name} on {layer[0]}/{layer[1]})")
            continue
        measured = True
        clean &= count == 0
        print(f"{path} wide_metal {name}: {count} violations")
        for place in places:
            print(f"  {place}")

    if not measured:
        print(f"{path}: cannot check: no N+ area in PWell and no metal in {cell.name}")
        return False
    return clean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="drawn layout (GDS)")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    results = [check_file(path, arguments.cell) for path in arguments.gds]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
