# ----------------------------------------------------------------------------
# startup_parts.py: row elements of the start-up layout
# ----------------------------------------------------------------------------
import gdstk

from common import ACTIV, CONT, GATPOLY, METAL1, PSD, rect

PIN_Y      = 0.6             # element metal ends this far into the channel
STUB       = 0.21            # Metal1 stub, one Via1 wide with its enclosure
CONTACT_Y  = 0.35            # gate contact centre beyond the active edge
STACK_STEP = 1.3             # pull-up stack, active to active


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def widest(cell, layer):
    return max(boxes(cell, layer), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


# ----------------------------------------------------------------------------
# elements, drawn facing up: the channel lies above y = 0
# ----------------------------------------------------------------------------
class Element:
    def __init__(self, name, kind):
        self.cell   = gdstk.Cell(name)
        self.kind   = kind                 # bulk net: vss, or the net of the well
        self.pins   = []                   # (x, net) at y = PIN_Y
        self.labels = []                   # (net, x, y) on Metal1
        self.active = []                   # active boxes, for wells and thick oxide

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def gate_contact(cell, x, y_edge):
    """Poly pad, contact and Metal1 from a gate end at y_edge up to PIN_Y."""
    rect(cell, GATPOLY, x - 0.15, y_edge, x + 0.15, y_edge + CONTACT_Y + 0.15)
    y = y_edge + CONTACT_Y
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - STUB / 2, y - 0.13, x + STUB / 2, max(y + 0.13, PIN_Y))


def device_shape(device):
    """Active box, strip centres and gate centres of a kit MOS cell."""
    active = widest(device, ACTIV)
    height = active[1][1] - active[0][1]
    strips = sorted((b[0][0] + b[1][0]) / 2 for b in boxes(device, METAL1))
    gates = sorted((b[0][0] + b[1][0]) / 2 for b in boxes(device, GATPOLY)
                   if b[1][1] - b[0][1] > height)
    return active, height, strips, gates


def mos(name, device, nets, kind):
    """One kit MOS: even strips on nets[0], gates on nets[1], odd strips on nets[2]."""
    element = Element(f"bgr_startup_{name.lower()}", kind)
    active, height, strips, gates = device_shape(device)
    element.cell.add(gdstk.Reference(device, (0, -height)))
    element.active.append((active[0][0], -height, active[1][0], 0.0))
    for index, x in enumerate(strips):
        rect(element.cell, METAL1, x - STUB / 2, -0.1, x + STUB / 2, PIN_Y)
        element.pins.append((x, nets[0] if index % 2 == 0 else nets[2]))
    for x in gates:
        gate_contact(element.cell, x, 0.0)
        element.pins.append((x, nets[1]))
    return element


def tap(name, device, net, kind):
    element = Element(name, kind)
    (x0, y0), (x1, y1) = widest(device, ACTIV)
    element.cell.add(gdstk.Reference(device, (0, y0 - y1)))
    element.active.append((x0, y0 - y1, x1, 0.0))
    x = (x0 + x1) / 2
    rect(element.cell, METAL1, x - STUB / 2, (y0 - y1) / 2, x + STUB / 2, PIN_Y)
    element.pins.append((x, net))
    return element


def pull_stack(name, device, count, nets):
    """Series PMOS stacked downwards, links alternating between the strip ends.

    nets: gate net, drain of the top device, source of the bottom device. The
    bottom device's free strip is brought up a Metal1 line on the left side.
    """
    gate_net, top_net, bottom_net = nets
    assert count % 2 == 0, "an even count ends on the left strip"
    element = Element(name, "vdd")
    active, height, strips, gates = device_shape(device)
    left, right, gate = strips[0], strips[-1], gates[0]
    bottom = -(count - 1) * STACK_STEP - height
    for index in range(count):
        top = -index * STACK_STEP
        element.cell.add(gdstk.Reference(device, (0, top - height)))
        element.active.append((active[0][0], top - height, active[1][0], top))
        gate_contact(element.cell, gate, top)
        if index + 1 < count:
            x = right if index % 2 == 0 else left
            rect(element.cell, METAL1, x - STUB / 2, top - STACK_STEP - height / 2,
                 x + STUB / 2, top - height / 2)
            element.labels.append((f"pull{index + 1}", x, top - (STACK_STEP + height) / 2))

    # gate line, top strip and side line up to the channel
    side = left - 0.65
    rect(element.cell, METAL1, gate - STUB / 2, bottom, gate + STUB / 2, PIN_Y)
    rect(element.cell, METAL1, left - STUB / 2, -height, left + STUB / 2, PIN_Y)
    rect(element.cell, METAL1, side - STUB / 2, bottom, left + STUB / 2, bottom + height)
    rect(element.cell, METAL1, side - STUB / 2, bottom, side + STUB / 2, PIN_Y)

    # one implant over the stack: the kit's per-device pSD would leave 0.2 um gaps
    implant = widest(device, PSD)
    rect(element.cell, PSD, implant[0][0], bottom - 0.4, implant[1][0], 0.4)
    element.pins += [(left, top_net), (gate, gate_net), (side, bottom_net)]
    return element
