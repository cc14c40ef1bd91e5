# ----------------------------------------------------------------------------
# resistors.py: rppd strip array of the bgr_core
# ----------------------------------------------------------------------------
import gdstk

import common
from common import METAL1, METAL2, METAL3, VIA1, rect, via_stack

CELL_NAME = "bgr_core_resistors"

# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------
PITCH        = 1.9       # strip centre to centre, Sal.b sets 1.82
UNIT_LENGTH  = 3.02
LONG_LENGTH  = 54.0
PAD_OFFSET   = 0.28      # contact pad centre beyond the body end
PAD_HALF     = 0.15      # contact pad is 0.96 x 0.30
PAD_REACH    = 0.43      # pad outer edge beyond the body end
ROW_GAP      = 1.0       # pad to pad between rows without tracks
TRACK_MARGIN = 0.5       # pad edge to first track centre
TRACK_PITCH  = 0.7
TRACK_WIDTH  = 0.39
STUB_WIDTH   = 0.3
WIRE_WIDTH   = 0.4       # M2 drops to the edge pads
RING_WIDTH   = 1.0
RING_SPACE   = 1.2       # ring inner edge to the nearest strip or pad
TAP_SIZE     = 0.78
TAP_STEP     = 4.0
TAP_COLUMN   = 0.5       # Metal1 width of the tie column at col 0
PORT_SIZE    = 1.0

# ----------------------------------------------------------------------------
# rows, bottom to top: (name, device cell, leftmost col, rightmost col, tracks above)
# ----------------------------------------------------------------------------
# Every row leaves col 0 to the substrate tie column, which keeps each point of
# the array within 17 um of a tie. The outermost cols of a row are dummies.
ROWS = [
    ("rt",   "rppd_unit", -17, 16, 0),
    ("r2",   "rppd_unit", -14, 14, 3),
    ("r1_5", "rppd_unit",  -8,  8, 0),
    ("r1_4", "rppd_unit",  -8,  8, 2),
    ("r1_3", "rppd_unit", -12, 12, 0),
    ("r1_2", "rppd_unit", -12, 12, 0),
    ("r1_1", "rppd_unit", -12, 12, 0),
    ("ra",   "rppd_unit",  -6,  6, 2),
    ("long", "rppd_long", -14, 14, 0),
]
LENGTHS = {"rppd_unit": UNIT_LENGTH, "rppd_long": LONG_LENGTH}

# R1A/R1B halves left of the tie column, read outwards from col -1. The right
# half is the mirror with A and B swapped, and the A and B positions of each
# half have equal sums, so both centroids sit on col 0 in every row.
R1_HALVES = {11: "BBAABBAABBA", 7: "BBAABBA"}
R1_ROWS   = [("r1_1", 11), ("r1_2", 11), ("r1_3", 11), ("r1_4", 7), ("r1_5", 7)]

# channel tracks by net: (lower row, upper row, track index from the bottom)
TRACKS = {
    "q2":      ("r2",   "r1_5", 0),
    "vb":      ("r2",   "r1_5", 1),
    "va":      ("r2",   "r1_5", 2),
    "r1a_33":  ("r1_4", "r1_3", 0),
    "r1b_33":  ("r1_4", "r1_3", 1),
    "ra_3":    ("ra",   "long", 0),
    "sense":   ("ra",   "long", 1),
}

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
LEFT_COL  = min(row[2] for row in ROWS)
RIGHT_COL = max(row[3] for row in ROWS)
TIE_X     = RING_WIDTH + RING_SPACE + 0.7 - LEFT_COL * PITCH
WIDTH     = TIE_X + RIGHT_COL * PITCH + 0.7 + RING_SPACE + RING_WIDTH
LEFT_RING  = RING_WIDTH / 2
RIGHT_RING = WIDTH - RING_WIDTH / 2


def col_x(col):
    return TIE_X + col * PITCH


def stack_rows():
    origins, lengths = {}, {}
    y = RING_WIDTH + RING_SPACE + PAD_REACH
    for index, (name, cell, _, _, tracks) in enumerate(ROWS):
        origins[name], lengths[name] = y, LENGTHS[cell]
        gap = max(ROW_GAP, 2 * TRACK_MARGIN + (tracks - 1) * TRACK_PITCH)
        if index + 1 < len(ROWS):
            y += LENGTHS[cell] + 2 * PAD_REACH + gap
    height = y + LENGTHS[ROWS[-1][1]] + PAD_REACH + RING_SPACE + RING_WIDTH
    return origins, lengths, height


ORIGINS, LENGTH, HEIGHT = stack_rows()
ROW_INDEX = {row[0]: index for index, row in enumerate(ROWS)}


def pad_y(row, end):
    if end == "bottom":
        return ORIGINS[row] - PAD_OFFSET
    return ORIGINS[row] + LENGTH[row] + PAD_OFFSET


def track_y(lower, track):
    return pad_y(lower, "top") + PAD_HALF + TRACK_MARGIN + track * TRACK_PITCH


# ----------------------------------------------------------------------------
# series strings
# ----------------------------------------------------------------------------
def nodes(start, prefix, count, end):
    return [start] + [f"{prefix}_{index}" for index in range(1, count)] + [end]


def r1_strings():
    strips = {"A": [], "B": []}
    for index, (row, half) in enumerate(R1_ROWS):
        letters = {}
        for position, letter in enumerate(R1_HALVES[half], start=1):
            letters[-position] = letter
            letters[position] = "B" if letter == "A" else "A"
        for letter in "AB":
            cols = sorted(col for col in letters if letters[col] == letter)
            if index % 2:
                cols.reverse()
            strips[letter] += [(row, col) for col in cols]
    return strips


def strings():
    r1 = r1_strings()
    rt_nodes = (nodes("e", "rt4", 16, "s3")[:-1] + nodes("s3", "rt3", 8, "s2")[:-1]
                + nodes("s2", "rt2", 4, "s1")[:-1] + nodes("s1", "rt1", 2, "s0")[:-1]
                + ["s0", "vss"])
    rt_names = ([f"XRT4_{i}" for i in range(1, 17)] + [f"XRT3_{i}" for i in range(1, 9)]
                + [f"XRT2_{i}" for i in range(1, 5)] + ["XRT1_1", "XRT1_2", "XRT0_1"])
    ra_cols = [("long", col) for col in (-13, -12, -11)]
    ra_cols += [("ra", col) for col in (-5, -4, -3, -2, -1, 1, 2, 3, 4, 5)]
    return [
        # (instance names, strips in series, nodes, entry end of the first strip)
        ([f"XRA_{i}" for i in range(1, 14)], ra_cols,
         nodes("vref", "ra", 13, "sense"), "top"),
        ([f"XRB_{i}" for i in range(1, 24)],
         [("long", col) for col in list(range(-10, 0)) + list(range(1, 14))],
         nodes("sense", "rb", 23, "vss"), "bottom"),
        ([f"XR1A_{i}" for i in range(1, 48)], r1["A"], nodes("sense", "r1a", 47, "va"), "top"),
        ([f"XR1B_{i}" for i in range(1, 48)], r1["B"], nodes("sense", "r1b", 47, "vb"), "top"),
        ([f"XR2_{i}" for i in range(1, 27)],
         [("r2", col) for col in list(range(13, 0, -1)) + list(range(-1, -14, -1))],
         nodes("vb", "r2", 26, "q2"), "top"),
        (rt_names, [("rt", col) for col in list(range(-16, 0)) + list(range(1, 16))],
         rt_nodes, "bottom"),
    ]


def assign_pads():
    """Net of every strip end, keyed by (row, col, end)."""
    other = {"top": "bottom", "bottom": "top"}
    pads = {}
    for instance_names, strips, net_names, entry in strings():
        assert len(strips) == len(instance_names) == len(net_names) - 1
        for index, (row, col) in enumerate(strips):
            if index:
                last_row = strips[index - 1][0]
                if row == last_row:
                    entry = exit_end
                elif ROW_INDEX[row] < ROW_INDEX[last_row]:
                    assert exit_end == "bottom", (instance_names[index], "must enter from above")
                    entry = "top"
                else:
                    assert exit_end == "top", (instance_names[index], "must enter from below")
                    entry = "bottom"
            exit_end = other[entry]
            assert (row, col, entry) not in pads and (row, col, exit_end) not in pads
            pads[(row, col, entry)] = net_names[index]
            pads[(row, col, exit_end)] = net_names[index + 1]
    for name, _, left, right, _ in ROWS:
        for col in (left, right):
            pads[(name, col, "bottom")] = pads[(name, col, "top")] = "vss"
    return pads


# ----------------------------------------------------------------------------
# wiring primitives
# ----------------------------------------------------------------------------
def pad_via(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL2, x - 0.3, y - PAD_HALF, x + 0.3, y + PAD_HALF)


def pad_wire(cell, layer, x0, x1, y):
    rect(cell, layer, x0, y - PAD_HALF, x1, y + PAD_HALF)


def stub(cell, x, y0, y1):
    rect(cell, METAL1, x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)


def port_pad(cell, ports, net, x, y, side):
    """Via2 on (x, y) and a Metal3 pad from there to the given edge of the part."""
    via_stack(cell, x, y, 2, 3)
    half = PORT_SIZE / 2
    x0, y0, x1, y1 = x - half, y - half, x + half, y + half
    if side == "left":
        x0, x1 = 0, PORT_SIZE
    elif side == "right":
        x0, x1 = WIDTH - PORT_SIZE, WIDTH
    elif side == "bottom":
        y0, y1 = 0, PORT_SIZE
    else:
        y0, y1 = HEIGHT - PORT_SIZE, HEIGHT
    box = rect(cell, METAL3, x0, y0, x1, y1)
    ports.setdefault(net, []).append(tuple(round(value, 3) for value in box))


def track(cell, net, pins, left=None, right=None):
    """Metal2 track in a channel, with Metal1 stubs to each (row, col, end) pin."""
    lower, upper, index = TRACKS[net]
    y = track_y(lower, index)
    xs = [col_x(col) for _, col, _ in pins]
    x0 = min(xs) if left is None else left
    x1 = max(xs) if right is None else right
    rect(cell, METAL2, x0 - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2,
         x1 + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
    for row, col, end in pins:
        assert row in (lower, upper)
        stub(cell, col_x(col), pad_y(row, end), y)
        via_stack(cell, col_x(col), y, 1, 2)
    return y


# ----------------------------------------------------------------------------
# substrate ties
# ----------------------------------------------------------------------------
def draw_ties(cell, tap):
    for x0, y0, x1, y1 in ((0, 0, WIDTH, RING_WIDTH),
                           (0, HEIGHT - RING_WIDTH, WIDTH, HEIGHT),
                           (0, 0, RING_WIDTH, HEIGHT),
                           (WIDTH - RING_WIDTH, 0, WIDTH, HEIGHT)):
        rect(cell, METAL1, x0, y0, x1, y1)
    inset = (RING_WIDTH - TAP_SIZE) / 2

    # ring taps
    count = int((WIDTH - RING_WIDTH) // TAP_STEP)
    for index in range(count + 1):
        x = inset + index * (WIDTH - RING_WIDTH) / count
        for y in (inset, HEIGHT - RING_WIDTH + inset):
            cell.add(gdstk.Reference(tap, (common.snap(x), common.snap(y))))
    count = int((HEIGHT - RING_WIDTH) // TAP_STEP)
    for index in range(1, count):
        y = inset + index * (HEIGHT - RING_WIDTH) / count
        for x in (inset, WIDTH - RING_WIDTH + inset):
            cell.add(gdstk.Reference(tap, (common.snap(x), common.snap(y))))

    # tie column at col 0
    rect(cell, METAL1, TIE_X - TAP_COLUMN / 2, RING_WIDTH, TIE_X + TAP_COLUMN / 2,
         HEIGHT - RING_WIDTH)
    span = HEIGHT - 2 * RING_WIDTH - 2 * TAP_STEP
    count = int(span // TAP_STEP)
    for index in range(count + 1):
        y = RING_WIDTH + TAP_STEP - TAP_SIZE / 2 + index * span / count
        cell.add(gdstk.Reference(tap, (common.snap(TIE_X - TAP_SIZE / 2), common.snap(y))))


# ----------------------------------------------------------------------------
# part
# ----------------------------------------------------------------------------
def build(devices):
    cell = gdstk.Cell(CELL_NAME)
    ports = {}
    pads = assign_pads()

    # strips
    for name, device, left, right, _ in ROWS:
        for col in range(left, right + 1):
            if col:
                origin = (common.snap(col_x(col) - 0.5), common.snap(ORIGINS[name]))
                cell.add(gdstk.Reference(devices[device], origin))

    draw_ties(cell, devices["ptap"])

    # nets by pad
    by_net = {}
    for key, net in pads.items():
        by_net.setdefault(net, []).append(key)

    # vss pads to the nearer side ring
    for row, col, end in by_net.pop("vss"):
        x, y = col_x(col), pad_y(row, end)
        ring = LEFT_RING if col < 0 else RIGHT_RING
        pad_via(cell, x, y)
        pad_wire(cell, METAL2, x, ring, y)
        via_stack(cell, ring, y, 1, 2)

    # channel tracks
    for net in ("r1a_33", "r1b_33", "ra_3"):
        track(cell, net, by_net.pop(net))
    y = track(cell, "q2", by_net.pop("q2"), left=LEFT_RING)
    port_pad(cell, ports, "q2", LEFT_RING, y, "left")
    y = track(cell, "va", by_net.pop("va"), left=LEFT_RING)
    port_pad(cell, ports, "va", LEFT_RING, y, "left")
    y = track(cell, "vb", by_net.pop("vb"), right=RIGHT_RING)
    port_pad(cell, ports, "vb", RIGHT_RING, y, "right")

    # sense: feedthrough at col -10 from the top R1 row to Rb, then to the edge
    sense = by_net.pop("sense")
    first = sorted(col for row, col, _ in sense if row == "r1_1")
    assert first == [-11, -10], first
    assert ("long", -10, "bottom") in sense and ("ra", 5, "top") in sense
    bottom, top = pad_y("r1_1", "top"), pad_y("long", "bottom")
    pad_wire(cell, METAL1, col_x(-11), col_x(-10), bottom)
    stub(cell, col_x(-10), bottom, top)
    track(cell, "sense", [("ra", 5, "top")], left=col_x(-10))
    via_stack(cell, col_x(-10), track_y("ra", 1), 1, 2)
    pad_via(cell, col_x(-10), top)
    rect(cell, METAL2, col_x(-10) - WIRE_WIDTH / 2, top,
         col_x(-10) + WIRE_WIDTH / 2, HEIGHT - RING_WIDTH / 2)
    port_pad(cell, ports, "sense", col_x(-10), HEIGHT - RING_WIDTH / 2, "top")

    # vref up to the top edge
    (row, col, end), = by_net.pop("vref")
    y = pad_y(row, end)
    pad_via(cell, col_x(col), y)
    rect(cell, METAL2, col_x(col) - WIRE_WIDTH / 2, y,
         col_x(col) + WIRE_WIDTH / 2, HEIGHT - RING_WIDTH / 2)
    port_pad(cell, ports, "vref", col_x(col), HEIGHT - RING_WIDTH / 2, "top")

    # trim taps down to the bottom edge, links of s3 to s0 follow below
    drops = {}
    for net in ("e", "s3", "s2", "s1", "s0"):
        cols = sorted(col for _, col, _ in by_net[net])
        drops[net] = 0 if cols == [-1, 1] else cols[0]
    for net, col in drops.items():
        y = pad_y("rt", "bottom")
        if col:
            pad_via(cell, col_x(col), y)
        rect(cell, METAL2, col_x(col) - WIRE_WIDTH / 2, RING_WIDTH / 2,
             col_x(col) + WIRE_WIDTH / 2, y)
        port_pad(cell, ports, net, col_x(col), RING_WIDTH / 2, "bottom")
    by_net.pop("e")

    # remaining two-pin nets
    for net, pins in by_net.items():
        assert len(pins) == 2, (net, pins)
        (row0, col0, end0), (row1, col1, end1) = sorted(pins, key=lambda pin: pin[1])
        x0, x1 = col_x(col0), col_x(col1)
        if row0 == row1 and end0 == end1:
            y = pad_y(row0, end0)
            if col1 - col0 == 1:
                pad_wire(cell, METAL1, x0, x1, y)
            else:
                pad_via(cell, x0, y)
                pad_via(cell, x1, y)
                pad_wire(cell, METAL2, x0, x1, y)
        else:
            assert col0 == col1 and abs(ROW_INDEX[row0] - ROW_INDEX[row1]) == 1, (net, pins)
            stub(cell, x0, pad_y(row0, end0), pad_y(row1, end1))

    # vss pads on the ring
    middle, corner = ORIGINS["long"] + LONG_LENGTH / 2, WIDTH - 2.5
    for x, y, side in ((LEFT_RING,  middle,                  "left"),
                       (RIGHT_RING, middle,                  "right"),
                       (corner,     RING_WIDTH / 2,          "bottom"),
                       (corner,     HEIGHT - RING_WIDTH / 2, "top")):
        via_stack(cell, x, y, 1, 2)
        port_pad(cell, ports, "vss", x, y, side)

    return cell, ports


# ----------------------------------------------------------------------------
# stand-alone test cell
# ----------------------------------------------------------------------------
if __name__ == "__main__":
    common.write_test(*build(common.devices()), "resistors")
