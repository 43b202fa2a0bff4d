#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd that Magic wrote without it.

Magic writes rppd without EXTBlock, which the kit's deck and Magic's own GDS
reader both need to see a resistor. The kit's rppd cell draws EXTBlock over
the resistor's pSD and SalBlock, so this does the same in each cell that holds
rppd poly (PolyRes 128/0). rsil poly lies under RES (24/0) and gets its
EXTBlock from Magic, so it is left alone.
"""

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
RES = (24, 0)
EXTBLOCK = (111, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def add_extblock(layout):
    """Return the number of cells given EXTBlock."""
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        resistors = region(layout, cell, POLYRES) - region(layout, cell, RES)
        if resistors.is_empty():
            continue
        implant = region(layout, cell, PSD) + region(layout, cell, SALBLOCK)
        block = implant.merged().interacting(resistors)
        if block.is_empty():
            raise SystemExit(f"{cell.name}: rppd poly with no pSD or SalBlock over it")
        cell.shapes(target).insert(block)
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="GDS from Magic")
    parser.add_argument("target", help="GDS to write")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.source)
    count = add_extblock(layout)
    if count == 0:
        print(f"{arguments.source}: no rppd found", file=sys.stderr)
        return 1
    layout.write(arguments.target)
    print(f"{arguments.target}: EXTBlock added in {count} cell(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
