#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# latchup.py   distance of every part of N+ Activ from a substrate tie (LU.b)
#-------------------------------------------------------------------------------
# The kit's rule LU.b puts no part of N+ Activ outside NWell more than 20 um
# from a pSD-PWell tie. The kit's KLayout deck flags only an N+ Activ shape
# that no grown tie reaches at all, so one wide device whose middle lies far
# from every tie passes it. Here the ties grow in steps of 0.5 um, as the
# deck grows them, until they cover all of N+ Activ in PWell. The number of
# steps is the worst distance, and every part left uncovered at 20 um is a
# miss, printed with its place in the cell's own um.
#
# Usage: latchup.py CELL.gds [CELL.gds ...]
# Exit 0 when every cell meets the rule, 1 on a miss, 2 when a file can't be
# read or holds no N+ Activ in PWell, which leaves nothing to judge.

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

LIMIT  = 20.0      # um, LU.b
STEP   = 0.5       # um, the deck's growth step
SEARCH = 200.0     # um, how far the worst distance is looked for

# IHP SG13G2 layers as GDS number and datatype
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)


class LayoutError(Exception):
    pass


def region(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None or index < 0:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def read(path):
    """The layout's N+ Activ in PWell and its substrate ties, as regions."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = kdb.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    n_activ = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if n_activ.is_empty():
        raise LayoutError(f"{path}: no N+ Activ in PWell, nothing to judge")
    return top.name, layout.dbu, n_activ, ties


def parts(left, dbu):
    """Centres of the parts of a region, in um."""
    centres = (polygon.bbox().center() for polygon in left.each())
    return [(centre.x * dbu, centre.y * dbu) for centre in centres]


def check(path):
    """(cell, worst distance in um or None, parts beyond LIMIT as (x, y) um)

    The worst distance is rounded up to the step, and is None when no tie
    covers the last part within SEARCH, or the cell has no tie at all."""
    cell, dbu, n_activ, ties = read(path)
    if ties.is_empty():
        return cell, None, parts(n_activ, dbu)
    step = round(STEP / dbu)
    reached = ties
    distance = 0.0
    misses = []
    while True:
        left = n_activ - reached
        if left.is_empty():
            return cell, distance, misses
        if distance >= LIMIT and not misses:
            misses = parts(left, dbu)
        if distance >= SEARCH:
            return cell, None, misses
        reached = reached.sized(step)
        distance += STEP


def main(argv=None):
    parser = argparse.ArgumentParser(description="distance of every part of N+ Activ from a substrate tie (LU.b)")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            cell, distance, misses = check(path)
        except LayoutError as error:
            print(f"latchup: {error}", file=sys.stderr)
            status = 2
            continue
        worst = f"{distance:.1f} um" if distance is not None else f"over {SEARCH:.0f} um or no tie"
        if misses:
            print(f"{cell}: LU.b missed, {len(misses)} parts of N+ Activ in PWell more than "
                  f"{LIMIT:.0f} um from a substrate tie, worst {worst}")
            for x, y in misses:
                print(f"  at ({x:.2f}, {y:.2f})")
            status = max(status, 1)
        else:
            print(f"{cell}: LU.b met, every part of N+ Activ in PWell within {worst} "
                  f"of a substrate tie (limit {LIMIT:.0f} um)")
    return status


if __name__ == "__main__":
    sys.exit(main())
