# ----------------------------------------------------------------------------
# amp_passives.py: Cc, Rz, bias string and enable filter capacitor
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
from common import METAL1, METAL2, METAL3, METAL4, rect, via_stack

CELL_NAME = "bgr_amp_passives"

MIM       = (36, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------
RING         = 1.2
TAP_STEP     = 3.0
MARGIN       = 3.0       # ring to the devices
PITCH        = 1.5       # strip to strip, Sal.b sets 1.32
HEAD         = (0.02, 0.48)
PLATE_SPACE  = 0.6       # Metal5 island to the bottom plate, Mn.f for wide lines
TOP_SQUARE   = 1.64      # TopMetal1 around a TopVia1, TM1.a
PORT_HEIGHT  = 1.0
WIRE         = 0.6

# Strips left to right: Rz next to Cc, then the string between two dummies.
STRIPS = ["amp_xrz", "dummy"] + ["amp_xrb"] * 11 + ["dummy"]
FIRST_UNIT = 2


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def outline(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def via4(cell, x, y):
    """Via4 centred on (x, y) with its Metal4 and Metal5 pads, on a Metal3 stack."""
    half = common.VIA_SIZE / 2
    rect(cell, VIA4, x - half, y - half, x + half, y + half)
    for layer in (METAL4, METAL5):
        rect(cell, layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def bottom_tap(cell, x, y_plate):
    """Metal5 tongue below a bottom plate, brought down to Metal3 at (x, y)."""
    y = y_plate - 1.4
    rect(cell, METAL5, x - 0.5, y - 0.5, x + 0.5, y_plate + 0.5)
    via4(cell, x, y)
    via_stack(cell, x, y, 3, 4)
    return y


def top_tap(cell, x_plate, y, x):
    """TopMetal1 from a top plate to a TopVia1 at x, down to Metal4 below it."""
    half = TOP_SQUARE / 2
    rect(cell, TOPMETAL1, x_plate - 1.0, y - half, x + half, y + half)
    tv = 0.21
    rect(cell, TOPVIA1, x - tv, y - tv, x + tv, y + tv)
    low = y - 0.85
    rect(cell, METAL5, x - 0.31, low - 0.3, x + 0.31, y + 0.31)
    via4(cell, x, low)
    return low


def port(cell, ports, net, x, y_from):
    rect(cell, METAL3, x - WIRE / 2, 0, x + WIRE / 2, y_from)
    box = rect(cell, METAL3, x - WIRE / 2, 0, x + WIRE / 2, PORT_HEIGHT)
    ports.setdefault(net, []).append(tuple(round(value, 3) for value in box))


# ----------------------------------------------------------------------------
# part
# ----------------------------------------------------------------------------
def build(devices):
    cell = gdstk.Cell(CELL_NAME)
    ports, labels = {}, {}
    cc, enc, unit = devices["amp_xcc"], devices["amp_xenc"], devices["amp_xrb"]
    cc_mim, enc_mim = outline(cc, MIM), outline(enc, MIM)
    cc_plate, enc_plate = outline(cc, METAL5), outline(enc, METAL5)
    strip_low, strip_high = outline(unit, common.GATPOLY)[1::2]
    base = RING + MARGIN

    # ------------------------------------------------------------------ Cc
    cc_at = (RING + MARGIN - cc_plate[0], base + 1.4 - cc_plate[1] + 0.5)
    cell.add(gdstk.Reference(cc, cc_at))
    plate_right = cc_at[0] + cc_plate[2]
    zero_x = plate_right + PLATE_SPACE + 0.31 + 0.2
    zero_y = cc_at[1] + cc_mim[3] - 1.5

    # ------------------------------------------------------------------ strips
    strip_x = [zero_x + 1.8 + index * PITCH for index in range(len(STRIPS))]
    strip_y = base + 1.0 - strip_low
    for x, name in zip(strip_x, STRIPS):
        cell.add(gdstk.Reference(devices["amp_xrb" if name == "dummy" else name],
                                 (common.snap(x), common.snap(strip_y))))
    bottom = strip_y + strip_low + 0.15
    top = strip_y + strip_high - 0.15

    # ------------------------------------------------------------------ enable filter capacitor
    enc_at = (strip_x[-1] + 0.5 + MARGIN + 1.0 - enc_plate[0], base + 1.9 - enc_plate[1])
    cell.add(gdstk.Reference(enc, enc_at))

    # ------------------------------------------------------------------ size and ring
    filtered_x = enc_at[0] + enc_plate[2] + PLATE_SPACE + 0.31 + 0.2
    width = filtered_x + 0.82 + MARGIN + RING
    height = max(cc_at[1] + cc_plate[3], strip_y + strip_high, enc_at[1] + enc_plate[3]) + MARGIN + RING
    common.substrate_ring(cell, devices["ptap"], width, height, RING, TAP_STEP)

    # ------------------------------------------------------------------ Cc plates
    out_x = plate_right - 3.0
    out_y = bottom_tap(cell, out_x, cc_at[1] + cc_plate[1])
    low = top_tap(cell, cc_at[0] + cc_plate[2] - 0.6, zero_y, zero_x)
    via_stack(cell, zero_x, low, 2, 4)
    rz_x = strip_x[0] + 0.25
    rect(cell, METAL2, zero_x - 0.2, low - 0.2, rz_x + 0.2, low + 0.2)
    rect(cell, METAL2, rz_x - 0.2, min(low, top) - 0.2, rz_x + 0.2, max(low, top) + 0.2)
    via_stack(cell, rz_x, top, 1, 2)
    labels["zero"] = (rz_x, low, 2)

    # ------------------------------------------------------------------ string and Rz
    centre = [x + 0.25 for x in strip_x]

    def link(first, end, net):
        y = bottom if end == "bottom" else top
        rect(cell, METAL1, strip_x[first] + HEAD[0], y - 0.15, strip_x[first + 1] + HEAD[1], y + 0.15)
        if net:
            labels[net] = ((centre[first] + centre[first + 1]) / 2, y, 1)

    via_stack(cell, centre[0], bottom, 1, 3)
    port(cell, ports, "right", centre[0], bottom)
    via_stack(cell, centre[FIRST_UNIT], bottom, 1, 3)
    port(cell, ports, "out", centre[FIRST_UNIT], bottom)
    rect(cell, METAL4, out_x, out_y - WIRE / 2, centre[FIRST_UNIT], out_y + WIRE / 2)
    via_stack(cell, centre[FIRST_UNIT], out_y, 3, 4)
    for unit_index in range(1, 11):
        first = FIRST_UNIT + unit_index - 1
        end = "top" if unit_index % 2 else "bottom"
        net = "vcas" if unit_index == 4 else f"rb{unit_index}"
        link(first, end, net)
        if net == "vcas":
            x = (centre[first] + centre[first + 1]) / 2
            via_stack(cell, x, bottom, 1, 3)
            port(cell, ports, "vcas", x, bottom)
    last = FIRST_UNIT + 10
    via_stack(cell, centre[last], top, 1, 3)
    port(cell, ports, "rb11", centre[last], top)

    # dummies to the ring
    for index, name in enumerate(STRIPS):
        if name == "dummy":
            rect(cell, METAL1, strip_x[index] + HEAD[0], RING - 0.1,
                 strip_x[index] + HEAD[1], bottom)
            rect(cell, METAL1, strip_x[index] + HEAD[0], top,
                 strip_x[index] + HEAD[1], height - RING + 0.1)

    # ------------------------------------------------------------------ enable filter capacitor plates
    low = top_tap(cell, enc_at[0] + enc_plate[2] - 0.6, enc_at[1] + enc_mim[3] - 1.5, filtered_x)
    via_stack(cell, filtered_x, low, 3, 4)
    port(cell, ports, "filtered", filtered_x, low)
    vss_x = enc_at[0] + enc_plate[0] + 2.0
    y = bottom_tap(cell, vss_x, enc_at[1] + enc_plate[1])
    via_stack(cell, vss_x, RING / 2, 1, 3)
    port(cell, ports, "vss", vss_x, y)
    return cell, ports, labels


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    part, part_ports, part_labels = build(common.devices())
    test_ports = dict(part_ports)
    common.write_test(part, test_ports, "amp_passives")
