# ----------------------------------------------------------------------------
# bipolar.py: common-centroid npn13G2 array of bgr_core
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
from common import METAL1, METAL2, METAL3, VIA1, VIA2, rect

NAME = "bgr_core_bipolar"

# ----------------------------------------------------------------------------
# array and tracks
# ----------------------------------------------------------------------------
COLUMNS         = 8
ROWS            = 8
PITCH_X         = 7.2
PITCH_Y         = 7.6
Q1_UNITS        = {(3, 3), (3, 4), (4, 3), (4, 4)}

RAIL            = 0.8         # width of every Metal1 trunk and Metal2 rail
COLLECTOR_TRACK = 2.3         # rail centre above the unit centre, base and collector
EMITTER_TRACK   = -2.7        # rail centre below the unit centre, emitter
RAIL_START      = 1.0         # rail overhang left of the first active column
SEGMENT_GAP     = 0.6
MARGIN          = 1.0         # unit pSD to tie ring
TRUNK_Q2        = 1.3         # right trunks, from the last column's pSD
TRUNK_E         = 2.7
RING_CLEARANCE  = 4.0

VIA_SIZE        = 0.19
VIA_PITCH       = 0.41
PAD             = 1.2

# ----------------------------------------------------------------------------
# npn13G2 terminals, kit cell coordinates
# ----------------------------------------------------------------------------
# Base and collector are Metal1 bars below and above the emitter, and the
# emitter is already brought up to Metal2 inside the cell.
BASE_BAR        = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR_BAR   = (-0.925, 1.01, 0.925, 1.25)
EMITTER_PLATE   = (-0.925, -0.785, 0.925, 0.77)
STUB            = 0.45        # half width of every unit stub
STUB_OVERLAP    = 0.3         # emitter stub reach into the emitter plate
# The base to collector straps keep 0.25 um from the 0.7 um wide emitter
# Metal1, because M1.e asks 0.22 um next to lines wider than 0.3 um.
STRAP           = (0.6, 0.975)
TAP_METAL       = (0.09, 0.69)


def vias(cell, layer, x, y, columns, rows):
    """Via squares centred on (x, y) at the minimum pitch; metals drawn apart."""
    for column in range(columns):
        for row in range(rows):
            vx = x + (column - (columns - 1) / 2) * VIA_PITCH
            vy = y + (row - (rows - 1) / 2) * VIA_PITCH
            rect(cell, layer, vx - VIA_SIZE / 2, vy - VIA_SIZE / 2,
                 vx + VIA_SIZE / 2, vy + VIA_SIZE / 2)


def role(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    return "va" if (row, column) in Q1_UNITS else "q2"


# ----------------------------------------------------------------------------
# part
# ----------------------------------------------------------------------------
def build(devices):
    cell = gdstk.Cell(NAME)
    npn, ptap = devices["npn13G2"], devices["ptap"]
    (unit_x0, unit_y0), (unit_x1, unit_y1) = npn.bounding_box()
    (tap_x0, tap_y0), (tap_x1, tap_y1) = ptap.bounding_box()
    tap_pitch = common.snap(tap_x1 + tap_x0)
    origin = -tap_x0

    # unit centres
    ring_inner = origin + tap_pitch + MARGIN
    x_first = common.snap(ring_inner - unit_x0)
    y_first = common.snap(ring_inner - unit_y0)

    def centre_x(column):
        return x_first + column * PITCH_X

    def centre_y(row):
        return y_first + row * PITCH_Y

    array_right = centre_x(COLUMNS - 1) + unit_x1
    array_top = centre_y(ROWS - 1) + unit_y1
    q2_x = array_right + TRUNK_Q2
    e_x = array_right + TRUNK_E

    # tie ring size, whole ptap steps
    taps_x = math.ceil((array_right + RING_CLEARANCE - origin) / tap_pitch) + 1
    taps_y = math.ceil((array_top + MARGIN - origin) / tap_pitch) + 1
    ring_right = origin + (taps_x - 1) * tap_pitch
    ring_top = origin + (taps_y - 1) * tap_pitch
    width = common.snap(ring_right + tap_x1)
    height = common.snap(ring_top + tap_y1)

    # tie ring
    for step in range(taps_x):
        for y in (origin, ring_top):
            cell.add(gdstk.Reference(ptap, (origin + step * tap_pitch, y)))
    for step in range(1, taps_y - 1):
        for x in (origin, ring_right):
            cell.add(gdstk.Reference(ptap, (x, origin + step * tap_pitch)))
    band_low, band_high = TAP_METAL
    left_band = (origin + band_low, origin + band_high)
    right_band = (ring_right + band_low, ring_right + band_high)
    bottom_band = (origin + band_low, origin + band_high)
    top_band = (ring_top + band_low, ring_top + band_high)
    rect(cell, METAL1, left_band[0], bottom_band[0], right_band[1], bottom_band[1])
    rect(cell, METAL1, left_band[0], top_band[0], right_band[1], top_band[1])
    rect(cell, METAL1, left_band[0], bottom_band[0], left_band[1], top_band[1])
    rect(cell, METAL1, right_band[0], bottom_band[0], right_band[1], top_band[1])
    right_band_centre = (right_band[0] + right_band[1]) / 2

    # units and their local wiring
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = centre_x(column), centre_y(row)
            cell.add(gdstk.Reference(npn, (x, y)))
            kind = role(row, column)

            if kind == "dummy":
                rect(cell, METAL1, x + BASE_BAR[0], y + BASE_BAR[1],
                     x + BASE_BAR[2], y + COLLECTOR_BAR[3])
                if row == ROWS - 1:
                    rect(cell, METAL1, x - STUB, y, x + STUB, top_band[1])
                elif row == 0:
                    rect(cell, METAL1, x - STUB, bottom_band[0], x + STUB, y)
                elif column == 0:
                    rect(cell, METAL1, left_band[0], y - STUB, x, y + STUB)
                else:
                    rect(cell, METAL2, x, y - STUB, right_band[1], y + STUB)
                    vias(cell, VIA1, right_band_centre, y, 1, 2)
                continue

            for side in (-1, 1):
                rect(cell, METAL1, x + side * STRAP[0], y + BASE_BAR[1],
                     x + side * STRAP[1], y + COLLECTOR_BAR[3])
            rect(cell, METAL1, x - STUB, y + COLLECTOR_BAR[1],
                 x + STUB, y + COLLECTOR_TRACK + RAIL / 2)
            vias(cell, VIA1, x, y + COLLECTOR_TRACK, 2, 1)
            rect(cell, METAL2, x - STUB, y + EMITTER_TRACK - RAIL / 2,
                 x + STUB, y + EMITTER_PLATE[1] + STUB_OVERLAP)

    # rails and trunks
    def rail(x0, x1, y):
        rect(cell, METAL2, x0, y - RAIL / 2, x1, y + RAIL / 2)

    def trunk(x, y0, y1, taps):
        rect(cell, METAL1, x - RAIL / 2, y0 - RAIL / 2, x + RAIL / 2, y1 + RAIL / 2)
        for y in taps:
            vias(cell, VIA1, x, y, 2, 1)

    left_x = centre_x(0) + PITCH_X / 2
    va_x = centre_x(3) + PITCH_X / 2
    split_low = centre_x(2) + PITCH_X / 2
    split_high = centre_x(4) + PITCH_X / 2
    rail_start = centre_x(1) - RAIL_START
    pad_centre = width - PAD / 2
    active_rows = range(1, ROWS - 1)
    collector_rail = {row: centre_y(row) + COLLECTOR_TRACK for row in active_rows}
    emitter_rail = {row: centre_y(row) + EMITTER_TRACK for row in active_rows}
    va_top = centre_y(ROWS - 1) + COLLECTOR_TRACK

    for row in active_rows:
        rail(rail_start, pad_centre if row == 4 else e_x + RAIL / 2, emitter_rail[row])
        y = collector_rail[row]
        start = left_x - RAIL / 2 if row in (2, 3, 4, 5) else rail_start
        if row in (3, 4):
            rail(start, split_low - SEGMENT_GAP / 2, y)
            rail(split_low + SEGMENT_GAP / 2, split_high - SEGMENT_GAP / 2, y)
            rail(split_high + SEGMENT_GAP / 2, pad_centre if row == 4 else q2_x + RAIL / 2, y)
        else:
            rail(start, q2_x + RAIL / 2, y)
    rail(va_x - RAIL / 2, pad_centre, va_top)

    trunk(left_x, collector_rail[2], collector_rail[5], [collector_rail[row] for row in (2, 3, 4, 5)])
    trunk(va_x, collector_rail[3], va_top, [collector_rail[3], collector_rail[4], va_top])
    trunk(q2_x, collector_rail[1], collector_rail[6], collector_rail.values())
    trunk(e_x, emitter_rail[1], emitter_rail[6], emitter_rail.values())

    # port pads
    def pad(y):
        box = (width - PAD, y - PAD / 2, width, y + PAD / 2)
        rect(cell, METAL2, *box)
        rect(cell, METAL3, *box)
        vias(cell, VIA2, pad_centre, y, 2, 2)
        return tuple(common.snap(value) for value in box)

    vss_y = centre_y(0)
    vias(cell, VIA1, right_band_centre, vss_y, 1, 2)
    ports = {
        "va":  [pad(va_top)],
        "q2":  [pad(collector_rail[4])],
        "e":   [pad(emitter_rail[4])],
        "vss": [pad(vss_y)],
    }

    (x0, y0), (x1, y1) = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, (x0, y0)
    assert abs(x1 - width) < 1e-6 and abs(y1 - height) < 1e-6, (x1, y1, width, height)
    return cell, ports


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    common.write_test(*build(common.devices()), "bipolar")
