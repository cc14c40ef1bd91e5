# ----------------------------------------------------------------------------
# gates.py: trim bypass gates and their drive inverters
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA1, VIA2,
                    VIA_SIZE, rect, via_stack)

CELL_NAME = "bgr_core_gates"

# ----------------------------------------------------------------------------
# device geometry, from the kit cells
# ----------------------------------------------------------------------------
FINGER_PITCH   = 0.83
STRIP_CENTER   = 0.15          # first source/drain strip
POLY_LEFT      = 0.34
POLY_RIGHT     = 0.79
GATE_HEIGHT_N  = 10.0
GATE_HEIGHT_P  = 2.5
DRIVE_HEIGHT_N = 1.0
DRIVE_HEIGHT_P = 2.0

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
RING        = 1.2              # ptap ring band
TAP_PITCH   = 2.0
GAP         = 2.6              # between slots, holds one node and one gn wire
DRIVE_PITCH = 1.45             # inverter J right of inverter I, pSD and thick oxide merged
DRIVE_WIDTH = DRIVE_PITCH + 1.13
NODE_WIDTH  = 1.0
GN_WIDTH    = 0.4
TRIM_WIDTH  = 0.4
WIDE_STRIP  = 0.36

# Rows of NMOS and PMOS sit at least 2 um apart (active to active) so that
# their thick-oxide regions keep the 0.86 um of TGO.e.
Y_DRIVE_N   = 2.4
Y_GN_TAP    = 3.95
Y_INPUT     = 4.5
Y_DRIVE_P   = 5.6
Y_NTAP      = 8.6
Y_GATE_P    = 10.6
Y_GATE_N    = 15.4
HEIGHT      = 27.6

BAND_LOWER  = (Y_GATE_N + 0.6, Y_GATE_N + 4.2)
BAND_UPPER  = (Y_GATE_N + 5.8, Y_GATE_N + 9.4)
VIA_PITCH   = 0.5

NODES = ["vss", "s0", "s1", "s2", "s3", "e"]   # gate i joins NODES[i + 1] to NODES[i]
BITS  = [4, 3, 2, 1, 0]                         # left to right


def fingers(bit):
    return 2 ** (4 - bit)


def active_width(bit):
    return FINGER_PITCH * fingers(bit) + 0.3


def strip_x(x0, index):
    return x0 + STRIP_CENTER + FINGER_PITCH * index


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


# ----------------------------------------------------------------------------
# wiring helpers
# ----------------------------------------------------------------------------
# The kit MOS cells carry no gate contact, so each gate is strapped here with
# poly and Cont outside the active area.
def gate_strap(cell, x0, y_center, count, m1_left, m1_right):
    """Poly bar with contacts across the finger ends of one device."""
    rect(cell, GATPOLY, x0 + POLY_LEFT, y_center - 0.23,
         x0 + POLY_RIGHT + FINGER_PITCH * (count - 1), y_center + 0.23)
    for index in range(count):
        x = x0 + (POLY_LEFT + POLY_RIGHT) / 2 + FINGER_PITCH * index
        rect(cell, CONT, x - 0.08, y_center - 0.08, x + 0.08, y_center + 0.08)
    rect(cell, METAL1, m1_left, y_center - 0.13, m1_right, y_center + 0.13)


def via_column(cell, x, y0, y1):
    """Via1 column along a widened strip inside a Metal2 band."""
    half = VIA_SIZE / 2
    y = y0 + 0.25
    while y + 0.25 <= y1 + 1e-6:
        rect(cell, VIA1, x - half, y - half, x + half, y + half)
        y += VIA_PITCH


def pad(cell, x, y):
    """Metal3 port pad of 1 um with four Via2 onto a Metal2 square."""
    half = VIA_SIZE / 2
    rect(cell, METAL2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for dx in (-0.21, 0.21):
        for dy in (-0.21, 0.21):
            rect(cell, VIA2, x + dx - half, y + dy - half, x + dx + half, y + dy + half)
    box = rect(cell, METAL3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    return tuple(round(value, 3) for value in box)


# ----------------------------------------------------------------------------
# part
# ----------------------------------------------------------------------------
def build(devices):
    cell  = gdstk.Cell(CELL_NAME)
    ports = {name: [] for name in NODES + [f"trim{bit}" for bit in BITS] + ["vdd"]}

    # slot positions
    slots = {}
    x = RING + GAP
    for bit in BITS:
        width = max(active_width(bit), DRIVE_WIDTH)
        slots[bit] = (x, x + width)
        x += width + GAP
    width_total = x + RING

    # substrate ring
    rect(cell, METAL1, 0, 0, width_total, RING)
    rect(cell, METAL1, 0, HEIGHT - RING, width_total, HEIGHT)
    rect(cell, METAL1, 0, 0, RING, HEIGHT)
    rect(cell, METAL1, width_total - RING, 0, width_total, HEIGHT)
    offset = (RING - 0.78) / 2
    x = offset
    while x + 0.78 <= width_total - offset + 1e-6:
        place(cell, devices["ptap"], x, offset)
        place(cell, devices["ptap"], x, HEIGHT - RING + offset)
        x += TAP_PITCH
    y = RING + 0.4
    while y + 0.78 <= HEIGHT - RING - 0.4 + 1e-6:
        place(cell, devices["ptap"], offset, y)
        place(cell, devices["ptap"], width_total - RING + offset, y)
        y += TAP_PITCH

    # well and supply rail
    first_left = slots[BITS[0]][0]
    last_right = slots[BITS[-1]][1]
    rect(cell, NWELL, first_left - 0.62, Y_DRIVE_P - 0.62,
         last_right + 0.62, Y_GATE_P + GATE_HEIGHT_P + 0.62)
    rect(cell, METAL2, 0, Y_NTAP, width_total, Y_NTAP + 1.0)
    y_rail = Y_NTAP + 0.5
    ports["vdd"].append(pad(cell, 0.5, y_rail))
    ports["vdd"].append(pad(cell, width_total - 0.5, y_rail))

    for bit in BITS:
        left, right = slots[bit]
        count       = fingers(bit)
        gn_x        = right + GAP / 2

        # gate pair
        place(cell, devices[f"pmos_gate{bit}"], left, Y_GATE_P)
        place(cell, devices[f"nmos_gate{bit}"], left, Y_GATE_N)
        for index in range(count + 1):
            x = strip_x(left, index)
            rect(cell, METAL1, x - WIDE_STRIP / 2, Y_GATE_P + GATE_HEIGHT_P - 0.1,
                 x + WIDE_STRIP / 2, Y_GATE_N + GATE_HEIGHT_N)
            band = BAND_UPPER if index % 2 == 0 else BAND_LOWER
            via_column(cell, x, *band)

        # source/drain bands, even strips on the upper node
        rect(cell, METAL2, left - GAP / 2 - NODE_WIDTH / 2, BAND_UPPER[0],
             left + active_width(bit) + 0.1, BAND_UPPER[1])
        if bit == 0:
            band_right = width_total
        else:
            band_right = gn_x + NODE_WIDTH / 2
        rect(cell, METAL2, left - 0.1, BAND_LOWER[0], band_right, BAND_LOWER[1])

        # node riser and top pad
        node_x = left - GAP / 2
        rect(cell, METAL2, node_x - NODE_WIDTH / 2, BAND_LOWER[0],
             node_x + NODE_WIDTH / 2, HEIGHT)
        ports[NODES[bit + 1]].append(pad(cell, node_x, HEIGHT - 0.5))

        # gate straps
        last_contact = left + 0.695 + FINGER_PITCH * (count - 1)
        drive_out    = left + DRIVE_PITCH + 1.06
        gate_strap(cell, left, Y_GATE_N + GATE_HEIGHT_N + 0.35, count,
                   left + 0.385, gn_x + GN_WIDTH / 2)
        gate_strap(cell, left, Y_GATE_P - 0.35, count,
                   left + 0.385, max(last_contact, drive_out))

        # drive inverters
        for step, x in enumerate((left, left + DRIVE_PITCH)):
            place(cell, devices["nmos_drive"], x, Y_DRIVE_N)
            place(cell, devices["pmos_drive"], x, Y_DRIVE_P)
            rect(cell, GATPOLY, x + POLY_LEFT, Y_DRIVE_N + DRIVE_HEIGHT_N + 0.1,
                 x + POLY_RIGHT, Y_DRIVE_P - 0.1)
            center = x + (POLY_LEFT + POLY_RIGHT) / 2
            rect(cell, CONT, center - 0.08, Y_INPUT - 0.08, center + 0.08, Y_INPUT + 0.08)
            rect(cell, METAL1, x + 0.07, RING - 0.1, x + 0.23, Y_DRIVE_N)
            output_top = Y_DRIVE_P if step == 0 else Y_GATE_P - 0.3
            rect(cell, METAL1, x + 0.9, Y_DRIVE_N + DRIVE_HEIGHT_N, x + 1.06, output_top)

        # inverter I, trim in, gn out
        x = left
        rect(cell, METAL1, x - 0.4 - 0.195, Y_INPUT - 0.13, x + 0.695, Y_INPUT + 0.13)
        via_stack(cell, x - 0.4, Y_INPUT, 1, 2)
        rect(cell, METAL2, x - 0.4 - TRIM_WIDTH / 2, 0.5, x - 0.4 + TRIM_WIDTH / 2, Y_INPUT)
        ports[f"trim{bit}"].append(pad(cell, x - 0.4, 0.5))
        rect(cell, METAL1, x + 0.07, Y_DRIVE_P + DRIVE_HEIGHT_P, x + 0.23, Y_NTAP + 0.1)
        place(cell, devices["ntap"], x, Y_NTAP)
        via_stack(cell, x + 0.5, y_rail, 1, 2)

        # gn to inverter J and up the gap
        rect(cell, METAL1, x + 0.9, Y_INPUT - 0.13, x + DRIVE_PITCH + 0.695, Y_INPUT + 0.13)
        via_stack(cell, x + 0.98, Y_GN_TAP, 1, 2)
        rect(cell, METAL2, x + 0.98, Y_GN_TAP - GN_WIDTH / 2, gn_x, Y_GN_TAP + GN_WIDTH / 2)
        via_stack(cell, gn_x, Y_GN_TAP, 1, 2)
        rect(cell, METAL1, gn_x - GN_WIDTH / 2, Y_GN_TAP,
             gn_x + GN_WIDTH / 2, Y_GATE_N + GATE_HEIGHT_N + 0.48)

        # inverter J supply
        x = left + DRIVE_PITCH
        rect(cell, METAL1, x + 0.07, Y_DRIVE_P + DRIVE_HEIGHT_P, x + 0.23, y_rail)
        via_stack(cell, x + 0.15, y_rail, 1, 2)

    # ground pads
    ports["vss"].append(pad(cell, width_total - 0.5, sum(BAND_LOWER) / 2))
    for x in (width_total - 0.9, width_total - 0.3):
        via_column(cell, x, *BAND_LOWER)
    ports["vss"].append(pad(cell, 0.5, 13.5))
    via_stack(cell, 0.5, 13.5, 1, 2)

    return cell, ports


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    common.write_test(*build(common.devices()), "gates")
