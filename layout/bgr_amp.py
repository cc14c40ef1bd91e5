# ----------------------------------------------------------------------------
# bgr_amp.py: placement and routing of the error amplifier
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_input
import amp_mos
import amp_passives
import common
from common import METAL3, METAL4, centre, moved, rect, via_stack

OUTPUT = common.ROOT / "build" / "gds" / "bgr_amp.gds"

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# The input part stands at the left. Right of it the transistor rows lie below
# the passives, with the main channel between them: Metal3 runs vertical and
# Metal4 horizontal, as in bgr_core. The input part's ports reach the main
# channel through the side channel between the input part and the rest.
# filtered takes the lowest track, next to vss and away from the analog nets.
# left comes up at the right end of the transistor rows and takes the top one.
SIDE_TRACKS    = ["tail", "vss", "right", "vcas", "left"]                             # left to right
CHANNEL_TRACKS = ["filtered", "vss", "right", "tail", "vcas", "rb11", "out", "left"]  # bottom to top
WIRE           = 0.6
PITCH          = 1.3
SIDE_MARGIN    = 2.0
CHANNEL_MARGIN = 1.6

# Labels of the ports and of every named net, each on one pad of its part.
LABELS = {
    "input": ["inp", "inn", "left", "tail", "vcas"],
    "mos":   ["vdd", "en", "filtered", "rb11"],
}


def vertical(cell, x, y0, y1):
    rect(cell, METAL3, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)


def horizontal(cell, y, x0, x1):
    rect(cell, METAL4, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)


def corner(cell, x, y):
    via_stack(cell, x, y, 3, 4)


def build():
    devices = common.devices()
    mos, mos_ports, mos_labels = amp_mos.build(devices)
    passives, passive_ports, passive_labels = amp_passives.build(devices)
    input_part, input_ports = amp_input.build(devices)
    parts = {"input": input_part, "mos": mos, "passives": passives}
    boxes = {name: cell.bounding_box() for name, cell in parts.items()}
    width = {name: box[1][0] - box[0][0] for name, box in boxes.items()}
    height = {name: box[1][1] - box[0][1] for name, box in boxes.items()}

    # ------------------------------------------------------------------ placement
    side_left = width["input"] + SIDE_MARGIN
    side_x = {net: side_left + index * PITCH * 1.5 for index, net in enumerate(SIDE_TRACKS)}
    stack_left = side_x[SIDE_TRACKS[-1]] + SIDE_MARGIN
    channel_bottom = height["mos"]
    track_y = {net: channel_bottom + CHANNEL_MARGIN + index * PITCH
               for index, net in enumerate(CHANNEL_TRACKS)}
    passives_bottom = track_y[CHANNEL_TRACKS[-1]] + CHANNEL_MARGIN
    origins = {"input": (0.0, 0.0), "mos": (stack_left, 0.0),
               "passives": (stack_left, passives_bottom)}

    top = gdstk.Cell("bgr_amp")
    ports = {}
    for name, part_ports in (("input", input_ports), ("mos", mos_ports), ("passives", passive_ports)):
        low = boxes[name][0]
        origin = (origins[name][0] - low[0], origins[name][1] - low[1])
        origins[name] = origin
        top.add(gdstk.Reference(parts[name], origin))
        ports[name] = {net: [moved(box, origin) for box in part_boxes]
                       for net, part_boxes in part_ports.items()}

    # ------------------------------------------------------------------ input part to the side channel
    columns = {net: [] for net in CHANNEL_TRACKS}
    for net in SIDE_TRACKS:
        x, y = centre(max(ports["input"][net], key=lambda box: box[2]))
        corner(top, x, y)
        horizontal(top, y, x, side_x[net])
        corner(top, side_x[net], y)
        vertical(top, side_x[net], y, track_y[net])
        columns[net].append(side_x[net])

    # ------------------------------------------------------------------ rows and passives to the main channel
    for part in ("mos", "passives"):
        for net, part_boxes in ports[part].items():
            if net not in CHANNEL_TRACKS:
                continue
            for box in part_boxes:
                x, y = centre(box)
                vertical(top, x, y, track_y[net])
                columns[net].append(x)
    for net, xs in columns.items():
        assert len(xs) > 1, net
        for x in xs:
            corner(top, x, track_y[net])
        horizontal(top, track_y[net], min(xs), max(xs))

    # ------------------------------------------------------------------ labels
    for net in ("vss", "right", "out"):
        common.label(top, net, 4, min(columns[net]), track_y[net])
    for part, nets in LABELS.items():
        for net in nets:
            x, y = centre(ports[part][net][0])
            common.label(top, net, 3, x, y)
    for part, part_labels in (("mos", mos_labels), ("passives", passive_labels)):
        for net, (x, y, metal) in part_labels.items():
            common.label(top, net, metal, x + origins[part][0], y + origins[part][1])
    return top


def main():
    common.write_top(build(), OUTPUT)


if __name__ == "__main__":
    main()
