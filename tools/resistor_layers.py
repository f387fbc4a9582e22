#!/usr/bin/env python3
"""Add the implant layers that Magic leaves out of IHP poly resistors.

Magic writes rppd and rhigh with no EXTBlock (111/0) and rhigh with no nSD (7/0), so the kit's
LVS sees no resistor there. Both layers are drawn over each resistor (its POLYRES body and the
Poly heads that touch it) grown by 0.18 um, inside the resistor's own cell.
"""
import argparse
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
MERGE_UM = 0.155


def add_layers(layout):
    """Returns the names of the cells that got the layers."""
    grow = int(round(GROW_UM / layout.dbu))
    merge = int(round(MERGE_UM / layout.dbu))
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLYRES)
    changed = []
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (bodies + heads).merged().sized(grow).sized(merge).sized(-merge).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
        if cell.name.lower().startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(cover)
        changed.append(cell.name)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target")
    parser.add_argument("--expect", type=int, default=1, help="least number of resistor cells")
    args = parser.parse_args(argv)
    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 1
    changed = add_layers(layout)
    if len(changed) < args.expect:
        print(f"resistor_layers: {len(changed)} resistor cells in {args.source}, expected {args.expect} or more", file=sys.stderr)
        return 1
    layout.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
