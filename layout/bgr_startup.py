# ----------------------------------------------------------------------------
# bgr_startup.py: placement and routing of the start-up
# ----------------------------------------------------------------------------
import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common
import startup_parts as parts
from common import METAL1, METAL2, METAL3, METAL4, NWELL, VIA1, VIA2, VIA3, rect
from startup_parts import PIN_Y, STUB

OUTPUT = common.ROOT / "build" / "gds" / "bgr_startup.gds"

THICK_OX   = (44, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
TOP_VIA1   = (125, 0)
TOP_METAL1 = (126, 0)

# ----------------------------------------------------------------------------
# devices as in cells/bgr_startup.spice: kit cell, even strips, gate, odd strips, bulk
# ----------------------------------------------------------------------------
DEVICES = {
    "XENN":    ("startup_enn",    "vss",      "enabled",  "enb",      "vss"),
    "XENP":    ("startup_enp",    "vdd",      "enabled",  "enb",      "vdd"),
    "XCUT":    ("startup_cut",    "vdd",      "enb",      "pull0",    "vdd"),
    "XDET":    ("startup_det",    "kick",     "vref",     "det",      "vss"),
    "XSEN":    ("startup_sen",    "vss",      "sense",    "det",      "vss"),
    "XCLAMP1": ("startup_clamp1", "kick",     "kick",     "clamp",    "vss"),
    "XCLAMP2": ("startup_clamp2", "clamp",    "clamp",    "vss",      "vss"),
    "XINJ":    ("startup_inj",    "vdd",      "kick",     "vref",     "vss"),
    "XUNB":    ("startup_unb",    "vdd",      "kick",     "va",       "vss"),
    "XBLEED1": ("startup_bleed1", "hold",     "vref",     "bleed",    "hold"),
    "XBLEED2": ("startup_bleed2", "bleed",    "kick",     "vss",      "vss"),
    "XHOLD":   ("startup_hold",   "kick",     "enb",      "vss",      "vss"),
    "XENFN1":  ("startup_enfn1",  "filtered", "en",       "enpull",   "vss"),
    "XENFN2":  ("startup_enfn2",  "enpull",   "en",       "vss",      "vss"),
    "XENFP":   ("startup_enfp",   "vdd",      "en",       "filtered", "vdd"),
    "XSP1":    ("startup_sp1",    "vdd",      "filtered", "upper",    "vdd"),
    "XSP2":    ("startup_sp2",    "upper",    "filtered", "enabled",  "vdd"),
    "XSN2":    ("startup_sn2",    "lower",    "filtered", "enabled",  "vss"),
    "XSN1":    ("startup_sn1",    "vss",      "filtered", "lower",    "vss"),
    "XSPF":    ("startup_spf",    "vss",      "enabled",  "upper",    "vdd"),
    "XSNF":    ("startup_snf",    "vdd",      "enabled",  "lower",    "vss"),
}
PULL_STACK = ("startup_pull", 10, ("vss", "pull0", "kick"))    # XPULL1 at the top
CAP        = ("startup_enc", "filtered", "vss")                 # top plate, bottom plate
PORTS      = ["vdd", "vss", "vref", "sense", "va", "en", "hold"]

# ----------------------------------------------------------------------------
# floorplan, bottom to top
# ----------------------------------------------------------------------------
# Two channels of Metal2 tracks, each fed by Metal1 stubs from the rows on
# either side. The PMOS rows sit back to back in one well; XBLEED1 has a well
# of its own on hold. Metal3 spines join the channels at the left edge, where
# the ports are, and the MIM capacitor sits right of the upper rows.
ROWS = {
    "n_low":  ["XENFN2", "XENFN1", "XSN1", "XSN2", "XSNF", "XENN"],
    "p_low":  ["ntap", "XENFP", "XSP1", "XSP2", "XSPF", "XENP", "ntap"],
    "p_high": ["ntap", "XCUT", "stack", "ntap", "XBLEED1", "ntap_hold"],
    "n_high": ["XHOLD", "XBLEED2", "XCLAMP1", "XCLAMP2", "XDET", "XSEN", "XINJ", "XUNB"],
}
RING       = 1.2
RING_SPACE = 2.0             # ring to the nearest row
LEFT       = 5.0             # room for ports and spines
GAP        = 0.6             # between element outlines in a row
WELL_GAP   = 2.6             # between element outlines across two wells
BACK       = 0.6             # between the back-to-back PMOS rows
WELL       = 0.62            # NWell beyond PMOS active
OXIDE      = 0.8             # ThickGateOx beyond any active
TRACK      = 0.3
PITCH      = 0.64
FIRST      = 1.2             # lower row edge to the first track
LAST       = 1.2             # last track to the upper row edge
SPINE_X    = 2.2
SPINE_STEP = 0.8
PORT_X     = 0.9
CAP_SPACE  = 3.0


def via(cell, layer, x, y, size=common.VIA_SIZE):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


MADE = {}


def element(name, devices):
    """Row element by name; taps are made once and placed many times."""
    if name in MADE:
        return MADE[name]
    if name == "stack":
        cell, count, nets = PULL_STACK
        part = parts.pull_stack("bgr_startup_pull", devices[cell], count, nets)
    elif name.startswith("ntap"):
        net = "hold" if name == "ntap_hold" else "vdd"
        part = parts.tap(f"bgr_startup_{name}", devices["ntap"], net, net)
    else:
        cell, *nets, bulk = DEVICES[name]
        part = parts.mos(name, devices[cell], nets, bulk)
    MADE[name] = part
    return part


class Row:
    """Elements side by side, all facing one channel."""

    def __init__(self, names, devices, facing):
        self.facing = facing               # +1: channel above, -1: channel below
        self.elements, self.x = [], []
        x, kind = LEFT, None
        for name in names:
            part = element(name, devices)
            x0, _, x1, _ = part.bounds()
            if kind is not None:
                x += WELL_GAP if "vss" not in (part.kind, kind) and part.kind != kind else GAP
            self.elements.append(part)
            self.x.append(x - x0)
            x += x1 - x0
            kind = part.kind
        self.right = x
        self.depth = max(-part.bounds()[1] for part in self.elements)
        self.edge = None

    def place(self, top, edge):
        self.edge = edge
        for part, x in zip(self.elements, self.x):
            top.add(gdstk.Reference(part.cell, (x, edge), x_reflection=self.facing < 0))
            for net, lx, ly in part.labels:
                common.label(top, net, 1, x + lx, edge + self.facing * ly)

    def pins(self):
        return [(x + px, net) for part, x in zip(self.elements, self.x) for px, net in part.pins]

    def actives(self, kinds):
        for part, x in zip(self.elements, self.x):
            if part.kind in kinds:
                for x0, y0, x1, y1 in part.active:
                    ys = sorted((self.edge + self.facing * y0, self.edge + self.facing * y1))
                    yield (x + x0, ys[0], x + x1, ys[1])


def bounding(boxes, margin):
    boxes = list(boxes)
    return (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
            max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


# ----------------------------------------------------------------------------
# channels
# ----------------------------------------------------------------------------
class Channel:
    """Metal2 tracks between a row below (facing up) and a row above (facing down)."""

    def __init__(self, below, above, spare=()):
        self.below, self.above = below, above
        low = {net for _, net in below.pins()}
        high = {net for _, net in above.pins()} | set(spare)

        # Nets reached from one side only keep to that side. The shared ones
        # take the first order in which no stub from below meets one from above.
        for middle in itertools.permutations(sorted(low & high)):
            order = sorted(low - high) + list(middle) + sorted(high - low)
            self.tracks = {net: index for index, net in enumerate(order)}
            if not self.crossings():
                break
        else:
            raise SystemExit(f"no track order keeps the stubs apart: {self.crossings()}")
        self.extra = {net: [] for net in order}    # spines, ports, capacitor taps
        self.left = {}

    def height(self):
        return FIRST + (len(self.tracks) - 1) * PITCH + LAST

    def y(self, net):
        return self.below.edge + FIRST + self.tracks[net] * PITCH

    def crossings(self):
        """Pairs of stubs from below and above that would meet."""
        return [(net_low, net_high, round(x_low, 2))
                for x_low, net_low in self.below.pins() for x_high, net_high in self.above.pins()
                if abs(x_low - x_high) < STUB + 0.18 and net_low != net_high
                and self.tracks[net_high] < self.tracks[net_low]]

    def draw(self, top):
        for row, sign in ((self.below, 1), (self.above, -1)):
            for x, net in row.pins():
                y = self.y(net)
                rect(top, METAL1, x - STUB / 2, row.edge + sign * (PIN_Y - 0.1),
                     x + STUB / 2, y + sign * 0.15)
                via(top, VIA1, x, y)
        for net in self.tracks:
            xs = [x for x, name in self.below.pins() + self.above.pins() if name == net]
            xs += self.extra[net]
            y = self.y(net)
            right = max(max(xs) + 0.25, min(xs) + 1.0)
            rect(top, METAL2, min(xs) - 0.25, y - TRACK / 2, right, y + TRACK / 2)
            self.left[net] = min(xs)


def stack(cell, x, y, low, high, pad=common.VIA_PAD):
    """Vias from metal `low` up to metal `high` (5 at most) with square pads."""
    layers = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    for level in range(low, high):
        via(cell, cuts[level], x, y)
    for level in range(low, high + 1):
        rect(cell, layers[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------
def build():
    devices = common.devices()
    top = gdstk.Cell("bgr_startup")
    rows = {name: Row(names, devices, 1 if name in ("n_low", "p_high") else -1)
            for name, names in ROWS.items()}
    low = Channel(rows["n_low"], rows["p_low"])
    # a port that no device reaches still gets a track and its pad
    reached = {net for row in rows.values() for _, net in row.pins()}
    high = Channel(rows["p_high"], rows["n_high"], [net for net in PORTS if net not in reached])

    # ------------------------------------------------------------------ rows
    edge = RING + RING_SPACE + rows["n_low"].depth
    rows["n_low"].place(top, edge)
    edge += low.height()
    rows["p_low"].place(top, edge)
    edge += rows["p_low"].depth + BACK + rows["p_high"].depth
    rows["p_high"].place(top, edge)
    edge += high.height()
    rows["n_high"].place(top, edge)
    height = edge + rows["n_high"].depth + RING_SPACE + RING

    # ------------------------------------------------------------------ wells and oxide
    p_rows = (rows["p_low"], rows["p_high"])
    low_well = bounding(rows["p_low"].actives("vdd"), WELL)
    high_well = bounding(rows["p_high"].actives("vdd"), WELL)
    rect(top, NWELL, *low_well)
    rect(top, NWELL, high_well[0], low_well[3] - 0.1, high_well[2], high_well[3])
    rect(top, NWELL, *bounding(rows["p_high"].actives("hold"), WELL))
    rect(top, THICK_OX, *bounding(rows["n_low"].actives("vss"), OXIDE))
    rect(top, THICK_OX, *bounding(rows["n_high"].actives("vss"), OXIDE))
    rect(top, THICK_OX, *bounding([b for row in p_rows for b in row.actives(("vdd", "hold"))], OXIDE))

    # ------------------------------------------------------------------ capacitor
    cap_cell, top_net, bottom_net = CAP
    cap_x = max(rows["p_low"].right, rows["p_high"].right, rows["n_high"].right) + CAP_SPACE + 0.6
    cap_y = rows["p_low"].edge + 1.0
    top.add(gdstk.Reference(devices[cap_cell], (cap_x, cap_y)))
    plate_x, island_x = cap_x + 2.0, cap_x + 12.0
    y_bottom, y_top = low.y(bottom_net), low.y(top_net)
    rect(top, METAL5, plate_x - 0.5, y_bottom - 0.3, plate_x + 0.5, cap_y)
    stack(top, plate_x, y_bottom, 2, 5)
    rect(top, METAL5, island_x - 0.6, y_top - 0.6, island_x + 0.6, y_top + 0.6)
    via(top, TOP_VIA1, island_x, y_top, 0.42)
    rect(top, TOP_METAL1, island_x - 1.0, y_top - 0.85, island_x + 1.0, cap_y + 1.0)
    stack(top, island_x, y_top, 2, 5)
    low.extra[bottom_net].append(plate_x)
    low.extra[top_net].append(island_x)
    width = max(cap_x + 24.6, rows["n_low"].right) + RING_SPACE + RING
    height = max(height, cap_y + 24.6 + RING_SPACE + RING)

    # ------------------------------------------------------------------ spines and ports
    shared = [net for net in low.tracks if net in high.tracks]
    for index, net in enumerate(shared):
        x = SPINE_X + index * SPINE_STEP
        low.extra[net].append(x)
        high.extra[net].append(x)
        rect(top, METAL3, x - TRACK / 2, low.y(net) - 0.15, x + TRACK / 2, high.y(net) + 0.15)
        via(top, VIA2, x, low.y(net))
        via(top, VIA2, x, high.y(net))
    for net in PORTS:
        channel = low if net in low.tracks else high
        y = channel.y(net)
        channel.extra[net].append(PORT_X)
        via(top, VIA2, PORT_X, y)
        rect(top, METAL3, 0, y - 0.19, PORT_X + 0.25, y + 0.19)
        common.label(top, net, 3, 0.4, y)
    labelled = set(PORTS)
    for channel in (low, high):
        if "vss" in channel.tracks:
            channel.extra["vss"].append(RING / 2)
            via(top, VIA1, RING / 2, channel.y("vss"))
        channel.draw(top)
        for net in sorted(set(channel.tracks) - labelled):
            common.label(top, net, 2, channel.left[net], channel.y(net))
            labelled.add(net)

    # ------------------------------------------------------------------ substrate ring
    common.substrate_ring(top, devices["ptap"], width, height, RING, 2.0)
    return top


def main():
    common.write_top(build(), OUTPUT)


if __name__ == "__main__":
    main()
