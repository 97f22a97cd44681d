#!/usr/bin/env python3
"""Resistor layers for Magic's GDS"""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Grow the implant around a resistor and its heads as Magic does for pSD, and close gaps under the
# EXTBlock and nSD spacing (0.31 um) between neighbouring stripes, in um
MARGIN = 0.18
GAP = 0.16


def layer(layout, pair):
    index = layout.find_layer(*pair)
    return layout.layer(*pair) if index is None else index


def bodies(layout, cell):
    """Resistor bodies of one cell with their poly heads, grown by the implant margin."""
    polyres = db.Region(cell.shapes(layer(layout, POLYRES)))
    salblock = db.Region(cell.shapes(layer(layout, SALBLOCK)))
    body = polyres.interacting(salblock)
    if body.is_empty():
        return body
    heads = db.Region(cell.shapes(layer(layout, POLY))).interacting(body)
    grow = round(MARGIN / layout.dbu)
    close = round(GAP / layout.dbu)
    return (body + heads).merged().sized(grow).sized(close).sized(-close)


def cover(layout, cell, pair, region):
    """Add the region to the layer unless the layer covers it already."""
    index = layer(layout, pair)
    missing = region - db.Region(cell.shapes(index))
    if missing.is_empty():
        return False
    cell.shapes(index).insert(region)
    return True


def main(path):
    layout = db.Layout()
    layout.read(path)
    changed = False

    # Cover each cell's own bodies
    # Magic names each resistor's subcell after its device, and only that name tells an rhigh from an
    # rppd here, because nSD is the layer that would.
    for cell in layout.each_cell():
        region = bodies(layout, cell)
        if region.is_empty():
            continue
        high = "rhigh" in cell.name.lower()
        added = cover(layout, cell, EXTBLOCK, region)
        if high:
            added = cover(layout, cell, NSD, region) or added
        kind = "rhigh" if high else "rppd"
        print(f"{path}: {cell.name} ({kind}) {'covered' if added else 'already covered'}")
        changed = changed or added

    # Rewrite only a file that changed
    if changed:
        layout.write(path)
    else:
        print(f"{path}: no resistor layers to add")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE tools/resistor_layers.py FILE.gds (rewritten in place)")
    main(sys.argv[1])
