# ----------------------------------------------------------------------------
# latchup.py: reach of every N+ part to a substrate tie
# ----------------------------------------------------------------------------
"""Measures LU.b part by part on the drawn blocks.

The specification asks that every part of an N+ area outside a well lie within
20 um of a substrate tie. The kit's deck flags only an N+ area of which no part
lies within 20 um, so a long device can pass it with its far end out of reach.
This script takes the deck's own layer derivations and finds the farthest
point of N+ from the nearest tie.

    python3 layout/latchup.py bgr_core bgr_amp bgr_startup
"""
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACTIV, NWELL, PSD, ROOT

GDS = ROOT / "build" / "gds"

# ----------------------------------------------------------------------------
# rule and layers
# ----------------------------------------------------------------------------
LIMIT      = 20.0       # um, LU.b
RESOLUTION = 0.01       # um, bisection step of the reported reach
SIDES      = 128        # circle polygon, 0.006 um short of round at 20 um

NSD_BLOCK   = (7, 21)
PWELL_BLOCK = (46, 21)


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# derivations
# ----------------------------------------------------------------------------
def regions(layout, cell):
    """N+ in the p-well and the substrate ties, as the kit's deck derives them."""
    def layer(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        return region

    activ = layer(ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{cell.name}: no Activ")
    psd = layer(PSD)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    n_plus = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_plus, ties


def disc(radius):
    """Polygon inscribed in a circle of the radius, in database units."""
    # Truncation toward zero keeps every vertex on or inside the circle.
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / SIDES)),
                       int(radius * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def beyond(n_plus, ties, radius):
    """Parts of N+ not within the radius of a tie (a disc inscribed in the circle)."""
    reach = ties.minkowski_sum(disc(radius))
    reach.merge()
    return n_plus - reach


# ----------------------------------------------------------------------------
# measure
# ----------------------------------------------------------------------------
def farthest(path, name):
    """Upper bound of the distance from any N+ point to the nearest tie, and where."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {name}")
    n_plus, ties = regions(layout, cell)
    dbu = layout.dbu
    if n_plus.is_empty():
        return 0.0, [], 0, ties.count()
    if ties.is_empty():
        raise LayoutError(f"{name}: N+ but no substrate tie")

    # Outside the inscribed disc means farther than radius * cos(pi / SIDES),
    # so the low bound is taken that much shorter.
    shrink = math.cos(math.pi / SIDES)
    low, high = 0.0, LIMIT
    while not beyond(n_plus, ties, round(high / dbu)).is_empty():
        low, high = high, 2 * high

    # Only a tie within high of some N+ can be the nearest one to it.
    ties = ties.interacting(n_plus.sized(round(high / dbu)))
    step = round(RESOLUTION / dbu)
    low_units, high_units = round(low * shrink / dbu), round(high / dbu)
    while high_units - low_units > step:
        middle = (low_units + high_units) // 2
        if beyond(n_plus, ties, middle).is_empty():
            high_units = middle
        else:
            low_units = middle
    left = beyond(n_plus, ties, max(low_units, 1))
    where = sorted((part.bbox().center().to_dtype(dbu) for part in left.each()),
                   key=lambda point: (point.x, point.y))
    return high_units * dbu, where, n_plus.count(), ties.count()


def main(names):
    if not names:
        raise SystemExit("usage: latchup.py CELL ...")
    failed = False
    for name in names:
        path = GDS / f"{name}.gds"
        if not path.is_file():
            print(f"latchup: {path} is missing")
            failed = True
            continue
        try:
            reach, where, parts, ties = farthest(path, name)
        except LayoutError as error:
            print(f"latchup: {error}")
            failed = True
            continue
        verdict = "met" if reach <= LIMIT else "MISSED"
        place = f" near ({where[0].x:.2f}, {where[0].y:.2f})" if where else ""
        if len(where) > 1:
            place += f" and {len(where) - 1} more"
        print(f"latchup: {name:12s} {parts:4d} N+ parts {ties:4d} ties  "
              f"farthest N+ point {reach:6.2f} um from a tie{place}  "
              f"LU.b at most {LIMIT:.1f} um {verdict}")
        failed |= reach > LIMIT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
