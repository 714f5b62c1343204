"""Resistor marker fix for GDS written by Magic."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# Grow the body as Magic's own output style does
GROW_UM = 0.18


def add_extblock(layout):
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        markers = db.Region(cell.shapes(marker))
        if markers.is_empty():
            continue
        bodies = db.Region(cell.shapes(poly)).interacting(markers.sized(1)) + markers
        for polygon in bodies.merged().sized(grow).merged().each():
            cell.shapes(block).insert(polygon)
            added += 1
    return added


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: gds_fix.py FILE.gds")
    path = argv[1]
    layout = db.Layout()
    layout.read(path)
    added = add_extblock(layout)
    layout.write(path)
    print(f"gds_fix: {added} EXTBlock shapes added to {path}")


if __name__ == "__main__":
    main(sys.argv)
