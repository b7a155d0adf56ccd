# Latch-up tie check
#
# Checks that every part of each drawn block's N+Activ in PWell lies within
# 20 um of a pSD-PWell tie (the kit's rule LU.b). The kit's main KLayout
# deck, which signoff runs, passes a whole N+Activ shape when any part of it
# is within reach, so a 20 um finger tied at one end only passes there. LU.a,
# for P+Activ in NWell, is left to signoff, whose second deck
# (sg13g2_maximal.drc) checks it part by part.
# Run it with a Python that has klayout: check_ties.py BLOCK.gds ...
# Each file's top cell is the cell named as the file.
import sys
from pathlib import Path

import klayout.db as db

REACH_UM = 20.0
# The reach is a 64-sided polygon inside the circle, so a corner is never
# taken as nearer than it is.
CIRCLE_POINTS = 64


class TieError(Exception):
    """A layout that can't be checked."""


def layer_region(layout, cell, layer, datatype):
    """Return the merged shapes of one layer under a cell."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def within_reach(ties, dbu):
    """Return the area within REACH_UM of any tie."""
    radius = int(round(REACH_UM / dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return ties.minkowski_sum(circle).merged()


def far_parts(path, cell_name):
    """Return the N+Activ parts in PWell beyond reach of a tie, in um boxes.

    A cell with no N+Activ in PWell gets None.
    """
    if not Path(path).is_file():
        raise TieError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TieError(f"{path}: unreadable GDS: {error}") from error
    if not layout.has_cell(cell_name):
        raise TieError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)

    # derive the wells and diffusions as the kit's deck does
    activ = layer_region(layout, cell, 1, 0)
    if activ.is_empty():
        raise TieError(f"{path}: cell {cell_name} has no Activ")
    psd = layer_region(layout, cell, 14, 0)
    nsd_block = layer_region(layout, cell, 7, 21)
    nwell = layer_region(layout, cell, 31, 0)
    pwell_block = layer_region(layout, cell, 46, 21)
    digisub = layer_region(layout, cell, 16, 0)
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_edge
    devices = (activ - (psd + nsd_block)) & pwell
    ties = activ & psd & pwell
    if devices.is_empty():
        return None

    # take away what lies within reach of a tie
    far = devices - within_reach(ties, layout.dbu)
    return [box_um(polygon.bbox(), layout.dbu) for polygon in far.each()]


def box_um(box, dbu):
    """Return a box's corners in um."""
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def main(paths):
    if not paths:
        sys.exit("usage: check_ties.py BLOCK.gds ...")
    misses = 0
    for path in paths:
        cell_name = Path(path).stem
        try:
            boxes = far_parts(path, cell_name)
        except TieError as error:
            print(f"check_ties: {error}", flush=True)
            return 1
        if boxes is None:
            print(f"check_ties: {cell_name} LU.b: no N+Activ in PWell", flush=True)
            continue
        if not boxes:
            print(f"check_ties: {cell_name} LU.b: every part within {REACH_UM:g} um of a tie",
                  flush=True)
            continue
        misses += len(boxes)
        print(f"check_ties: {cell_name} LU.b: {len(boxes)} parts beyond {REACH_UM:g} um of a tie",
              flush=True)
        for x1, y1, x2, y2 in boxes[:10]:
            print(f"  ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
    print(f"check_ties: {misses} parts beyond reach in {len(paths)} blocks", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
