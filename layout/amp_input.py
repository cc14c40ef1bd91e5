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
# the pair's own n-well with the quad. Wiring stays on Metal1 and Metal2, so
# Metal3 carries the port pads only.
RING        = 1.2
TAP_PITCH   = 2.0
MARGIN      = 2.0              # ring to the load row
DEVICE_GAP  = 1.0              # active to active between separate devices
WIDE_STRIP  = 0.36
BAND        = 0.8              # Metal2 band, holds two Via1 one above the other
COLUMN      = 0.5              # Metal1 riser
TAB         = 0.5
CONTACT_PITCH = 0.5
THICK_OXIDE = (44, 0)

Y_LOAD      = 3.0
Y_CASCODE   = 42.5
Y_PAIR_LOW  = 58.5             # lower row of the quad
Y_PAIR_HIGH = 89.5             # upper row of the quad
PAIR_ROW    = 25.0             # rows and well rebuilt from these when a width changes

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


def column(cell, x, y0, y1):
    rect(cell, METAL1, x - COLUMN / 2, y0, x + COLUMN / 2, y1)


def widen(cell, x, y0, y1):
    rect(cell, METAL1, x - WIDE_STRIP / 2, y0, x + WIDE_STRIP / 2, y1)


def tap(cell, y, xs):
    """Band across the strips or risers at xs, with vias on each."""
    band(cell, y, min(xs), max(xs))
    for x in xs:
        via_pair(cell, x, y)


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
    """Tap cells at TAP_PITCH between x0 and x1 under one Metal1 bar."""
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

    pair      = outline(devices["amp_input_pair"])
    pdummy    = outline(devices["amp_input_pdummy"])
    cascode   = outline(devices["amp_input_cascode"])
    cdummy    = outline(devices["amp_input_cdummy"])
    load      = outline(devices["amp_input_load"])
    if len(pair.fingers) % 2:
        raise SystemExit("amp_input: the pair halves need an even finger count")

    # ------------------------------------------------------------------ widths
    pair_step  = pair.strips[-1] - pair.strips[0]
    dummy_step = pdummy.strips[-1] - pdummy.strips[0]
    pair_width = 2 * dummy_step + 2 * pair_step + pdummy.width - dummy_step
    load_pitch = load.width + DEVICE_GAP
    load_width = 8 * load_pitch - DEVICE_GAP
    inner      = max(load_width, pair_width + 2 * 2.5)
    width      = 2 * (RING + MARGIN) + inner
    center     = width / 2

    # ------------------------------------------------------------------ quad rows
    # Upper row: dummy, A1, B1, dummy. Lower row: dummy, B2, A2, dummy.
    # Each row abuts on its tail strips. A1 and B2 drain into the upper band
    # of their row, B1 and A2 into the lower one, so A and B each have one
    # half of either kind.
    x_pair = center - pair_width / 2
    left_x, right_x = x_pair - 1.0, x_pair + pair_width + 1.0
    inn_x, inp_x = x_pair - 2.0, x_pair + pair_width + 2.0
    rows = {}
    for name, y in (("high", Y_PAIR_HIGH), ("low", Y_PAIR_LOW)):
        x = x_pair
        first = place(cell, devices["amp_input_pdummy"], pdummy, x, y)
        x += dummy_step
        halves = []
        for _ in range(2):
            halves.append(place(cell, devices["amp_input_pair"], pair, x, y))
            x += pair_step
        last = place(cell, devices["amp_input_pdummy"], pdummy, x, y)
        rows[name] = (first, halves, last)

    y_low_ntap  = Y_PAIR_LOW - 2.5
    y_mid_ntap  = Y_PAIR_HIGH - 2.5
    y_high_ntap = Y_PAIR_HIGH + pair.height + 3.5
    for name, (first, halves, last) in rows.items():
        y0, y1 = first.y0, first.y1
        strips = sorted(set(first.strips + halves[0].strips + halves[1].strips + last.strips))
        drains = [strips[2::2][:len(pair.fingers) // 2], strips[2 + len(pair.fingers)::2][:len(pair.fingers) // 2]]
        drain_set = set(drains[0] + drains[1])
        tails = [x for x in strips if x not in drain_set]
        for x in strips:
            widen(cell, x, y0, y1)

        upper, middle, lower = y1 - 4.0, (y0 + y1) / 2, y0 + 4.0
        tap(cell, middle, tails)
        if name == "high":
            nets = {"left": (upper, drains[0], left_x), "right": (lower, drains[1], right_x)}
            gates = {"inn": halves[0], "inp": halves[1]}
        else:
            nets = {"right": (upper, drains[0], right_x), "left": (lower, drains[1], left_x)}
            gates = {"inp": halves[0], "inn": halves[1]}
        for y, xs, riser in nets.values():
            tap(cell, y, xs + [riser])

        # gate straps, lines above the strap
        y_strap = y1 + 0.35
        y_inn, y_inp = y1 + 1.3, y1 + 2.4
        for net, half in gates.items():
            gate_strap(cell, half.fingers, y_strap)
            x_tab = (half.x0 + half.x1) / 2
            y_line = y_inn if net == "inn" else y_inp
            rect(cell, METAL1, x_tab - TAB / 2, y_strap - 0.13, x_tab + TAB / 2, y_line + BAND / 2)
            via_pair(cell, x_tab, y_line)
        band(cell, y_inn, inn_x, (gates["inn"].x0 + gates["inn"].x1) / 2)
        band(cell, y_inp, inp_x, (gates["inp"].x0 + gates["inp"].x1) / 2)
        via_pair(cell, inn_x, y_inn)
        via_pair(cell, inp_x, y_inp)
        gate_strap(cell, first.fingers, y_strap, metal_left=first.strips[0] - WIDE_STRIP / 2)
        gate_strap(cell, last.fingers, y_strap, metal_right=last.strips[-1] + WIDE_STRIP / 2)

    # ------------------------------------------------------------------ pair well and ties
    x0_row, x1_row = x_pair, x_pair + pair_width
    for y in (y_low_ntap, y_mid_ntap, y_high_ntap):
        tap_row(cell, devices["ntap"], x0_row + 0.3, x1_row - 0.3, y, 1.0)
        rect(cell, METAL1, x0_row - WIDE_STRIP / 2 + 0.15, y + 0.03, x1_row + WIDE_STRIP / 2 - 0.15, y + 0.97)
    for x in (x0_row + 0.15, x1_row - 0.15):
        widen(cell, x, y_low_ntap + 0.03, y_high_ntap + 0.97)
    # The deck grows nBuLay from the well 1 um in from its edge; each ntap
    # draws its own, so the well reaches past the ties to swallow them.
    rect(cell, NWELL, x0_row - 1.5, y_low_ntap - 1.3, x1_row + 1.5, y_high_ntap + 2.3)

    # ------------------------------------------------------------------ cascodes
    x = center - 0.5 * DEVICE_GAP - cascode.width
    c_left  = place(cell, devices["amp_input_cascode"], cascode, x, Y_CASCODE)
    c_right = place(cell, devices["amp_input_cascode"], cascode, center + 0.5 * DEVICE_GAP, Y_CASCODE)
    d_left  = place(cell, devices["amp_input_cdummy"], cdummy, c_left.x0 - DEVICE_GAP - cdummy.width, Y_CASCODE)
    d_right = place(cell, devices["amp_input_cdummy"], cdummy, c_right.x1 + DEVICE_GAP, Y_CASCODE)
    y0, y1 = Y_CASCODE, Y_CASCODE + cascode.height
    rect(cell, THICK_OXIDE, d_left.x0 - 0.27, y0 - 0.52, d_right.x1 + 0.27, y1 + 0.52)
    for device in (c_left, c_right):
        for x in device.strips:
            widen(cell, x, y0, y1)

    # substrate strip under the cascode row, tied through the dummies
    y_ptap = y0 - 2.0
    ptap_x0, ptap_x1 = tap_row(cell, devices["ptap"], d_left.x0, d_right.x1, y_ptap, 0.78)
    rect(cell, METAL1, ptap_x0 + 0.14, y_ptap + 0.09, ptap_x1 - 0.14, y_ptap + 0.69)
    for dummy in (d_left, d_right):
        for x in dummy.strips:
            widen(cell, x, y_ptap + 0.3, y1)
        gate_strap(cell, dummy.fingers, y0 - 0.35, dummy.strips[0], dummy.strips[-1])

    y_drain, y_source = y0 + 7.0, y0 + 3.0
    band(cell, y_drain, left_x, c_left.strips[1])
    band(cell, y_drain, c_right.strips[1], right_x)
    for x in (left_x, c_left.strips[1], c_right.strips[1], right_x):
        via_pair(cell, x, y_drain)
    for device in (c_left, c_right):
        band(cell, y_source, device.strips[0], device.strips[-1])
        for x in device.strips[0::2]:
            via_pair(cell, x, y_source)
    band(cell, y_source, RING / 2, d_left.strips[-1])
    band(cell, y_source, d_right.strips[0], width - RING / 2)
    for x in d_left.strips + d_right.strips + [RING / 2, width - RING / 2]:
        via_pair(cell, x, y_source)

    # vcas strap and line
    gate_strap(cell, c_left.fingers, y1 + 0.35, c_left.fingers[0][0], c_right.fingers[-1][1])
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
    slots = [place(cell, devices["amp_input_load"], load, x_load + index * load_pitch, Y_LOAD)
             for index in range(8)]
    dummy_l, b1, b2, a1, a2, d2, d1, dummy_r = slots
    y0, y1 = Y_LOAD, Y_LOAD + load.height
    rect(cell, THICK_OXIDE, x_load - 0.27, y0 - 0.52, x_load + load_width + 0.27, y1 + 0.52)
    for slot in slots:
        for x in slot.strips:
            widen(cell, x, y0, y1)

    nets = {
        "ln1":  [b1.strips[1], a1.strips[0]],
        "rn1":  [b2.strips[1], a2.strips[1]],
        "rn2":  [b2.strips[0], d2.strips[0]],
        "ln2":  [b1.strips[0], d1.strips[0]],
    }
    for index, (net, xs) in enumerate(nets.items()):
        y = y1 - 8.0 - 6.0 * index
        band(cell, y, min(xs), max(xs))
        for x in xs:
            via_pair(cell, x, y)
        label(cell, net, 2, (xs[0] + xs[1]) / 2, y)

    # vss strips to the ring, dummy gates from below
    grounded = dummy_l.strips + dummy_r.strips + [d2.strips[1], d1.strips[1]]
    for x in grounded:
        widen(cell, x, RING - 0.1, y0)
    for dummy in (dummy_l, dummy_r):
        gate_strap(cell, dummy.fingers, y0 - 0.35, dummy.strips[0], dummy.strips[-1])

    # load gates on left
    active = [b1, b2, a1, a2, d2, d1]
    for slot in active:
        gate_strap(cell, slot.fingers, y1 + 0.35)
    rect(cell, METAL1, left_x - COLUMN / 2, y1 + 0.22, d1.fingers[-1][1], y1 + 0.48)

    # cascode sources down to the stack tops
    y_top = y1 - 1.5
    for net, source, strip in (("sleft", c_left.strips[-1], a1.strips[1]),
                               ("sright", c_right.strips[0], a2.strips[0])):
        band(cell, y_source, source, strip)
        rect(cell, METAL2, strip - BAND / 2, y_top - BAND / 2, strip + BAND / 2, y_source + BAND / 2)
        via_pair(cell, strip, y_top)
        label(cell, net, 2, strip, (y_top + Y_CASCODE) / 2)

    # ------------------------------------------------------------------ risers
    column(cell, left_x, y1 + 0.22, Y_PAIR_HIGH + pair.height - 3.6)
    column(cell, right_x, y_drain - BAND / 2, Y_PAIR_HIGH + 4.4)
    column(cell, inn_x, Y_PAIR_LOW + pair.height + 0.9, y_high_ntap + 1.7)
    column(cell, inp_x, Y_PAIR_LOW + pair.height + 2.0, y_high_ntap + 1.7)

    # ------------------------------------------------------------------ substrate ring
    height = y_high_ntap + 3.0 + RING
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
