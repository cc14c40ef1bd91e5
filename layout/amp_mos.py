# ----------------------------------------------------------------------------
# amp_mos.py: transistor rows of the bgr_amp
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
from common import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, rect,
                    via_stack)

CELL_NAME = "bgr_amp_mos"
THICK_OXIDE = (44, 0)

# ----------------------------------------------------------------------------
# rows, bottom to top: (kind, [(device, drain, gate, source)])
# ----------------------------------------------------------------------------
# The second stage and its mirrors sit in the top two rows, next to Cc above
# the part, with the boost devices at their left ends, above one another and
# next to the spine. Both PMOS rows share one NWell. The enable filter and the
# Schmitt trigger keep to the bottom two rows, and the filter's input devices
# stand at their right ends, where en comes in. XPBU and XBS stand first in
# their rows, so enabled runs under no gate of the analog devices.
ROWS = [
    ("n", [("amp_xenn",   "enb",      "enabled",  "vss"),
           ("amp_xsn1",   "lower",    "filtered", "vss"),
           ("amp_xsn2",   "enabled",  "filtered", "lower"),
           ("amp_xsnf",   "lower",    "enabled",  "vdd"),
           ("amp_xenfn",  "filtered", "en",       "vss")]),
    ("p", [("amp_xenp",   "enb",      "enabled",  "vdd"),
           ("amp_xsp1",   "upper",    "filtered", "vdd"),
           ("amp_xsp2",   "enabled",  "filtered", "upper"),
           ("amp_xspf",   "upper",    "enabled",  "vss"),
           ("amp_xenfp1", "filtered", "en",       "enpull"),
           ("amp_xenfp2", "enpull",   "en",       "vdd")]),
    ("p", [("amp_xpbu",   "pbias",    "enabled",  "vdd"),
           ("amp_xbout",  "out",      "pboost",   "vdd"),
           ("amp_xbpdio", "pboost",   "pboost",   "vdd"),
           ("amp_xbset",  "spare",    "pbias",    "vdd"),
           ("amp_xp7",    "out",      "pbias",    "vdd"),
           ("amp_xpb",    "pbias",    "pbias",    "vdd"),
           ("amp_xp5",    "tail",     "pbias",    "vdd")]),
    ("n", [("amp_xbs",    "rb11",     "enabled",  "nbias"),
           ("amp_xsense", "spare",    "right",    "vss"),
           ("amp_xbdio",  "spare",    "spare",    "vss"),
           ("amp_xbmir",  "pboost",   "spare",    "vss"),
           ("amp_xn6",    "out",      "right",    "vss"),
           ("amp_xnb",    "nbias",    "nbias",    "vss"),
           ("amp_xnt",    "pbias",    "nbias",    "vss"),
           ("amp_xnbd",   "nbias",    "enb",      "vss"),
           ("amp_xrd",    "right",    "enb",      "vss"),
           ("amp_xoutd",  "out",      "enb",      "vss"),
           ("amp_xld",    "left",     "enb",      "vss")]),
]
TIES = {"n": ("ptap", "vss"), "p": ("ntap", "vdd")}

# Spine columns, left to right. spare and pboost take the columns next to
# the rows to keep their capacitance low, and pbias runs between vdd shields
# so that no signal couples into it. The enable nets keep to the left, with
# the vss column between them and the analog nets.
SPINE = ["enabled", "enb", "upper", "lower", "enpull", "filtered", "vss",
         "out", "right", "tail", "rb11", "nbias", "vdd", "pbias", "pboost", "spare"]
PORTS = ["vss", "vdd", "out", "right", "tail", "rb11", "filtered"]

# Track order in the channels, nearest the row first below it and last above.
# filtered, upper, lower and enpull move with a glitch on en, while enabled
# and enb must hold still. Coupled into them, a 50 ns glitch moved VREF by
# 1.03 mV against 0.49 mV without those capacitors (enable bench, extracted
# layout, typical), so a vdd shield track runs between the two groups.
STACK = ["en", "upper", "lower", "enpull", "filtered", "enabled", "enb",
         "vss", "out", "right", "tail", "rb11", "nbias", "vdd", "pbias", "pboost", "spare", "left"]
MOVING = {"upper", "lower", "enpull", "filtered"}
HOLDING = {"enabled", "enb"}

# en has no spine column. It comes in at the bottom edge, right of every row
# below its last gate, and its tracks lie nearest the rows, so it runs alone
# beside supplies and enpull. Coupled into enabled, out and right, a 50 ns
# glitch on en moved VREF by 2.35 mV (enable bench, extracted layout, typical).
EDGE  = "en"
QUIET = {"vss", "vdd", "enpull", EDGE}

# left rises from XLD, the last device of the top row, straight to the top
# edge, so it passes no track of pbias, pboost or spare.
RISER = "left"

# Tracks of these nets run between vdd shield tracks in every channel.
SHIELDED = {"pbias"}
SHIELD = "shield"


# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------
RING          = 1.2        # ptap ring band
TAP_STEP      = 3.0
DEVICE_GAP    = 1.6        # active to active within a row
TIE_REACH     = 15.0       # active span between row ties, LU.a and LU.b ask 20
GATE_CONTACT  = 0.5        # contact centre left of the active
GATE_BAR      = (-0.58, -0.12)
TRACK_WIDTH   = 0.3
TRACK_PITCH   = 1.0
TRACK_MARGIN  = 0.9        # row edge to first track centre
ROW_GAP       = 1.6        # between the channels of two rows
SPINE_WIDTH   = 0.4
SPINE_PITCH   = 1.4
SPINE_LEFT    = RING + 1.2
WELL_MARGIN   = 1.0
OXIDE_MARGIN  = 0.7


# ----------------------------------------------------------------------------
# device geometry, read from the kit cells
# ----------------------------------------------------------------------------
def shapes(cell, layer):
    return sorted((tuple(v for xy in polygon.bounding_box() for v in xy)
                   for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer),
                  key=lambda box: (box[0], box[1]))


def outline(cell, layer):
    boxes = shapes(cell, layer)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Mos:
    def __init__(self, cell):
        self.cell = cell
        self.active = outline(cell, ACTIV)
        self.strips = [((b[0] + b[2]) / 2, b[1], b[3]) for b in shapes(cell, METAL1)]
        self.fingers = [b for b in shapes(cell, GATPOLY)]
        self.width = self.active[2] - self.active[0]
        self.height = self.active[3] - self.active[1]


# ----------------------------------------------------------------------------
# row layout
# ----------------------------------------------------------------------------
def row_items(kind, entries, devices):
    """Devices and ties of one row with their x offsets from the row start."""
    tie_cell, tie_net = TIES[kind]
    tie = devices[tie_cell]
    tie_width = outline(tie, ACTIV)[2]
    items, x, last_tie = [], 0.0, None

    def add_tie():
        nonlocal x, last_tie
        items.append(("tie", tie, x, tie_net, None, None))
        last_tie = x
        x += tie_width + DEVICE_GAP

    add_tie()
    for name, drain, gate, source in entries:
        mos = Mos(devices[name])
        if x + mos.width - last_tie > TIE_REACH and items[-1][0] != "tie":
            add_tie()
        items.append(("mos", mos, x + GATE_CONTACT + 0.3, drain, gate, source))
        x += GATE_CONTACT + 0.3 + mos.width + DEVICE_GAP
    add_tie()
    return items, x - DEVICE_GAP


def pins(items):
    """(net, x, side, y) of every connection of a row; y is where the stub starts."""
    result = []
    for kind, part, x, drain, gate, source in items:
        if kind == "tie":
            size = outline(part, ACTIV)[2]
            result.append((drain, x + size / 2, "low", 0.3))
            continue
        result.append((gate, x - GATE_CONTACT, "low", sum(GATE_BAR) / 2 + 0.13))
        for index, (strip_x, bottom, top) in enumerate(part.strips):
            if index % 2 == 0:
                result.append((source, x + strip_x, "low", bottom + 0.1))
            else:
                result.append((drain, x + strip_x, "high", top - 0.1))
    return result


def with_shields(nets):
    """Track order of one channel, bottom to top, with shields around SHIELDED nets
    and between the MOVING and HOLDING groups."""
    order = []
    for net in nets:
        pair = {order[-1], net} if order else set()
        split = bool(pair & MOVING and pair & HOLDING)
        if (net in SHIELDED or split) and (not order or order[-1] != SHIELD):
            order.append(SHIELD)
        order.append(net)
        if net in SHIELDED:
            order.append(SHIELD)
    return order


def channel(order, bottom, row_pins, side, row_left):
    """Track heights of the nets and the (far end, height) of each shield."""
    heights, shields = {}, []
    for index, net in enumerate(order):
        heights.setdefault(net, []).append(bottom + index * TRACK_PITCH)
    for index, y in enumerate(heights.pop(SHIELD, [])):
        position = round((y - bottom) / TRACK_PITCH)
        guarded = {order[i] for i in (position - 1, position + 1) if 0 <= i < len(order)}
        far = max(row_left + pin[1] for pin in row_pins if pin[2] == side and pin[0] in guarded)
        shields.append((far, y))
    return {net: ys[0] for net, ys in heights.items()}, shields


def build(devices):
    cell = gdstk.Cell(CELL_NAME)
    spine_x = {net: SPINE_LEFT + SPINE_PITCH * (index + 0.5) for index, net in enumerate(SPINE)}
    row_left = SPINE_LEFT + SPINE_PITCH * len(SPINE) + 1.5

    # ------------------------------------------------------------------ stack rows
    rows, shields, y, right = [], [], RING + 1.0, 0.0
    for kind, entries in ROWS:
        items, length = row_items(kind, entries, devices)
        row_pins = pins(items)
        low = with_shields(sorted({pin[0] for pin in row_pins if pin[2] == "low"},
                                  key=STACK.index, reverse=True))
        high = with_shields(sorted({pin[0] for pin in row_pins if pin[2] == "high"},
                                   key=STACK.index))
        low_y, low_shields = channel(low, y + TRACK_MARGIN, row_pins, "low", row_left)
        base = y + 2 * TRACK_MARGIN + (len(low) - 1) * TRACK_PITCH + 0.5
        height = max(item[1].height if item[0] == "mos" else outline(item[1], ACTIV)[3]
                     for item in items)
        high_top = base + height + TRACK_MARGIN
        high_y, high_shields = channel(high, high_top, row_pins, "high", row_left)
        y = high_top + (len(high) - 1) * TRACK_PITCH + ROW_GAP
        rows.append((kind, items, row_pins, low_y, high_y, base, height))
        shields += low_shields + high_shields
        right = max(right, row_left + length)

    # en column, clear of every track but the quiet ones
    top_row = max(index for index, row in enumerate(rows) if any(pin[0] == EDGE for pin in row[2]))
    reach = [pin[1] for row in rows[:top_row] for pin in row[2]]
    reach += [pin[1] for pin in rows[top_row][2] if pin[2] == "low" and pin[0] not in QUIET]
    edge_x = common.snap(row_left + max(reach) + 1.5)
    width = max(right, edge_x + 1.0) + 2.0 + RING
    height = y + 0.4 + RING

    # ------------------------------------------------------------------ substrate ring
    common.substrate_ring(cell, devices["ptap"], width, height, RING, TAP_STEP)

    # ------------------------------------------------------------------ rows
    track_ends = {net: [] for net in SPINE + [EDGE, RISER]}
    track_ends["vdd"] += shields
    well = None
    for kind, items, row_pins, low_y, high_y, base, row_height in rows:
        for item_kind, part, offset, _, _, _ in items:
            x = row_left + offset
            if item_kind == "tie":
                cell.add(gdstk.Reference(part, (common.snap(x), common.snap(base))))
                continue
            x = common.snap(x)
            cell.add(gdstk.Reference(part.cell, (x, common.snap(base))))

            # gate strap
            last = part.fingers[-1]
            rect(cell, GATPOLY, x - GATE_CONTACT - 0.25, base + GATE_BAR[0],
                 x + last[2], base + GATE_BAR[1])
            centre = sum(GATE_BAR) / 2
            rect(cell, CONT, x - GATE_CONTACT - 0.08, base + centre - 0.08,
                 x - GATE_CONTACT + 0.08, base + centre + 0.08)
            rect(cell, METAL1, x - GATE_CONTACT - 0.13, base + centre - 0.13,
                 x - GATE_CONTACT + 0.13, base + centre + 0.13)

        # stubs into the channels
        for net, x, side, start in row_pins:
            x = common.snap(row_left + x)
            track_y = low_y[net] if side == "low" else high_y[net]
            rect(cell, METAL1, x - 0.13, track_y, x + 0.13, base + start)
            via_stack(cell, x, track_y, 1, 2)
            track_ends[net].append((x, track_y))

        # wells and thick oxide
        row_start = row_left - 0.2
        row_stop = row_left + max(item[2] + (item[1].width if item[0] == "mos"
                                             else outline(item[1], ACTIV)[2]) for item in items)
        rect(cell, THICK_OXIDE, row_start - OXIDE_MARGIN, base - OXIDE_MARGIN,
             row_stop + OXIDE_MARGIN, base + row_height + OXIDE_MARGIN)
        if kind == "p":
            box = (row_start - WELL_MARGIN, base - WELL_MARGIN,
                   row_stop + WELL_MARGIN, base + row_height + WELL_MARGIN)
            well = box if well is None else (min(well[0], box[0]), min(well[1], box[1]),
                                              max(well[2], box[2]), max(well[3], box[3]))
    rect(cell, NWELL, *well)

    # ------------------------------------------------------------------ tracks and spine
    # Only the ports run up to the top edge; an inner net's column spans its
    # own tracks and carries its label at the top end.
    ports, labels = {}, {}
    for net in SPINE:
        ends = track_ends[net]
        assert ends, net
        x = spine_x[net]
        for track_y in sorted({y for _, y in ends}):
            far = max(px for px, py in ends if py == track_y)
            rect(cell, METAL2, x - 0.2, track_y - TRACK_WIDTH / 2, far, track_y + TRACK_WIDTH / 2)
            via_stack(cell, x, track_y, 2, 3)
        low = min(y for _, y in ends)
        high = max(y for _, y in ends)
        if net == "vss":
            low = RING / 2
            via_stack(cell, x, low, 1, 3)
        if net in PORTS:
            top = height
            box = (x - SPINE_WIDTH / 2, height - 1.0, x + SPINE_WIDTH / 2, height)
            ports[net] = [tuple(round(value, 3) for value in box)]
        else:
            top = high + 0.2
            labels[net] = (x, high, 3)
        rect(cell, METAL3, x - SPINE_WIDTH / 2, low - 0.2, x + SPINE_WIDTH / 2, top)

    # shields reach back under the spine as well
    for _, track_y in shields:
        rect(cell, METAL2, SPINE_LEFT, track_y - TRACK_WIDTH / 2, spine_x["vdd"], track_y + TRACK_WIDTH / 2)

    # ------------------------------------------------------------------ left
    ends = track_ends[RISER]
    x = max(px for px, _ in ends)
    low = min(py for _, py in ends)
    rect(cell, METAL2, min(px for px, _ in ends), low - TRACK_WIDTH / 2, x, low + TRACK_WIDTH / 2)
    via_stack(cell, x, low, 2, 3)
    rect(cell, METAL3, x - SPINE_WIDTH / 2, low - 0.2, x + SPINE_WIDTH / 2, height)
    box = (x - SPINE_WIDTH / 2, height - 1.0, x + SPINE_WIDTH / 2, height)
    ports[RISER] = [tuple(round(value, 3) for value in box)]

    # ------------------------------------------------------------------ en
    ends = track_ends[EDGE]
    for track_y in sorted({y for _, y in ends}):
        xs = [px for px, py in ends if py == track_y] + [edge_x]
        rect(cell, METAL2, min(xs), track_y - TRACK_WIDTH / 2, max(xs), track_y + TRACK_WIDTH / 2)
        via_stack(cell, edge_x, track_y, 2, 3)
    high = max(y for _, y in ends)
    rect(cell, METAL3, edge_x - SPINE_WIDTH / 2, 0, edge_x + SPINE_WIDTH / 2, high + 0.2)
    box = (edge_x - SPINE_WIDTH / 2, 0, edge_x + SPINE_WIDTH / 2, 1.0)
    ports[EDGE] = [tuple(round(value, 3) for value in box)]
    return cell, ports, labels


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    part, part_ports, part_labels = build(common.devices())
    common.write_test(part, part_ports, "amp_mos")
