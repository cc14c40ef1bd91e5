# ----------------------------------------------------------------------------
# amp_input.py: input pair, cascodes and load stacks of bgr_amp
# ----------------------------------------------------------------------------
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
from common import (ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, VIA1, VIA_SIZE,
                    label, rect, via_stack)
from gates import pad

CELL_NAME = "bgr_amp_input"

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# From the bottom: the load row, a substrate tap strip, the cascode row and
# the pair's own n-well with the quad. Rows stack on the device heights, so a
# size change moves the rows above it. Wiring stays on Metal1 and Metal2,
# and Metal3 carries the port pads only.
RING          = 1.2
TAP_PITCH     = 2.0
MARGIN        = 2.0            # ring to the load row
DEVICE_GAP    = 1.0            # active to active between separate devices
WIDE_STRIP    = 0.36
BAND          = 0.8            # Metal2, holds two Via1 one above the other
RISER         = 0.5            # Metal1
TAB           = 0.5
CONTACT_PITCH = 0.5
THICK_OXIDE   = (44, 0)

LOAD_BELOW    = 1.8            # ring to load active, dummy gate straps
CASCODE_BELOW = 3.5            # load active to cascode active, tap strip
STRIP_CLEAR   = 0.4            # tap strip ends to the riser and the ring
WELL_BELOW    = 3.5            # cascode active to the lower ntap row
TIE_TO_ROW    = 1.5            # ntap row to the quad row above it
ROW_TO_TIE    = 3.5            # quad row to the ntap row above, gate lines
TOP_ABOVE     = 2.0            # upper ntap row to the ring

Shape  = namedtuple("Shape", "strips fingers width height")
Placed = namedtuple("Placed", "strips fingers x0 x1 y0 y1")


def outline(device):
    """Strip centres, gate fingers and active size of a kit MOS cell."""
    strips, fingers, actives = set(), [], []
    for polygon in device.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        key = (polygon.layer, polygon.datatype)
        if key == METAL1:
            strips.add(round((x0 + x1) / 2, 3))
        elif key == GATPOLY:
            fingers.append((round(x0, 3), round(x1, 3)))
        elif key == ACTIV:
            actives.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    width, height = max(actives)
    return Shape(sorted(strips), sorted(fingers), width, height)


# Positions are rounded so that the strips of abutted devices compare equal.
def place(cell, device, shape, x, y):
    cell.add(gdstk.Reference(device, (x, y)))
    return Placed([round(x + s, 3) for s in shape.strips],
                  [(round(x + a, 3), round(x + b, 3)) for a, b in shape.fingers],
                  x, x + shape.width, y, y + shape.height)


# ----------------------------------------------------------------------------
# wiring helpers
# ----------------------------------------------------------------------------
def via_pair(cell, x, y, across=False):
    """Two Via1 centred on (x, y), one above the other or side by side."""
    half = VIA_SIZE / 2
    for step in (-0.21, 0.21):
        dx, dy = (step, 0.0) if across else (0.0, step)
        rect(cell, VIA1, x + dx - half, y + dy - half, x + dx + half, y + dy + half)


def band(cell, y, x0, x1):
    rect(cell, METAL2, min(x0, x1) - BAND / 2, y - BAND / 2, max(x0, x1) + BAND / 2, y + BAND / 2)


def bus(cell, y, xs):
    """Band across the strips or risers at xs, with vias on each."""
    band(cell, y, min(xs), max(xs))
    for x in xs:
        via_pair(cell, x, y)


def riser(cell, x, y0, y1):
    rect(cell, METAL1, x - RISER / 2, y0, x + RISER / 2, y1)


def widen(cell, x, y0, y1):
    rect(cell, METAL1, x - WIDE_STRIP / 2, y0, x + WIDE_STRIP / 2, y1)


def gate_strap(cell, fingers, y, metal_left=None, metal_right=None):
    """Poly bar with contacts across the ends of the fingers, and its Metal1 bar."""
    left, right = fingers[0][0], fingers[-1][1]
    rect(cell, GATPOLY, left, y - 0.23, right, y + 0.23)
    for x0, x1 in fingers:
        count = int((x1 - x0 - 0.3) / CONTACT_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            x = start + index * CONTACT_PITCH
            rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, left if metal_left is None else metal_left, y - 0.13,
         right if metal_right is None else metal_right, y + 0.13)


def tap_row(cell, device, x0, x1, y, size):
    """Tap cells at TAP_PITCH centred between x0 and x1; returns their extent."""
    count = int((x1 - x0 - size) / TAP_PITCH) + 1
    start = (x0 + x1) / 2 - ((count - 1) * TAP_PITCH + size) / 2
    for index in range(count):
        cell.add(gdstk.Reference(device, (start + index * TAP_PITCH, y)))
    return start, start + (count - 1) * TAP_PITCH + size


# ----------------------------------------------------------------------------
# part
# ----------------------------------------------------------------------------
def build(devices):
    cell  = gdstk.Cell(CELL_NAME)
    ports = {name: [] for name in ("tail", "inp", "inn", "left", "right", "vcas", "vss")}

    pair    = outline(devices["amp_input_pair"])
    pdummy  = outline(devices["amp_input_pdummy"])
    cascode = outline(devices["amp_input_cascode"])
    cdummy  = outline(devices["amp_input_cdummy"])
    load    = outline(devices["amp_input_load"])
    if len(pair.fingers) % 2:
        raise SystemExit("amp_input: each pair half needs an even finger count")

    # ------------------------------------------------------------------ rows
    y_load      = RING + LOAD_BELOW
    y_cascode   = y_load + load.height + CASCODE_BELOW
    y_low_ntap  = y_cascode + cascode.height + WELL_BELOW
    y_pair_low  = y_low_ntap + 1.0 + TIE_TO_ROW
    y_mid_ntap  = y_pair_low + pair.height + ROW_TO_TIE
    y_pair_high = y_mid_ntap + 1.0 + TIE_TO_ROW
    y_high_ntap = y_pair_high + pair.height + ROW_TO_TIE
    height      = y_high_ntap + 1.0 + TOP_ABOVE + RING

    pair_step  = pair.strips[-1] - pair.strips[0]
    dummy_step = pdummy.strips[-1] - pdummy.strips[0]
    pair_width = dummy_step + 2 * pair_step + pdummy.width
    load_pitch = load.width + DEVICE_GAP
    load_width = 8 * load_pitch - DEVICE_GAP
    width      = 2 * (RING + MARGIN) + max(load_width, pair_width + 5.0)
    center     = width / 2

    x_pair = center - pair_width / 2
    x0_row, x1_row = x_pair, x_pair + pair_width
    left_x, right_x = x0_row - 1.0, x1_row + 1.0
    inn_x, inp_x = x0_row - 2.0, x1_row + 2.0

    # ------------------------------------------------------------------ quad
    # Upper row: dummy, A1, B1, dummy. Lower row: dummy, B2, A2, dummy. Each
    # row abuts on its tail strips. A1 and B2 drain into the upper band of
    # their row and B1 and A2 into the lower one, so A (XP1) and B (XP2) each
    # have one half of either kind.
    for row, y in (("high", y_pair_high), ("low", y_pair_low)):
        x = x_pair
        first = place(cell, devices["amp_input_pdummy"], pdummy, x, y)
        x += dummy_step
        halves = []
        for _ in range(2):
            halves.append(place(cell, devices["amp_input_pair"], pair, x, y))
            x += pair_step
        last = place(cell, devices["amp_input_pdummy"], pdummy, x, y)
        y0, y1 = first.y0, first.y1

        strips = sorted(set(first.strips + halves[0].strips + halves[1].strips + last.strips))
        count = len(pair.fingers)
        drains = [strips[2:count + 1:2], strips[count + 2:2 * count + 1:2]]
        tails = [x for x in strips if x not in drains[0] + drains[1]]
        for x in strips:
            widen(cell, x, y0, y1)

        upper, lower = y1 - 0.16 * pair.height, y0 + 0.16 * pair.height
        bus(cell, (y0 + y1) / 2, tails)
        if row == "high":
            bus(cell, upper, drains[0] + [left_x])
            bus(cell, lower, drains[1] + [right_x])
            gates = {"inn": halves[0], "inp": halves[1]}
        else:
            bus(cell, upper, drains[0] + [right_x])
            bus(cell, lower, drains[1] + [left_x])
            gates = {"inp": halves[0], "inn": halves[1]}

        # gate straps and the inn and inp lines above them
        y_strap = y1 + 0.35
        lines = {"inn": (y1 + 1.3, inn_x), "inp": (y1 + 2.4, inp_x)}
        for net, half in gates.items():
            y_line, x_end = lines[net]
            x_tab = (half.x0 + half.x1) / 2
            gate_strap(cell, half.fingers, y_strap)
            rect(cell, METAL1, x_tab - TAB / 2, y_strap - 0.13, x_tab + TAB / 2, y_line + BAND / 2)
            bus(cell, y_line, [x_tab, x_end])
        gate_strap(cell, first.fingers, y_strap, metal_left=first.strips[0] - WIDE_STRIP / 2)
        gate_strap(cell, last.fingers, y_strap, metal_right=last.strips[-1] + WIDE_STRIP / 2)

    # ------------------------------------------------------------------ pair well
    # The outer dummy strips run through all three ntap rows and tie the
    # well to tail.
    for y in (y_low_ntap, y_mid_ntap, y_high_ntap):
        tap_row(cell, devices["ntap"], x0_row + 0.3, x1_row - 0.3, y, 1.0)
        rect(cell, METAL1, x0_row + 0.15 - WIDE_STRIP / 2, y + 0.03,
             x1_row - 0.15 + WIDE_STRIP / 2, y + 0.97)
    for x in (x0_row + 0.15, x1_row - 0.15):
        widen(cell, x, y_low_ntap + 0.03, y_high_ntap + 0.97)

    # The deck grows nBuLay from the well 1 um inside its edge, and each ntap
    # draws its own. The well reaches 1.3 um past the ties, so the two merge
    # and leave no notch (NBL.b).
    rect(cell, NWELL, x0_row - 1.5, y_low_ntap - 1.3, x1_row + 1.5, y_high_ntap + 2.3)

    # ------------------------------------------------------------------ cascodes
    c_left  = place(cell, devices["amp_input_cascode"], cascode,
                    center - DEVICE_GAP / 2 - cascode.width, y_cascode)
    c_right = place(cell, devices["amp_input_cascode"], cascode, center + DEVICE_GAP / 2, y_cascode)
    d_left  = place(cell, devices["amp_input_cdummy"], cdummy,
                    c_left.x0 - DEVICE_GAP - cdummy.width, y_cascode)
    d_right = place(cell, devices["amp_input_cdummy"], cdummy, c_right.x1 + DEVICE_GAP, y_cascode)
    y0, y1 = y_cascode, y_cascode + cascode.height
    rect(cell, THICK_OXIDE, d_left.x0 - 0.27, y0 - 0.52, d_right.x1 + 0.27, y1 + 0.52)
    for device in (c_left, c_right):
        for x in device.strips:
            widen(cell, x, y0, y1)

    # The cascode row and the middle of the load row lie too far from the ring
    # for LU.b, so a substrate strip runs between the two rows, from the left
    # riser to the right ring. The dummies and the ring tie it to vss.
    y_ptap = y0 - 2.0
    ptap_x0, _ = tap_row(cell, devices["ptap"], left_x + RISER / 2 + STRIP_CLEAR,
                         width - RING - STRIP_CLEAR, y_ptap, 0.78)
    rect(cell, METAL1, ptap_x0 + 0.14, y_ptap + 0.09, width - RING, y_ptap + 0.69)
    for dummy in (d_left, d_right):
        for x in dummy.strips:
            widen(cell, x, y_ptap + 0.3, y1)
        gate_strap(cell, dummy.fingers, y0 - 0.35, dummy.strips[0], dummy.strips[-1])

    y_drain, y_source = y0 + 0.7 * cascode.height, y0 + 0.3 * cascode.height
    bus(cell, y_drain, [left_x, c_left.strips[1]])
    bus(cell, y_drain, [c_right.strips[1], right_x])
    for device in (c_left, c_right):
        bus(cell, y_source, device.strips[0::2])
    bus(cell, y_source, [RING / 2] + d_left.strips)
    bus(cell, y_source, d_right.strips + [width - RING / 2])

    # vcas strap and line
    gate_strap(cell, c_left.fingers, y1 + 0.35, metal_right=c_right.fingers[-1][1])
    gate_strap(cell, c_right.fingers, y1 + 0.35)
    y_vcas = y1 + 1.3
    rect(cell, METAL1, center - TAB / 2, y1 + 0.22, center + TAB / 2, y_vcas + BAND / 2)
    via_pair(cell, center, y_vcas)
    band(cell, y_vcas, 0.5, width - 0.5)

    # ------------------------------------------------------------------ load row
    # Slots from the left: dummy, 1B, 2B, 1A, 2A, 2D, 1D, dummy. The stack
    # centroids lie a third of a slot apart, and 1A and 2A sit under their
    # cascodes.
    x_load = center - load_width / 2
    slots = [place(cell, devices["amp_input_load"], load, x_load + index * load_pitch, y_load)
             for index in range(8)]
    dummy_left, b1, b2, a1, a2, d2, d1, dummy_right = slots
    y0, y1 = y_load, y_load + load.height
    rect(cell, THICK_OXIDE, x_load - 0.27, y0 - 0.52, x_load + load_width + 0.27, y1 + 0.52)
    for slot in slots:
        for x in slot.strips:
            widen(cell, x, y0, y1)

    nets = {
        "ln1": [b1.strips[1], a1.strips[0]],
        "rn1": [b2.strips[1], a2.strips[1]],
        "rn2": [b2.strips[0], d2.strips[0]],
        "ln2": [b1.strips[0], d1.strips[0]],
    }
    for index, (net, xs) in enumerate(nets.items()):
        y = y1 - (0.22 + 0.15 * index) * load.height
        bus(cell, y, xs)
        label(cell, net, 2, sum(xs) / 2, y)

    # vss strips down to the ring, dummy gates strapped from below
    for x in dummy_left.strips + dummy_right.strips + [d2.strips[1], d1.strips[1]]:
        widen(cell, x, RING - 0.1, y0)
    for dummy in (dummy_left, dummy_right):
        gate_strap(cell, dummy.fingers, y0 - 0.35, dummy.strips[0], dummy.strips[-1])

    # load gates on left, also out to the right edge for XLD
    for slot in (b1, b2, a1, a2, d2, d1):
        gate_strap(cell, slot.fingers, y1 + 0.35)
    rect(cell, METAL1, left_x - RISER / 2, y1 + 0.22, d1.fingers[-1][1], y1 + 0.48)
    y_gates = y1 + 0.35
    x_gates = d1.fingers[-1][1] - 0.6
    via_pair(cell, x_gates, y_gates, across=True)
    band(cell, y_gates, x_gates, width - 0.5)

    # cascode sources down to the stack tops
    y_top = y1 - 1.5
    for net, source, strip in (("sleft", c_left.strips[-1], a1.strips[1]),
                               ("sright", c_right.strips[0], a2.strips[0])):
        band(cell, y_source, source, strip)
        rect(cell, METAL2, strip - BAND / 2, y_top - BAND / 2, strip + BAND / 2, y_source + BAND / 2)
        via_pair(cell, strip, y_top)
        label(cell, net, 2, strip, (y_top + y_cascode) / 2)

    # ------------------------------------------------------------------ risers
    riser(cell, left_x, y1 + 0.22, y_pair_high + pair.height * 0.84 + BAND / 2)
    riser(cell, right_x, y_drain - BAND / 2, y_pair_high + pair.height * 0.16 + BAND / 2)
    riser(cell, inn_x, y_pair_low + pair.height + 1.3 - BAND / 2, y_high_ntap + 1.7)
    riser(cell, inp_x, y_pair_low + pair.height + 2.4 - BAND / 2, y_high_ntap + 1.7)

    # ------------------------------------------------------------------ substrate ring
    rect(cell, METAL1, 0, 0, width, RING)
    rect(cell, METAL1, 0, height - RING, width, height)
    rect(cell, METAL1, 0, 0, RING, height)
    rect(cell, METAL1, width - RING, 0, width, height)
    offset = (RING - 0.78) / 2
    tap_row(cell, devices["ptap"], offset, width - offset, offset, 0.78)
    tap_row(cell, devices["ptap"], offset, width - offset, height - RING + offset, 0.78)
    for x in (offset, width - RING + offset):
        y = RING + 0.4
        while y + 0.78 <= height - RING - 0.4 + 1e-6:
            cell.add(gdstk.Reference(devices["ptap"], (x, y)))
            y += TAP_PITCH

    # ------------------------------------------------------------------ pads
    y_pad = height - 0.5
    for net, x in (("inn", inn_x), ("inp", inp_x)):
        y_via = y_high_ntap + 1.3
        via_pair(cell, x, y_via)
        rect(cell, METAL2, x - BAND / 2, y_via - BAND / 2, x + BAND / 2, y_pad)
        ports[net].append(pad(cell, x, y_pad))
    via_pair(cell, center, y_high_ntap + 0.5, across=True)
    rect(cell, METAL2, center - BAND / 2, y_high_ntap + 0.1, center + BAND / 2, y_pad)
    ports["tail"].append(pad(cell, center, y_pad))

    band(cell, y_drain, 0.5, left_x)
    band(cell, y_drain, right_x, width - 0.5)
    ports["left"].append(pad(cell, 0.5, y_drain))
    ports["left"].append(pad(cell, width - 0.5, y_gates))
    ports["right"].append(pad(cell, width - 0.5, y_drain))
    ports["vcas"].append(pad(cell, 0.5, y_vcas))
    ports["vcas"].append(pad(cell, width - 0.5, y_vcas))
    for x in (0.5, width - 0.5):
        via_stack(cell, x, 0.5, 1, 2)
        ports["vss"].append(pad(cell, x, 0.5))

    return cell, ports


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    common.write_test(*build(common.devices()), "amp_input")
