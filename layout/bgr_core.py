# ----------------------------------------------------------------------------
# bgr_core.py: placement and routing of the bandgap core
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bipolar
import common
import gates
import resistors
from common import METAL3, METAL4, centre, moved, rect, via_stack

OUTPUT = common.ROOT / "build" / "gds" / "bgr_core.gds"

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# The bipolar array sits left of the resistor array, the trim gates below RT.
# Routes between parts run in two channels, Metal3 vertical and Metal4
# horizontal, so they never cross a part's own Metal1 and Metal2.
CHANNEL_X    = 9.0             # between the bipolar and resistor arrays
CHANNEL_Y    = 9.0             # between the gates and the resistor array
RESISTORS_AT = None            # set in place()
WIRE         = 0.6
PITCH        = 1.3

LOWER_TRACKS = ["e", "s3", "s2", "s1", "s0"]          # lower channel, bottom to top
SIDE_TRACKS  = ["vss", "e", "q2", "va"]                # side channel, left to right
PORTS        = {"vdd": "gates", "vss": "gates", "vref": "resistors", "va": "bipolar",
                "vb": "resistors", "sense": "resistors", "trim0": "gates", "trim1": "gates",
                "trim2": "gates", "trim3": "gates", "trim4": "gates"}


def vertical(cell, x, y0, y1):
    rect(cell, METAL3, x - WIRE / 2, y0, x + WIRE / 2, y1)


def horizontal(cell, y, x0, x1):
    rect(cell, METAL4, x0, y - WIRE / 2, x1, y + WIRE / 2)


def corner(cell, x, y):
    """Via3 where a Metal3 run meets a Metal4 run."""
    via_stack(cell, x, y, 3, 4)


def build():
    devices = common.devices()
    parts = {name: module.build(devices) for name, module in
             (("bipolar", bipolar), ("resistors", resistors), ("gates", gates))}
    sizes = {name: cell.bounding_box() for name, (cell, _) in parts.items()}
    width = {name: box[1][0] - box[0][0] for name, box in sizes.items()}
    height = {name: box[1][1] - box[0][1] for name, box in sizes.items()}

    # ------------------------------------------------------------------ placement
    resistors_at = (width["bipolar"] + CHANNEL_X, height["gates"] + CHANNEL_Y)
    gates_at = (resistors_at[0] + 20.0, 0.0)
    bipolar_at = (0.0, resistors_at[1])
    origins = {"bipolar": bipolar_at, "resistors": resistors_at, "gates": gates_at}

    top = gdstk.Cell("bgr_core")
    ports = {}
    for name, (cell, part_ports) in parts.items():
        low = sizes[name][0]
        origin = (origins[name][0] - low[0], origins[name][1] - low[1])
        top.add(gdstk.Reference(cell, origin))
        ports[name] = {net: [moved(box, origin) for box in boxes] for net, boxes in part_ports.items()}

    # ------------------------------------------------------------------ side channel
    side_x = {net: width["bipolar"] + 1.5 + index * PITCH * 1.5 for index, net in enumerate(SIDE_TRACKS)}
    lower_y = {net: height["gates"] + 1.5 + index * PITCH for index, net in enumerate(LOWER_TRACKS)}

    def to_side(net, box):
        x, y = centre(box)
        corner(top, x, y)
        horizontal(top, y, x, side_x[net])
        corner(top, side_x[net], y)
        return y

    for net in ("va", "q2"):
        ends = [to_side(net, ports["bipolar"][net][0]), to_side(net, ports["resistors"][net][0])]
        vertical(top, side_x[net], min(ends) - WIRE / 2, max(ends) + WIRE / 2)

    # ------------------------------------------------------------------ common emitter and trim nodes
    e_top = to_side("e", ports["bipolar"]["e"][0])
    vertical(top, side_x["e"], lower_y["e"] - WIRE / 2, e_top + WIRE / 2)
    corner(top, side_x["e"], lower_y["e"])
    for net in LOWER_TRACKS:
        xs = [side_x[net]] if net == "e" else []
        for part, direction in (("resistors", -1), ("gates", 1)):
            x, y = centre(ports[part][net][0])
            corner(top, x, y)
            vertical(top, x, min(y, lower_y[net]) - WIRE / 2, max(y, lower_y[net]) + WIRE / 2)
            corner(top, x, lower_y[net])
            xs.append(x)
        horizontal(top, lower_y[net], min(xs) - WIRE / 2, max(xs) + WIRE / 2)

    # ------------------------------------------------------------------ ground
    # One ground taps the substrate: every part's ring joins on one vss net.
    gate_vss = min(ports["gates"]["vss"], key=lambda box: box[0])
    vss_y = centre(gate_vss)[1]
    bipolar_vss_y = to_side("vss", ports["bipolar"]["vss"][0])
    vertical(top, side_x["vss"], vss_y - WIRE / 2, bipolar_vss_y + WIRE / 2)
    corner(top, side_x["vss"], vss_y)
    corner(top, *centre(gate_vss))
    horizontal(top, vss_y, side_x["vss"], centre(gate_vss)[0])
    resistor_vss = min(ports["resistors"]["vss"], key=lambda box: box[1])
    gate_vss_right = max(ports["gates"]["vss"], key=lambda box: box[0])
    x, y = centre(resistor_vss)
    x_gate, y_gate = centre(gate_vss_right)
    vertical(top, x, y_gate - WIRE / 2, y)
    rect(top, METAL3, min(x, x_gate) - WIRE / 2, y_gate - WIRE / 2, max(x, x_gate) + WIRE / 2, y_gate + WIRE / 2)

    # ------------------------------------------------------------------ port labels
    for net, part in PORTS.items():
        x, y = centre(ports[part][net][0])
        common.label(top, net, 3, x, y)
    return top


def main():
    common.write_top(build(), OUTPUT)


if __name__ == "__main__":
    main()
