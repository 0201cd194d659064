#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# fix_gds.py   adds the EXTBlock that Magic leaves off rppd
#-------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (52, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSE  = 0.18


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: fix_gds.py FILE.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    block = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSE / layout.dbu))

    # each rppd is its body (PolyRes under SalBlock) and its GatPoly heads, in
    # a cell of its own, all of it enclosed by EXTBlock
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        bodies = db.Region(cell.shapes(polyres)) & db.Region(cell.shapes(block))
        if bodies.is_empty():
            sys.exit(f"{path}: cell {cell.name} holds no rppd body")
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(extblock).insert((bodies + heads).merged().sized(grow))
        fixed += 1
    if fixed == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {fixed} rppd cells")


if __name__ == "__main__":
    main()
