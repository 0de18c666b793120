import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcell  # noqa: E402

# reference resistor xr, a straight rppd anchored at its nr end; the wire from its vss end
# follows R_LENGTH, so a change of length moves nothing else
R_LENGTH = 34.0
R_WIDTH = 1.0
R_ANCHOR = 40.0
R_X = 70.5
R_PITCH = 2.0

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
ACTIV, POLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)

GRID = 0.005
VIA_SIZE = 0.19
RISER = 0.26
TRACK = 0.4

WIDTH = 90.0
HEIGHT = 71.3
RAIL = 2.5
VDD_RAIL = (68.8, HEIGHT)
TOP_PORTS = {"kick_rep": 41.5, "vgb": 45.5, "rep": 49.5}

# mirror array, left to right, with a dummy unit at each end
UNIT_W = 5.0
UNIT_L = 0.5
ARRAY_X = 20.0
ARRAY_Y = 60.0
ORDER = [("dummy_vdd", 1), ("xmd", 2), ("xmo", 2), ("xmk1", 20), ("xmp3", 2), ("xmp1", 2),
         ("xmo", 1), ("xmpu", 1), ("xmp2", 2), ("xmp3", 2), ("xmk1", 20), ("xmo", 5),
         ("dummy_vgb", 1)]
UNITS = {  # drain, gate
    "dummy_vdd": ("vdd", "vdd"), "dummy_vgb": ("vgb", "vgb"),
    "xmd": ("pull", "pull"), "xmo": ("vgb", "pull"), "xmk1": ("kick_rep", "pkick"),
    "xmp1": ("pb", "pb"), "xmp2": ("nb", "pb"), "xmp3": ("rep", "pb"), "xmpu": ("vgb", "pb"),
}

# metal3 tracks above the array, lower edges
DRAIN_TRACKS = {"kick_rep": 65.6, "vgb": 66.6, "rep": 67.6}
DRAIN_TRACK = 0.5

# metal2 tracks between the array and the nmos row, lower edges
TRACKS = {"pb": 58.3, "pkick": 57.6, "pull": 56.9, "rep": 56.2, "nb": 55.5, "kick": 54.8,
          "kickb": 54.1, "down": 53.4, "nr": 52.7, "kick_rep": 52.0}

NMOS_Y = 44.0
PTAP_Y = 42.2
PTAP_SPLIT = (69.6, 70.75)
NTAP_Y = 69.0
MIM_Y = 4.0
FOLLOWER_X = 81.0
BOOST = (78.5, 17.0)
ZERO = (75.5, 22.0)
ZERO_L = 7.5


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, cell):
        self.cell = cell
        self.pins = defaultdict(list)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        size = 0.42 if level == 5 else VIA_SIZE
        self.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, level, x0, y0, x1, y1):
        size, space, inset = (0.42, 0.42, 0.42) if level == 5 else (VIA_SIZE, 0.29, 0.06)
        columns = int((x1 - x0 - 2 * inset + space + 1e-6) // (size + space))
        rows = int((y1 - y0 - 2 * inset + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for via{level} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def pad(self, level, x, y):
        # metal over a via, long enough in y for the minimum metal area
        self.box(METAL[level], x - RISER / 2, y - 0.29, x + RISER / 2, y + 0.29)

    def up_to(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)
            self.pad(level + 1, x, y)

    def vertical(self, x, y0, y1):
        self.box(METAL[3], x - RISER / 2, min(y0, y1) - 0.15, x + RISER / 2, max(y0, y1) + 0.15)

    def landing(self, net, x, level=2):
        """A via onto the net's metal2 track, from metal3 or from metal1; the track covers it."""
        y = TRACKS[net] + TRACK / 2
        self.via(level, x, y)
        self.pins[net].append(x)
        return y

    def riser(self, x, y, net):
        """From a metal1 pin up to metal3 and along it to the net's track."""
        self.up_to(1, 3, x, y)
        self.vertical(x, y, self.landing(net, x))

    def tracks(self):
        for net, xs in self.pins.items():
            self.box(METAL[2], min(xs) - 0.25, TRACKS[net], max(xs) + 0.25, TRACKS[net] + TRACK)

    def label(self, text, level, x, y):
        layer, texttype = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


class Kit(pcell.Cache):
    def __init__(self, out_dir, library):
        super().__init__(out_dir, library, "pa_bias")

    def tap(self, kind, width, length):
        return self.get(f"{kind}_{width:g}x{length:g}", kind, w=f"{width:g}e-6", l=f"{length:g}e-6")

    def rppd(self, length):
        return self.get(f"rppd_{length:g}", "rppd", w=f"{R_WIDTH:g}e-6", l=f"{length:g}e-6", b="0")


def boxes(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted((p.bounding_box() for p in gdstk.boolean(shapes, [], "or")), key=lambda b: b[0][0])


class Mos:
    """A placed MOS PCell with its strips widened for via1."""

    def __init__(self, block, cell, x, y):
        block.cell.add(gdstk.Reference(cell, (x, y)))
        activ = max(boxes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.block = block
        self.x0, self.y0 = x + activ[0][0], y + activ[0][1]
        self.x1, self.y1 = x + activ[1][0], y + activ[1][1]
        # the pmos pcell draws some strips twice, so they are merged before counting
        self.strips = [x + (b[0][0] + b[1][0]) / 2 for b in boxes(cell, METAL[1])]
        self.fingers = [(x + b[0][0], x + b[1][0]) for b in boxes(cell, POLY)]
        for centre in self.strips:
            block.box(METAL[1], centre - 0.105, self.y0, centre + 0.105, self.y1)

    def gate(self, side, tab=False):
        self.side = side
        """Poly bar with a contact on each finger. Returns the via point, on a tab to the left."""
        if side == "top":
            bar = (self.y1 + 0.14, self.y1 + 0.54)
            metal = (self.y1 + 0.21, self.y1 + 0.47)
        else:
            bar = (self.y0 - 0.54, self.y0 - 0.14)
            metal = (self.y0 - 0.47, self.y0 - 0.21)

        # the bar runs past the outer fingers, so that a contact wider than a finger is enclosed
        left, right = self.fingers[0][0] - 0.15, self.fingers[-1][1] + 0.15
        if tab:
            left -= 0.85
        self.block.box(POLY, left, bar[0], right, bar[1])
        self.block.box(METAL[1], left, metal[0], right, metal[1])
        middle = (bar[0] + bar[1]) / 2
        for x0, x1 in self.fingers:
            centre = (x0 + x1) / 2
            self.block.box(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        return (left + 0.2 if tab else (left + right) / 2), middle

    def down(self, strips, y):
        for centre in strips:
            self.block.box(METAL[1], centre - 0.105, y, centre + 0.105, self.y0)

    def up(self, strips, y):
        for centre in strips:
            self.block.box(METAL[1], centre - 0.105, self.y1, centre + 0.105, y)

    def pin(self):
        """Height of a strip via, just inside the diffusion on the gate side."""
        return self.y1 - 0.3 if self.side == "top" else self.y0 + 0.3


def unit_nets():
    """Each finger's unit, each finger's gate net and each strip's net in the mirror array."""
    fingers = [name for name, count in ORDER for _ in range(count)]
    gates = [UNITS[name][1] for name in fingers]
    strips = ["vdd"]
    for index in range(1, len(fingers)):
        if index % 2:
            strips.append("vdd")
            continue
        left, right = UNITS[fingers[index - 1]][0], UNITS[fingers[index]][0]
        if left != right:
            raise SystemExit(f"strip {index} joins {left} and {right}")
        strips.append(left)
    strips.append(UNITS[fingers[-1]][0])
    return fingers, gates, strips


def runs(gates):
    """Consecutive fingers on one gate net, as (net, first, last)."""
    spans = []
    for index, net in enumerate(gates):
        if spans and spans[-1][0] == net:
            spans[-1][2] = index
        else:
            spans.append([net, index, index])
    return spans


def mirror_array(block, kit):
    fingers, gates, nets = unit_nets()
    array = Mos(block, kit.mos("pmos", UNIT_W, len(fingers), UNIT_L), ARRAY_X, ARRAY_Y)
    if len(array.strips) != len(nets):
        raise SystemExit(f"the array has {len(array.strips)} strips, the order needs {len(nets)}")
    y0, y1 = array.y0, array.y1

    # gate bars and metal1 buses, one for each run of fingers on a gate net
    bus = (y0 - 0.85, y0 - 0.25)
    for net, first, last in runs(gates):
        x0, x1 = array.fingers[first][0], array.fingers[last][1]
        block.box(POLY, x0, y0 - 0.58, x1, y0 - 0.12)
        block.box(METAL[1], x0, bus[0], x1, bus[1])
        for left, right in array.fingers[first:last + 1]:
            centre = (left + right) / 2
            block.box(CONT, centre - 0.08, y0 - 0.46, centre + 0.08, y0 - 0.30)
        if net not in TRACKS:
            continue
        count = 3 if last - first > 10 else 1
        for part in range(count):
            finger = first + (last - first) * (2 * part + 1) // (2 * count)
            centre = sum(array.fingers[finger]) / 2
            y = block.landing(net, centre, level=1)
            block.box(METAL[1], centre - 0.15, y - 0.15, centre + 0.15, bus[0])

    # end dummies, gate to the outer strip. The odd vgb finger ends the row on a vgb strip,
    # so the right-hand dummy sits on vgb and stays shorted
    for strip, finger in ((0, 0), (len(nets) - 1, len(fingers) - 1)):
        x = array.strips[strip]
        left, right = array.fingers[finger]
        block.box(METAL[1], x - 0.105, bus[0], x + 0.105, y0)
        block.box(METAL[1], min(x - 0.105, left), bus[0], max(x + 0.105, right), bus[1])

    # sources up to the well tie, diodes to their own bus, drains up on metal2
    for x, net in zip(array.strips, nets):
        if net == "vdd":
            block.box(METAL[1], x - 0.105, y1, x + 0.105, NTAP_Y + 0.5)
            continue
        if net in ("pull", "pb"):
            block.box(METAL[1], x - 0.105, bus[1] - 0.05, x + 0.105, y0)
            continue
        for row in range(int((y1 - y0 - 0.6 - VIA_SIZE) / 0.41) + 1):
            block.via(1, x, y0 + 0.3 + VIA_SIZE / 2 + 0.41 * row)
        top = y1 - 0.25
        if net in DRAIN_TRACKS:
            top = DRAIN_TRACKS[net] + DRAIN_TRACK / 2 + 0.15
            block.via(2, x, DRAIN_TRACKS[net] + DRAIN_TRACK / 2)
        block.box(METAL[2], x - 0.14, y0 + 0.25, x + 0.14, top)

    strips = defaultdict(list)
    for x, net in zip(array.strips, nets):
        strips[net].append(x)
    for net, y in DRAIN_TRACKS.items():
        block.box(METAL[3], min(strips[net]) - 0.2, y, max(strips[net]) + 0.2, y + DRAIN_TRACK)

    # nb and rep also leave downward on metal3
    for net, x in (("nb", strips["nb"][0]), ("rep", strips["rep"][-1])):
        block.via(2, x, y0 + 0.45)
        block.vertical(x, y0 + 0.45, block.landing(net, x))

    # kick_rep comes down over the array on metal4 to the switch
    x = 30.5
    y = block.landing("kick_rep", x)
    block.box(METAL[4], x - 0.2, y - 0.2, x + 0.2, DRAIN_TRACKS["kick_rep"] + 0.4)
    block.via(3, x, DRAIN_TRACKS["kick_rep"] + DRAIN_TRACK / 2)
    block.via(3, x, y)
    block.pad(3, x, y)
    return array


def kick_pmos(block, kit):
    pull_up = Mos(block, kit.mos("pmos", 0.5, 1, 8.0), 1.5, ARRAY_Y)
    off = Mos(block, kit.mos("pmos", 5.0, 4, 0.13), 11.2, ARRAY_Y)
    inverter = Mos(block, kit.mos("pmos", 2.0, 1, 0.13), 14.6, ARRAY_Y)
    transfer = Mos(block, kit.mos("pmos", 4.0, 1, 0.13), 16.6, ARRAY_Y)
    for device in (pull_up, off, inverter):
        device.up(device.strips[0::2], NTAP_Y + 0.5)

    # xmpw gate down to the substrate tie
    x, y = pull_up.gate("bottom")
    block.up_to(1, 3, x, y)
    block.vertical(x, PTAP_Y + 0.5, y)
    block.up_to(1, 2, x, PTAP_Y + 0.5)
    block.via(2, x, PTAP_Y + 0.5)
    block.riser(pull_up.strips[1], ARRAY_Y + 0.25, "down")

    block.riser(*off.gate("bottom", tab=True), "kick")
    for x in off.strips[1::2]:
        block.riser(x, off.pin(), "pkick")
    block.riser(*inverter.gate("bottom", tab=True), "kick")
    block.riser(inverter.strips[1], inverter.pin(), "kickb")
    block.riser(*transfer.gate("bottom", tab=True), "kickb")
    block.riser(transfer.strips[0], transfer.pin(), "pb")
    block.riser(transfer.strips[1], transfer.pin(), "pkick")


def vgb_follower(block, kit):
    device = Mos(block, kit.mos("pmos", 4.0, 1, 0.5), FOLLOWER_X, ARRAY_Y)
    block.riser(*device.gate("bottom", tab=True), "rep")
    source, drain = device.strips
    top = DRAIN_TRACKS["vgb"] + DRAIN_TRACK / 2

    # source and well tie up to the vgb track
    tie_x = FOLLOWER_X + 3.0
    block.cell.add(gdstk.Reference(kit.tap("ntap1", 1.0, 4.0), (tie_x, ARRAY_Y)))
    for x in (source, tie_x + 0.5):
        block.box(METAL[2], x - 0.14, ARRAY_Y + 0.1, x + 0.14, top + 0.2)
        block.via(2, x, top)
    for row in range(8):
        block.via(1, source, ARRAY_Y + 0.4 + 0.45 * row)
    block.vias(1, tie_x + 0.3, ARRAY_Y + 0.1, tie_x + 0.7, ARRAY_Y + 3.9)
    block.box(NWELL, FOLLOWER_X - 1.3, ARRAY_Y - 1.3, tie_x + 2.3, ARRAY_Y + 5.3)

    # drain down to the substrate tie
    block.up_to(1, 3, drain, device.pin())
    block.vertical(drain, PTAP_Y + 0.5, device.pin())
    block.up_to(1, 2, drain, PTAP_Y + 0.5)
    block.via(2, drain, PTAP_Y + 0.5)


def nmos_row(block, kit):
    """The nmos devices, gates on top; returns xmn2."""
    inverter = Mos(block, kit.mos("nmos", 1.0, 1, 0.13), 20.0, NMOS_Y)
    transfer = Mos(block, kit.mos("nmos", 4.0, 1, 0.13), 22.5, NMOS_Y)
    switch = Mos(block, kit.mos("nmos", 5.0, 4, 0.13), 26.0, NMOS_Y)
    clear = Mos(block, kit.mos("nmos", 1.0, 1, 0.13), 32.0, NMOS_Y)
    sense = Mos(block, kit.mos("nmos", 1.0, 1, 0.5), 34.5, NMOS_Y)
    reference = Mos(block, kit.mos("nmos", 5.0, 2, 1.0), 56.0, NMOS_Y)
    source_follower = Mos(block, kit.mos("nmos", 2.0, 4, 2.0), 60.5, NMOS_Y)

    block.riser(*inverter.gate("top", tab=True), "kick")
    block.riser(inverter.strips[1], inverter.pin(), "kickb")

    block.riser(*transfer.gate("top", tab=True), "kick")
    block.riser(transfer.strips[0], transfer.pin(), "pb")
    block.riser(transfer.strips[1], transfer.pin(), "pkick")

    block.riser(*switch.gate("top", tab=True), "kick")
    for x in switch.strips[0::2]:
        block.riser(x, switch.pin(), "kick_rep")
    for x in switch.strips[1::2]:
        block.riser(x, switch.pin(), "rep")

    block.riser(*clear.gate("top", tab=True), "down")
    block.riser(clear.strips[1], clear.pin(), "rep")

    block.riser(*sense.gate("top", tab=True), "nb")
    block.riser(sense.strips[1], sense.pin(), "down")

    # xmn1 and xmn2 side by side, xmn2's sources joined below it
    block.riser(*reference.gate("top", tab=True), "nr")
    block.riser(reference.strips[1], reference.pin(), "nb")
    block.riser(*source_follower.gate("top", tab=True), "nb")
    for x in source_follower.strips[1::2]:
        block.riser(x, source_follower.pin(), "pb")
    block.riser(source_follower.strips[0], source_follower.pin(), "nr")
    source_follower.down(source_follower.strips[0::2], NMOS_Y - 0.6)
    block.box(METAL[1], source_follower.strips[0] - 0.105, NMOS_Y - 0.6,
              source_follower.strips[-1] + 0.105, NMOS_Y - 0.3)

    for device in (inverter, clear, sense):
        device.down(device.strips[:1], PTAP_Y + 0.5)
    reference.down(reference.strips[0::2], PTAP_Y + 0.5)
    return source_follower


def reference_resistor(block, kit, source_follower):
    resistor = kit.rppd(R_LENGTH)
    bottom = R_ANCHOR - R_LENGTH
    for x in (R_X - R_PITCH, R_X, R_X + R_PITCH):
        block.cell.add(gdstk.Reference(resistor, (x, bottom)))
    head = (R_ANCHOR + 0.13, R_ANCHOR + 0.43)
    foot = (bottom - 0.43, bottom - 0.13)

    # all three feet to the vss tie under the rail, the dummies' heads to the tie above
    block.box(METAL[1], R_X - R_PITCH + 0.02, foot[0], R_X + R_PITCH + 0.98, foot[1])
    block.box(METAL[1], R_X + 0.02, 1.5, R_X + 0.98, foot[1])
    for x in (R_X - R_PITCH, R_X + R_PITCH):
        block.box(METAL[1], x + 0.02, head[0], x + 0.98, PTAP_Y + 0.5)

    # nr head to xmn2's last source strip, through the split in the tie
    x = source_follower.strips[-1]
    block.box(METAL[1], x - 0.105, head[0], R_X + 0.98, head[1])
    block.box(METAL[1], x - 0.105, head[0], x + 0.105, NMOS_Y)


def boost_and_zero(block, kit):
    boost = Mos(block, kit.mos("nmosHV", 20.0, 2, 0.6), *BOOST)
    block.riser(*boost.gate("top", tab=True), "rep")
    block.box(TGO, boost.x0 - 1.27, boost.y0 - 0.52, boost.x1 + 0.27, boost.y1 + 0.9)
    block.riser(boost.strips[1], boost.pin(), "pull")
    boost.down(boost.strips[0::2], 1.5)

    # a tie along xmg, whose middle is otherwise 20 um from both substrate ties
    x, y = boost.x1 + 1.24, boost.y0
    block.cell.add(gdstk.Reference(kit.tap("ptap1", 1.0, 20.0), (x, y)))
    block.box(METAL[1], boost.strips[-1] - 0.105, y - 1.1, x + 0.92, y - 0.7)
    block.box(METAL[1], x + 0.08, y - 1.1, x + 0.92, y + 0.2)

    # xrz: rep at its head, comp at its foot up to the topmetal1 strap from cc
    x, y = ZERO
    block.cell.add(gdstk.Reference(kit.rppd(ZERO_L), (x, y)))
    block.riser(x + 0.5, y + ZERO_L + 0.28, "rep")
    block.up_to(1, 5, x + 0.5, y - 0.28)
    block.via(5, x + 0.5, y - 0.28)
    block.box(METAL[5], x + 0.19, y - 0.59, x + 0.81, y + 0.03)


def capacitors(block, kit):
    block.cell.add(gdstk.Reference(kit.mim(36.5), (1.6, MIM_Y + 0.6)))
    block.cell.add(gdstk.Reference(kit.mim(25.8), (40.6, MIM_Y + 0.6)))

    # bottom plates to the vss rail
    for x in (15.0, 50.0):
        block.box(METAL[5], x, 0.3, x + 5.0, MIM_Y + 0.2)
        block.stack(2, 5, x, 0.3, x + 5.0, RAIL - 0.2)

    # cf's top plate up to the vgb track, cc's across to xrz
    x, y = 24.5, 62.5
    block.box(METAL[6], x - 1.0, 38.0, x + 1.0, y + 0.9)
    block.via(5, x, y)
    block.box(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    block.via(4, x, y)
    block.box(METAL[4], x - 0.2, y - 0.2, x + 0.2, DRAIN_TRACKS["vgb"] + 0.45)
    block.via(3, x, DRAIN_TRACKS["vgb"] + DRAIN_TRACK / 2)
    block.box(METAL[6], 60.0, ZERO[1] - 1.1, ZERO[0] + 1.5, ZERO[1] + 0.6)


def ties_and_rails(block, kit, array):
    cell = block.cell

    # n-well of the array and the kick pmos, its tie under the vdd rail
    block.box(NWELL, 0.2, ARRAY_Y - 1.0, array.x1 + 0.6, HEIGHT)
    cell.add(gdstk.Reference(kit.tap("ntap1", array.x1 - 2.2, 1.0), (1.5, NTAP_Y)))
    block.box(METAL[2], 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    block.vias(1, 1.7, NTAP_Y + 0.03, array.x1 - 1.0, NTAP_Y + 0.97)

    # substrate tie under the nmos row, split where nr comes up from xr, and one under the vss rail
    cell.add(gdstk.Reference(kit.tap("ptap1", PTAP_SPLIT[0] - 0.5, 1.0), (0.5, PTAP_Y)))
    cell.add(gdstk.Reference(kit.tap("ptap1", 88.5 - PTAP_SPLIT[1], 1.0), (PTAP_SPLIT[1], PTAP_Y)))
    cell.add(gdstk.Reference(kit.tap("ptap1", WIDTH - 2.0, 1.0), (1.0, 0.75)))
    for x in (0.5, 87.3):
        block.box(METAL[2], x, 0, x + 1.0, PTAP_Y + 1.0)
        block.vias(1, x, PTAP_Y + 0.03, x + 1.0, PTAP_Y + 0.97)
    block.box(METAL[2], 0, 0, WIDTH, RAIL)
    block.vias(1, 1.2, 0.78, WIDTH - 1.2, 1.72)


def ports(block, array):
    # top: rep straight up from its track, kick_rep and vgb hop the tracks above theirs on metal4
    stub = VDD_RAIL[0] - 0.2
    x = TOP_PORTS["rep"]
    block.box(METAL[3], x - 0.5, DRAIN_TRACKS["rep"], x + 0.5, HEIGHT)
    for net in ("kick_rep", "vgb"):
        x, y = TOP_PORTS[net], DRAIN_TRACKS[net] + DRAIN_TRACK / 2
        block.box(METAL[4], x - 0.5, y - 0.15, x + 0.5, stub + 0.8)
        block.box(METAL[4], x - 0.95, y - 0.15, x + 0.95, y + 0.15)
        for offset in (-0.72, -0.24, 0.24, 0.72):
            block.via(3, x + offset, y)
        block.box(METAL[3], x - 0.5, stub, x + 0.5, HEIGHT)
        block.vias(3, x - 0.5, stub, x + 0.5, stub + 0.8)

    # right-hand edge: vgb from its track, pb and nb from theirs; kick at the left-hand edge
    vgb = DRAIN_TRACKS["vgb"] + DRAIN_TRACK / 2
    block.box(METAL[3], array.x1 - 0.2, vgb - DRAIN_TRACK / 2, WIDTH, vgb + DRAIN_TRACK / 2)
    block.box(METAL[3], WIDTH - 4.0, vgb - 0.5, WIDTH, vgb + 0.5)
    for net in ("pb", "nb"):
        y = block.landing(net, WIDTH - 2.8)
        block.box(METAL[3], WIDTH - 3.2, y - 0.5, WIDTH, y + 0.5)
        block.label(net, 3, WIDTH - 0.5, y)
    y = block.landing("kick", 0.8)
    block.box(METAL[3], 0, y - 0.5, 3.0, y + 0.5)
    block.label("kick", 3, 0.5, y)
    block.label("vgb", 3, WIDTH - 0.5, vgb)

    for net, x in TOP_PORTS.items():
        block.label(net, 3, x, HEIGHT - 0.5)
    block.label("vdd", 2, WIDTH / 2, sum(VDD_RAIL) / 2)
    block.label("vss", 2, WIDTH / 2, RAIL / 2)


def build(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    block = Block(library.new_cell("pa_bias"))
    kit = Kit(out.parent / "cells_pa_bias", library)

    array = mirror_array(block, kit)
    kick_pmos(block, kit)
    vgb_follower(block, kit)
    reference_resistor(block, kit, nmos_row(block, kit))
    boost_and_zero(block, kit)
    capacitors(block, kit)
    ties_and_rails(block, kit, array)
    ports(block, array)
    block.tracks()

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
