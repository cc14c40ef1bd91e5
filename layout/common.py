# ----------------------------------------------------------------------------
# common.py: layers, vias and device loading for the layout
# ----------------------------------------------------------------------------
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "gds" / "devices.gds"

# ----------------------------------------------------------------------------
# layers (layer, datatype)
# ----------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
NWELL    = (31, 0)
PSD      = (14, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
EXTBLOCK = (111, 0)
METALS   = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
VIAS     = {1: VIA1, 2: VIA2, 3: VIA3}
TEXTS    = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

VIA_SIZE = 0.19
VIA_PAD  = 0.39          # metal square around one via, 0.1 um enclosure
GRID     = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Rectangle on a (layer, datatype) pair, corners in any order, on the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def via_stack(cell, x, y, low, high):
    """Vias centred on (x, y) from metal `low` up to metal `high`, each with its pads."""
    half_via, half_pad = VIA_SIZE / 2, VIA_PAD / 2
    for level in range(low, high):
        rect(cell, VIAS[level], x - half_via, y - half_via, x + half_via, y + half_via)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x - half_pad, y - half_pad, x + half_pad, y + half_pad)


def label(cell, text, metal, x, y):
    layer, texttype = TEXTS[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def moved(box, origin):
    x0, y0, x1, y1 = box
    return (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def substrate_ring(cell, tap, width, height, band, step):
    """Metal1 ring of width band round the cell, with ptap cells at about step apart."""
    for box in ((0, 0, width, band), (0, height - band, width, height),
                (0, 0, band, height), (width - band, 0, width, height)):
        rect(cell, METAL1, *box)
    inset = (band - 0.78) / 2
    count = int((width - band) // step)
    for index in range(count + 1):
        x = snap(inset + index * (width - band) / count)
        for y in (inset, height - band + inset):
            cell.add(gdstk.Reference(tap, (x, snap(y))))
    count = int((height - band) // step)
    for index in range(1, count):
        y = snap(inset + index * (height - band) / count)
        for x in (inset, width - band + inset):
            cell.add(gdstk.Reference(tap, (snap(x), y)))


def write_top(top, output):
    """The block's cell and every cell below it, as one GDS."""
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: wrote {output.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def devices():
    """The kit device cells written by layout/devices.py, by name."""
    if not DEVICES.is_file():
        raise SystemExit(f"{DEVICES} is missing: run layout/devices.py in KLayout first")
    return {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}


def write_test(part, ports, name):
    """A test top of one part with a label on a pad of each port, for its own DRC and LVS."""
    top = gdstk.Cell(f"{name}_test")
    top.add(gdstk.Reference(part))
    for net, boxes in ports.items():
        x0, y0, x1, y1 = boxes[0]
        label(top, net, 3, (x0 + x1) / 2, (y0 + y1) / 2)
    output = ROOT / "build" / "parts" / name / f"{name}_test.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = part.bounding_box()
    print(f"{part.name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {output.relative_to(ROOT)}")
    for net, boxes in sorted(ports.items()):
        print(f"  {net:6s} " + " ".join(f"({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})" for x0, y0, x1, y1 in boxes))
