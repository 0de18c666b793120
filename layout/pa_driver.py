import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcell  # noqa: E402

# device sizes: finger width in um and finger count
ENABLE_N = (4.0, 1)
ENABLE_P = (4.0, 2)
STAGE1_N = (4.5, 2)
STAGE1_P = (4.5, 4)
STAGE2_N = (5.6, 4)
STAGE2_P = (5.44, 9)
STAGE3_N = (5.0, 14)
STAGE3_P = (5.1, 29)
HEADER_DRV = (5.0, 240)
HEADER_FRONT = (5.0, 72)
GATE_L = 0.13
HEADER_L = 0.2
RF_W = 0.5
RF_L = 37.0
C12_SIDE = 26.0
DECAP_SIDE = 50.0
DECAP_DRV = (4, 2)
DECAP_FRONT = (2, 1)
CC_SIDE = 40.0
CC_COUNT = 3

# slice enables and gate bias switches, in the order drawn
CONTROL = (
    ("msc", "slice_on2", "off_c", (1.0, 1), (2.0, 1)),
    ("mbc", "off_c", "vgb_c", (1.0, 1), (2.0, 1)),
    ("msb", "slice_on1", "off_b", (1.0, 1), (2.0, 1)),
    ("mbb", "off_b", "vgb_b", (1.0, 1), (2.0, 1)),
    ("msa", "slice_on0", "off_a", (1.0, 1), (2.0, 1)),
    ("mba", "off_a", "vgb_a", (1.0, 1), (2.0, 1)),
    ("msm", "slice_on3", "main_off", (4.0, 1), (4.0, 2)),
    ("mbm", "main_off", "vgb_m", (1.0, 1), (5.0, 2)),
)
BIAS_CAP = {"vgb_c": 18.0, "vgb_b": 18.0, "vgb_a": 18.0, "vgb_m": 26.0}

# auxiliary segments: pre-inverter, last inverter, clamp and header as (finger w, count),
# then the decoupling MIMs and the coupling MIM's side
SEGMENTS = (
    ("a", ((5.0, 1), (5.1, 2)), ((5.0, 2), (5.1, 5)), (5.0, 2), (5.0, 8), 1, 26.5),
    ("b", ((5.0, 1), (5.1, 2)), ((5.0, 2), (5.1, 5)), (5.0, 2), (5.0, 8), 1, 26.5),
    ("c", ((5.0, 2), (5.1, 4)), ((5.0, 4), (5.1, 10)), (5.0, 4), (5.0, 15), 2, 37.5),
)
SEGMENT_DECAP = 40.0

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)

# rows, bottom up
Y_PTAP = 0.0
Y_NMOS = 2.0
Y_PMOS = 10.0
Y_NTAP_LOW = 16.5
Y_HEADER_A = 18.5
Y_HEADER_B = 25.5
Y_NTAP_HIGH = 31.5
Y_BUS = (34.0, 37.6)
Y_MIM = 38.6
Y_ROUTE = (8.0, 9.6)
Y_FRONT_RES = -39.5
X_DRV_RIGHT = 313.9

# slice control row over the front decoupling, with its bias MIMs below it
Y_CONTROL = 124.0
Y_BIAS_CAP = 92.0
X_CONTROL = 5.0
CONTROL_RIGHT = 41.5
CONTROL_GAP = (2.5, 3.7)
VGB_BAR = (15.4, 16.2)
SLICE_INPUTS = {"slice_on2": 121.9, "slice_on1": 121.1, "slice_on0": 120.3, "slice_on3": 119.5}

# segment band above the vdrv decoupling, heights from its base. Bias lanes are metal3 and
# the others metal4. out_a and out_b run above the MIMs, where no bottom plate lies under them
Y_BAND = 143.0
X_BAND = 1.0
X2_LANE = (12.6, 13.6)
VDD_LANE = (15.4, 17.9)
VAUX_BUS = (18.8, 22.4)
LANES = {
    "vgb": (23.0, 23.8), "vgb_m": (24.4, 25.2), "vgb_a": (25.8, 26.6), "vgb_b": (27.2, 28.0),
    "vgb_c": (28.6, 29.4), "main_off": (32.4, 33.4), "off_a": (34.0, 34.8), "off_b": (35.4, 36.2),
    "off_c": (36.8, 37.6), "out_c": (34.2, 37.2), "out_a": (42.0, 43.4), "out_b": (45.0, 46.4),
}
BIAS_NETS = ("vgb", "vgb_m", "vgb_a", "vgb_b", "vgb_c")

# x2 up to the band, vdd up from the upper tie strip, main_off down to the vdrv header
X2_RISER = (120.0, 120.8)
VDD_RISER = (226.0, 234.0)
MAIN_OFF_DROP = (315.4, 316.2)

# gap between mim plates
MIM_GAP = 1.0

# space between a finger's end and the plate of the other net, and between the vias of
# one column
COMB_GAP = 0.3
VIA_COLUMN_SPACE = 0.22

# widened n-well tie metal1 where the ties carry vdd to the headers, clear of the
# pmos strips below and the header drains above
TIE_LOW_TOP = 18.2
TIE_STRAP_TOP = 23.0
TIE_HIGH = (30.8, 37.3)
TIE_OVERLAP = 16.0

# the middle stage's vss zone reaches over the core's rail, which starts right of rf2
STAGE2_ZONE_RIGHT = 53.5

# x3 leaves the last stage to cc on a stack 7 um high, clear of the pmos fingers
X3_STACK = (4.9, 11.9)
X3_GAP = 0.16

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def vias(self, level, x0, y0, x1, y1, side_inset=None, space=None):
        size, array_space, inset = (0.42, 0.42, 0.42) if level == 5 else (0.19, 0.29, 0.05)
        space = space or array_space
        side = inset if side_inset is None else side_inset
        width, height = x1 - x0 - 2 * side, y1 - y0 - 2 * inset
        columns = int((width + space + 1e-6) // (size + space))
        rows = int((height + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for via{level} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def label(self, text, level, x, y):
        layer, texttype = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


class Kit(pcell.Cache):
    def __init__(self, out_dir, library):
        super().__init__(out_dir, library, "pa_driver")

    def tap(self, kind, length):
        return self.get(f"{kind}_{length:g}", kind, w=f"{length}e-6", l="1e-6")

    def rppd(self):
        return self.get("rppd", "rppd", w=f"{RF_W}e-6", l=f"{RF_L}e-6", b="0")


def activ_box(cell):
    return max((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV),
               key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


def merged_boxes(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    boxes = [p.bounding_box() for p in gdstk.boolean(shapes, [], "or")]
    return sorted(boxes, key=lambda b: b[0][0])


class Mos:
    # a placed mos pcell, its activ lower left at (x, y), with its gate bar
    def __init__(self, block, cell, x, y, gate_side):
        block.cell.add(gdstk.Reference(cell, (x, y)))
        activ = activ_box(cell)
        self.block = block
        self.x0, self.y0 = x + activ[0][0], y + activ[0][1]
        self.x1, self.y1 = x + activ[1][0], y + activ[1][1]
        self.strips = [x + (b[0][0] + b[1][0]) / 2 for b in merged_boxes(cell, METAL[1])]
        fingers = [(x + b[0][0], x + b[1][0]) for b in merged_boxes(cell, POLY)]

        # poly bar and one contact per finger
        if gate_side == "top":
            bar = (self.y1 + 0.14, self.y1 + 0.54)
            self.gate_edge = self.y1 + 0.21
        else:
            bar = (self.y0 - 0.54, self.y0 - 0.14)
            self.gate_edge = self.y0 - 0.21
        block.box(POLY, fingers[0][0] - 0.1, bar[0], fingers[-1][1] + 0.1, bar[1])
        middle = (bar[0] + bar[1]) / 2
        for left, right in fingers:
            centre = (left + right) / 2
            block.box(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)

        # strips widened to take via1
        for centre in self.strips:
            block.box(METAL[1], centre - 0.105, self.y0, centre + 0.105, self.y1)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def strip_vias(self, strips, y0, y1):
        for centre in strips:
            self.block.vias(1, centre - 0.105, y0, centre + 0.105, y1, side_inset=0.01)

    def tie(self, strips, y):
        for centre in strips:
            if y < self.y0:
                self.block.box(METAL[1], centre - 0.105, y, centre + 0.105, self.y0)
            else:
                self.block.box(METAL[1], centre - 0.105, self.y1, centre + 0.105, y)

    def fingers(self, strips, y0, y1, levels):
        # metal fingers over the strips, stitched along the whole strip at the single-column
        # via space, so that no metal1 cross-section carries more than the current between
        # two vias
        for centre in strips:
            for level in levels:
                self.block.box(METAL[level], centre - 0.105, y0, centre + 0.105, y1)
            for level in [1] + list(levels[:-1]):
                self.block.vias(level, centre - 0.105, self.y0, centre + 0.105, self.y1, side_inset=0.01,
                                space=VIA_COLUMN_SPACE)


def inverter(block, kit, x, nmos_size, pmos_size, supply_vias=True):
    # nmos below, pmos above, gates joined on metal1 between them, drains on metal2
    nmos = Mos(block, kit.mos("nmos", *nmos_size, GATE_L), x, Y_NMOS, "top")
    pmos = Mos(block, kit.mos("pmos", *pmos_size, GATE_L), x, Y_PMOS, "bottom")
    nmos.tie(nmos.sources, Y_PTAP + 0.97)
    nmos.strip_vias(nmos.drains, nmos.y1 - 2.0, nmos.y1 - 0.1)
    pmos.strip_vias(pmos.drains, pmos.y0 + 0.1, pmos.y0 + 1.8)
    if supply_vias:
        pmos.strip_vias(pmos.sources, pmos.y0 + 2.8, pmos.y1 - 0.1)
    left, right = min(nmos.x0, pmos.x0) - 0.1, max(nmos.x1, pmos.x1) + 0.1
    drain = (left, nmos.y1 - 2.1, right, pmos.y0 + 1.9)
    block.box(METAL[2], *drain)
    channel = (nmos.gate_edge, pmos.gate_edge)
    block.box(METAL[1], left, channel[0], right, channel[1])
    return nmos, pmos, drain, channel


def stage(block, kit, x, nmos_size, pmos_size, supply_y, zone_right=None, base=0.0):
    # nmos below, pmos above, gates joined on metal1 between them. Every strip takes its
    # current up through a via column along its whole length: the drains into a plate
    # between the two rows, the nmos sources into a vss zone over the substrate tie and
    # the pmos sources into the supply plate that starts at supply_y
    nmos = Mos(block, kit.mos("nmos", *nmos_size, GATE_L), x, base + Y_NMOS, "top")
    pmos = Mos(block, kit.mos("pmos", *pmos_size, GATE_L), x, base + Y_PMOS, "bottom")
    left, right = min(nmos.x0, pmos.x0) - 0.1, max(nmos.x1, pmos.x1) + 0.1

    # drain plate on metal2 and metal3
    drain = (left, nmos.y1 + COMB_GAP, right, pmos.y0 - COMB_GAP)
    block.box(METAL[2], *drain)
    block.box(METAL[3], *drain)
    block.vias(2, *drain)

    # nmos on metal2 and metal3 fingers, sources down to the zone
    zone = (nmos.x0 - 0.1, base + Y_PTAP + 0.03, zone_right or nmos.x1 + 0.1, nmos.y0 - COMB_GAP)
    for level in (2, 3):
        block.box(METAL[level], *zone)
    block.vias(1, zone[0], zone[1], zone[2], base + Y_PTAP + 0.97)
    block.vias(2, *zone)
    nmos.fingers(nmos.sources, zone[3], nmos.y1, (2, 3))
    nmos.fingers(nmos.drains, nmos.y0, drain[1], (2, 3))

    # pmos on metal2 fingers, sources up to the supply plate
    pmos.fingers(pmos.drains, drain[3], pmos.y1, (2,))
    pmos.fingers(pmos.sources, pmos.y0, supply_y, (2,))

    channel = (nmos.gate_edge, pmos.gate_edge)
    block.box(METAL[1], left, channel[0], right, channel[1])
    return nmos, pmos, drain, channel, zone


def gate_input(block, channel, x0, x1, right, base=0.0):
    # gate channel carried left to a via1 landing from metal2
    block.box(METAL[1], x0, channel[0], right, channel[1])
    block.box(METAL[2], x0, base + Y_ROUTE[0], x1, base + Y_ROUTE[1])
    block.vias(1, x0, base + Y_ROUTE[0], x1, base + Y_ROUTE[1])


def header(block, kit, x, size):
    # two rows mirrored about one drv_off channel, sources tied to the ntap beside each row
    finger_w, fingers = size
    rows = []
    for count, y, side, tie_y in ((math.ceil(fingers / 2), Y_HEADER_A, "top", Y_NTAP_LOW + 0.97),
                                  (fingers // 2, Y_HEADER_B, "bottom", Y_NTAP_HIGH + 0.03)):
        row = Mos(block, kit.mos("pmos", finger_w, count, HEADER_L), x, y, side)
        row.tie(row.sources, tie_y)
        row.strip_vias(row.drains, row.y0 + 0.1, row.y1 - 0.1)
        rows.append(row)
    return rows, (rows[0].gate_edge, rows[1].gate_edge)


def mim_array(block, kit, side, columns, rows, x0, y0):
    # bottom plates joined on metal5, top plates strapped on topmetal1 over the gaps
    cell = kit.mim(side)
    pitch = side + 1.2 + MIM_GAP
    for column in range(columns):
        for row in range(rows):
            block.cell.add(gdstk.Reference(cell, (x0 + 0.6 + column * pitch, y0 + 0.6 + row * pitch)))
    x1, y1 = x0 + columns * pitch - MIM_GAP, y0 + rows * pitch - MIM_GAP
    block.box(METAL[5], x0, y0, x1, y1)
    block.box(METAL[6], x0 + 1.03, y0 + 1.03, x1 - 1.03, y1 - 1.03)
    return x0, y0, x1, y1


def resistor(block, kit, x, y):
    # straight rppd, so that its l is the schematic's
    block.cell.add(gdstk.Reference(kit.rppd(), (x, y)))
    top = (x - 0.25, y + RF_L + 0.13, x + 0.75, y + RF_L + 1.2)
    bottom = (x - 0.25, y - 1.4, x + 0.75, y - 0.43)
    for pad in (top, bottom):
        block.box(METAL[1], *pad)
        block.box(METAL[2], *pad)
        block.vias(1, *pad)
    return top, bottom


def top_plate_drop(block, tab, island):
    # a MIM's top plate down to metal4, clear of its bottom plate
    block.box(METAL[6], *tab)
    for level in (4, 5):
        block.box(METAL[level], *island)
    block.vias(4, *island)
    block.vias(5, *island)


def control_pair(block, kit, x, nmos_size, pmos_size, base, source):
    # an inverter of the slice control row, its nmos hanging from the gate channel. The bias
    # switches take their pmos sources up to the vgb bar, the enables tie theirs to the n-well tie
    nmos = Mos(block, kit.mos("nmos", *nmos_size, GATE_L), x, base + 6.0 - nmos_size[0], "top")
    pmos = Mos(block, kit.mos("pmos", *pmos_size, GATE_L), x, base + Y_PMOS, "bottom")
    left, right = min(nmos.x0, pmos.x0) - 0.1, max(nmos.x1, pmos.x1) + 0.1
    nmos.tie(nmos.sources, base + Y_PTAP + 0.97)
    drain = (left, nmos.y1 + COMB_GAP, right, pmos.y0 - COMB_GAP)
    block.box(METAL[2], *drain)
    nmos.fingers(nmos.drains, nmos.y0, drain[1], (2,))
    pmos.fingers(pmos.drains, drain[3], pmos.y1, (2,))
    if source == "vdd":
        pmos.tie(pmos.sources, base + Y_NTAP_LOW + 0.03)
    else:
        pmos.fingers(pmos.sources, pmos.y0, base + VGB_BAR[1], (2,))
        for centre in pmos.sources:
            block.box(METAL[3], centre - 0.105, base + VGB_BAR[0], centre + 0.105, base + VGB_BAR[1])
            for level in (2, 3):
                block.vias(level, centre - 0.105, base + VGB_BAR[0], centre + 0.105, base + VGB_BAR[1],
                           side_inset=0.01)
    channel = (nmos.gate_edge, pmos.gate_edge)
    block.box(METAL[1], left, channel[0], right, channel[1])
    return pmos, drain, channel


def control(block, kit, base):
    # enable and bias switch of each slice side by side, each enable's output carried on to
    # its switch's gate and up to the band, each switch's output up to its bias lane
    x = X_CONTROL
    sources, risers, inputs, previous = [], {}, {}, None
    for name, gate, output, nmos_size, pmos_size in CONTROL:
        switch = name.startswith("mb")
        if switch:
            x = previous[2] + CONTROL_GAP[0]
        elif previous:
            x = previous[2] + CONTROL_GAP[1]
        source = "vgb" if switch else "vdd"
        pmos, drain, channel = control_pair(block, kit, x, nmos_size, pmos_size, base, source)
        gate_input(block, channel, x - 2.2, x - 1.0, drain[0], base)
        riser = (drain[2] + 0.3, drain[2] + 1.1)
        lane = LANES[output]
        if switch:
            block.box(METAL[2], previous[2], base + Y_ROUTE[0], x - 1.0, base + Y_ROUTE[1])
            sources += pmos.sources
            block.box(METAL[2], drain[2], drain[1], drain[2] + 1.2, drain[3])
            block.box(METAL[3], riser[0], drain[1], riser[1], Y_BAND + lane[1])
            block.vias(2, riser[0], drain[1], riser[1], drain[3])
        else:
            inputs[gate] = x - 2.2
            block.box(METAL[2], riser[0], base + Y_ROUTE[1], riser[1], Y_BAND + lane[1])
            block.stack(2, 4, riser[0], Y_BAND + lane[0], riser[1], Y_BAND + lane[1])
        risers[output] = riser
        previous = drain

    # vgb bar over the switches' sources, with its own riser at the right
    x = previous[2] + 1.6
    risers["vgb"] = (x, x + 0.8)
    block.box(METAL[4], min(sources) - 0.3, base + VGB_BAR[0], x + 0.8, base + VGB_BAR[1])
    block.box(METAL[3], x, base + VGB_BAR[0], x + 0.8, Y_BAND + LANES["vgb"][1])
    block.vias(3, x, base + VGB_BAR[0], x + 0.8, base + VGB_BAR[1])

    # ties, the vdd riser at the right end of the n-well tie and vss down the left edge
    block.cell.add(gdstk.Reference(kit.tap("ptap1", CONTROL_RIGHT - 1.2), (1.2, base + Y_PTAP)))
    block.cell.add(gdstk.Reference(kit.tap("ntap1", CONTROL_RIGHT - 2.0), (2.0, base + Y_NTAP_LOW)))
    block.box(NWELL, 2.0 - 1.3, base + Y_PMOS - 0.4, CONTROL_RIGHT + 1.3, base + Y_NTAP_LOW + 1.0 + 1.3)
    vdd = (CONTROL_RIGHT - 1.3, CONTROL_RIGHT - 0.3)
    block.stack(1, 4, vdd[0], base + Y_NTAP_LOW + 0.03, vdd[1], base + Y_NTAP_LOW + 0.97)
    block.box(METAL[4], vdd[0], base + Y_NTAP_LOW + 0.03, vdd[1], Y_BAND + VDD_LANE[1])
    block.stack(1, 5, 1.45, base + Y_PTAP + 0.03, 2.4, base + Y_PTAP + 0.97)
    block.box(METAL[5], 1.0, Y_BIAS_CAP + 10.0, 2.6, Y_BAND + 1.0)

    # slice_on inputs from the left edge, the farthest enable on the lowest line
    for gate, x in inputs.items():
        y = SLICE_INPUTS[gate]
        block.box(METAL[2], 0.6, y, x + 0.8, y + 0.5)
        block.box(METAL[2], x, y, x + 0.8, base + Y_ROUTE[0])
        block.label(gate, 2, 0.9, y + 0.25)

    # bias MIMs below the row, each top plate brought down to metal4 above its bottom plate
    # and across to its switch's riser
    x = 1.0
    for net in ("vgb_c", "vgb_b", "vgb_a", "vgb_m"):
        cap = mim_array(block, kit, BIAS_CAP[net], 1, 1, x, Y_BIAS_CAP)
        riser = risers[net]
        left, y = max(cap[0] + 1.2, riser[0]), cap[3] + 0.6
        top_plate_drop(block, (left, cap[3] - 3.0, left + 2.0, y + 1.6), (left, y, left + 2.0, y + 1.6))
        block.box(METAL[4], riser[0], y, left + 2.0, y + 1.6)
        block.box(METAL[3], riser[0], y, riser[1], base + Y_ROUTE[1])
        block.vias(3, riser[0], y, riser[1], y + 1.6)
        x = cap[2] + 1.0
    block.box(METAL[5], 1.0, Y_BIAS_CAP - 2.3, x - 1.0, Y_BIAS_CAP + 0.1)
    return risers


def segment(block, kit, name, pre, last, clamp_size, header_size, decap_count, cc_side, x0, base):
    # decoupling MIMs, then the pre-inverter, the last inverter and the clamp under the
    # header, then the coupling MIM
    decap = mim_array(block, kit, SEGMENT_DECAP, decap_count, 1, x0, base)
    x = decap[2] + 6.2
    supply_y = base + Y_PMOS + max(pre[1][0], last[1][0]) + COMB_GAP
    first = stage(block, kit, x, *pre, supply_y, base=base)
    last_x = first[2][2] + 3.4
    second = stage(block, kit, last_x, *last, supply_y, base=base)
    clamp_x = second[2][2] + 0.9
    clamp = Mos(block, kit.mos("nmos", *clamp_size, GATE_L), clamp_x, base + Y_NMOS, "top")
    header = Mos(block, kit.mos("pmos", *header_size, HEADER_L), clamp_x, base + Y_PMOS, "bottom")
    right = max(clamp.x1, header.x1) + 0.1

    # clamp drains into the last inverter's drain plate
    drain = second[2]
    for level in (2, 3):
        block.box(METAL[level], drain[2], drain[1], right, drain[3])
    zone = (clamp.x0 - 0.1, base + Y_PTAP + 0.03, clamp.x1 + 0.1, clamp.y0 - COMB_GAP)
    for level in (2, 3):
        block.box(METAL[level], *zone)
    block.vias(1, zone[0], zone[1], zone[2], base + Y_PTAP + 0.97)
    block.vias(2, *zone)
    clamp.fingers(clamp.sources, zone[3], clamp.y1, (2, 3))
    clamp.fingers(clamp.drains, clamp.y0, drain[1], (2, 3))
    channel = (clamp.gate_edge, header.gate_edge)
    block.box(METAL[1], clamp_x - 0.1, channel[0], right + 2.4, channel[1])

    # header drains up to the vaux plate, sources on metal1 to the n-well tie
    header.fingers(header.drains, header.y0, supply_y, (2,))
    header.tie(header.sources, supply_y)

    # vaux plate and its bus to the decoupling MIMs' top plates
    left = x - 0.1
    block.box(METAL[2], left, supply_y, right, base + VAUX_BUS[1])
    block.stack(2, 6, left, base + VAUX_BUS[0], right, base + VAUX_BUS[1])
    block.box(METAL[6], decap[2] - 3.0, base + VAUX_BUS[0], left + 1.0, base + VAUX_BUS[1])

    # ties, with vdd from its lane at the left end
    tie = (x - 5.0, round(right + 0.5 - (x - 5.0), 2))
    block.cell.add(gdstk.Reference(kit.tap("ptap1", tie[1]), (tie[0], base + Y_PTAP)))
    block.cell.add(gdstk.Reference(kit.tap("ntap1", tie[1]), (tie[0], base + Y_NTAP_LOW)))
    block.box(NWELL, tie[0] - 1.3, base + Y_PMOS - 0.4, tie[0] + tie[1] + 1.3, base + Y_NTAP_LOW + 1.0 + 1.3)
    block.box(METAL[1], x - 5.2, supply_y, tie[0] + tie[1], base + TIE_LOW_TOP)
    block.stack(1, 4, x - 5.2, base + VDD_LANE[0], x - 3.6, base + VDD_LANE[1])

    # vss from the zones up to a metal5 tab of the decoupling MIMs' bottom plates
    block.box(METAL[4], tie[0], base + 0.03, right, base + 1.7)
    for part in (first[4], second[4], zone):
        block.vias(3, *part)
    block.vias(4, tie[0], base + 0.03, right, base + 1.7)
    block.box(METAL[5], decap[2] - 0.5, base + 0.03, right, base + 4.5)

    # gate inputs: x2 down from its lane, ya across from the pre-inverter, off down from its lane
    gate_input(block, first[3], x - 3.0, x - 1.0, first[2][0], base)
    block.box(METAL[2], x - 3.0, base + Y_ROUTE[1], x - 2.2, base + X2_LANE[1])
    block.box(METAL[3], x - 3.0, base + X2_LANE[0], x - 2.2, base + X2_LANE[1])
    block.vias(2, x - 3.0, base + X2_LANE[0], x - 2.2, base + X2_LANE[1])
    block.box(METAL[2], first[2][2], base + Y_ROUTE[0], last_x - 1.0, base + Y_ROUTE[1])
    gate_input(block, second[3], last_x - 3.0, last_x - 1.0, second[2][0], base)
    landing = (right + 0.8, base + Y_ROUTE[0], right + 2.4, base + Y_ROUTE[1])
    block.box(METAL[2], *landing)
    block.vias(1, *landing)
    off = LANES[f"off_{name}"]
    block.box(METAL[2], right + 0.8, base + Y_ROUTE[1], right + 1.8, base + off[1])
    block.stack(2, 4, right + 0.8, base + off[0], right + 1.8, base + off[1])

    # output on metal4 and metal5 from the drain plate to the coupling MIM's bottom plate
    cc_x = right + 3.0
    for level in (4, 5):
        block.box(METAL[level], drain[0], base + X3_STACK[0], cc_x + 0.1, base + X3_STACK[1])
        block.vias(level - 1, *drain)
    cc = mim_array(block, kit, cc_side, 1, 1, cc_x, base)
    return {"decap": decap, "cc": cc, "x2": x - 3.0, "vdd": x - 5.2, "off": right + 1.8}


def build(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("pa_driver")
    block = Block(top)
    kit = Kit(out.parent / "cells_pa_driver", library)

    # front end, signal row
    enable_n, enable_p, enable_drain, enable_channel = inverter(block, kit, 3.0, ENABLE_N, ENABLE_P,
                                                                supply_vias=False)
    enable_p.tie(enable_p.sources, Y_NTAP_LOW + 0.03)
    front_supply = Y_PMOS + max(STAGE1_P[0], STAGE2_P[0]) + COMB_GAP
    stage1 = stage(block, kit, 9.0, STAGE1_N, STAGE1_P, front_supply)
    stage2 = stage(block, kit, 47.5, STAGE2_N, STAGE2_P, front_supply, zone_right=STAGE2_ZONE_RIGHT)
    gate_input(block, stage1[3], 6.0, 7.0, stage1[2][0])
    gate_input(block, stage2[3], 44.0, 45.4, stage2[2][0])

    # front end, feedback resistors and the ac coupling below the row
    rf_in, rf_x1 = resistor(block, kit, 6.25, Y_FRONT_RES)
    rf2_x2, rf2_x1b = resistor(block, kit, 48.25, Y_FRONT_RES)
    block.box(METAL[2], 6.0, rf_in[1], 7.0, Y_ROUTE[1])

    # x2 to rf2 on metal4, over the comb of the middle stage
    block.stack(2, 4, *rf2_x2)
    block.box(METAL[4], 48.0, rf2_x2[1], 49.0, stage2[2][3])
    block.vias(3, 48.0, stage2[2][1], 49.0, stage2[2][3])

    # x1: drain, rf and the top plate of c12
    block.box(METAL[2], stage1[2][2], Y_ROUTE[0], 14.4, Y_ROUTE[1])
    block.box(METAL[2], 12.0, rf_x1[1], 14.4, Y_ROUTE[1])
    block.box(METAL[2], rf_x1[0], rf_x1[1], 14.4, rf_x1[3])
    c12 = kit.mim(C12_SIDE)
    c12_x, c12_y = 16.5, -33.0
    top.add(gdstk.Reference(c12, (c12_x, c12_y)))
    block.stack(2, 6, 12.0, -20.0, 14.4, -16.0)
    block.box(METAL[6], 12.0, -20.0, c12_x + 1.0, -16.0)

    # x1b: bottom plate of c12 to the stage 2 gate and rf2
    c12_edge = c12_x + C12_SIDE + 0.6
    block.box(METAL[5], c12_edge - 0.1, -20.0, 46.4, -16.0)
    block.stack(2, 5, 44.0, -20.0, 46.4, -16.0)
    block.box(METAL[2], 44.0, rf2_x1b[1], 45.4, Y_ROUTE[1])
    block.box(METAL[2], 44.0, rf2_x1b[1], rf2_x1b[2], rf2_x1b[3])

    # headers
    front_rows, header_channel = header(block, kit, 25.0, HEADER_FRONT)
    drv_box = activ_box(kit.mos("pmos", HEADER_DRV[0], math.ceil(HEADER_DRV[1] / 2), HEADER_L))
    drv_rows, _ = header(block, kit, X_DRV_RIGHT - drv_box[1][0], HEADER_DRV)

    # last stage, under the end of its header next to cc
    stage3_box = activ_box(kit.mos("pmos", *STAGE3_P, GATE_L))
    stage3_x = drv_rows[0].x1 - (stage3_box[1][0] - stage3_box[0][0])
    stage3 = stage(block, kit, stage3_x, STAGE3_N, STAGE3_P, Y_PMOS + STAGE3_P[0] + COMB_GAP)
    gate_input(block, stage3[3], stage3_x - 3.0, stage3_x - 1.0, stage3[2][0])
    block.box(METAL[2], stage2[2][2], Y_ROUTE[0], stage3_x - 1.0, Y_ROUTE[1])

    # substrate and well ties
    row_right = drv_rows[0].x1 + 0.6
    top.add(gdstk.Reference(kit.tap("ptap1", row_right - 1.0), (1.0, Y_PTAP)))
    for y in (Y_NTAP_LOW, Y_NTAP_HIGH):
        top.add(gdstk.Reference(kit.tap("ntap1", row_right - 2.5), (2.5, y)))
    block.box(NWELL, 2.5 - 1.3, Y_PMOS - 0.4, row_right + 1.3, Y_NTAP_HIGH + 1.0 + 1.3)
    for x in (60.0, 236.0):
        for y in (Y_NTAP_LOW, Y_NTAP_HIGH):
            block.box(METAL[2], x, y + 0.03, x + 1.5, y + 0.97)
            block.vias(1, x, y + 0.03, x + 1.5, y + 0.97)
        block.box(METAL[2], x, Y_NTAP_LOW + 0.03, x + 1.5, Y_NTAP_HIGH + 0.97)

    # each tie strip carries half a header's current past the last via onto vdd, so its
    # metal1 is widened from the header to well inside the core's via rows, where the
    # current has gone up
    for x0, x1, pmos in ((24.0, 61.5 + TIE_OVERLAP, stage2[1]),
                         (236.0 - TIE_OVERLAP, row_right - 0.2, stage3[1])):
        block.box(METAL[1], x0, pmos.y1 + COMB_GAP, x1, TIE_LOW_TOP)
        block.box(METAL[1], x0, TIE_HIGH[0], x1, TIE_HIGH[1])

    # drv_off channel from the enable inverter to the front header
    block.box(METAL[1], 0.6, header_channel[0], front_rows[0].x1 + 0.1, header_channel[1])
    block.box(METAL[2], 0.6, enable_drain[1], enable_drain[0] + 0.1, enable_drain[3])
    block.box(METAL[2], 0.6, enable_drain[1], 1.6, header_channel[1])
    block.vias(1, 0.6, header_channel[0], 1.6, header_channel[1])

    # main_off channel of the vdrv header. The supply plates and the core's vdd link cover it
    # on metal2 and metal3, so it is fed on metal1 from its right end, past the n-well ties
    foot = (Y_BUS[0] - 1.4, Y_BUS[0] - 0.4)
    block.box(METAL[1], drv_rows[0].x0 - 0.1, header_channel[0], MAIN_OFF_DROP[1], header_channel[1])
    block.box(METAL[1], MAIN_OFF_DROP[0], header_channel[0], MAIN_OFF_DROP[1], foot[1])
    block.box(METAL[2], MAIN_OFF_DROP[0], foot[0], MAIN_OFF_DROP[1], Y_BAND + LANES["main_off"][1])
    block.vias(1, MAIN_OFF_DROP[0], foot[0], MAIN_OFF_DROP[1], foot[1])
    block.stack(2, 4, MAIN_OFF_DROP[0], Y_BAND + LANES["main_off"][0], MAIN_OFF_DROP[1],
                Y_BAND + LANES["main_off"][1])

    # supply plates from the inverter sources and header drains up to the bus, cut back over
    # the lower tie strip beside each header, where vdd takes its place
    front_plate = (stage1[2][0], front_supply, stage2[2][2], Y_BUS[1])
    drv_plate = (drv_rows[0].x0 - 0.1, stage3[1].y1 + COMB_GAP, drv_rows[0].x1 + 0.1, Y_BUS[1])
    plate_bottom = TIE_LOW_TOP + 0.25
    notches = ((front_plate, 24.0 - 0.3, stage2[2][0]), (drv_plate, drv_plate[0], stage3[2][0]))
    for plate, x0, x1 in notches:
        block.box(METAL[2], plate[0], plate_bottom, plate[2], plate[3])
        for lower in ((plate[0], x0), (x1, plate[2])):
            if lower[1] > lower[0]:
                block.box(METAL[2], lower[0], plate[1], lower[1], plate_bottom)
        block.stack(2, 6, plate[0], Y_BUS[0], plate[2], Y_BUS[1])

    # vdd straps on metal2 and metal3 over the lower tie strip beside each header, with via1
    # along the tie, so that the tie's metal1 carries only the current between two vias.
    # The header's half current otherwise runs along the tie from the core's last via
    straps = ((24.0, stage2[2][0] - 0.3, stage2[1].y1 + COMB_GAP, None),
              (237.8, stage3[2][0] - 0.3, stage3[1].y1 + COMB_GAP, 236.0))
    # the strap keeps the 0.6 um that the wide plate above asks for over a long run
    strap_top = plate_bottom - 0.6
    for x0, x1, y0, join in straps:
        block.box(METAL[2], x0, y0, x1, strap_top)
        block.vias(1, x0, y0, x1, strap_top)
        block.box(METAL[3], join or x0, y0, x1, TIE_STRAP_TOP)
        block.vias(2, x0, y0, x1, strap_top)
        if join:
            block.vias(2, join, Y_NTAP_LOW + 0.03, join + 1.5, TIE_STRAP_TOP)

    # decoupling, bottom plates to vss through the strap between the two arrays
    front_mim = mim_array(block, kit, DECAP_SIDE, *DECAP_FRONT, 1.0, Y_MIM)
    strap = (front_mim[2] + 1.1, Y_PTAP, front_mim[2] + 5.1)
    drv_mim = mim_array(block, kit, DECAP_SIDE, *DECAP_DRV, strap[2] + 1.0, Y_MIM)
    block.box(METAL[5], front_mim[2] - 0.1, front_mim[1], strap[0] + 0.1, front_mim[3])
    block.box(METAL[5], strap[2] - 0.1, drv_mim[1], drv_mim[0] + 0.1, drv_mim[3])
    block.box(METAL[5], strap[0], Y_PTAP, strap[2], drv_mim[3])
    block.stack(1, 5, strap[0], Y_PTAP + 0.03, strap[2], Y_PTAP + 0.97)
    for plate, array in ((front_plate, front_mim), (drv_plate, drv_mim)):
        block.box(METAL[6], plate[0], Y_BUS[0], plate[2], array[1] + 3.0)

    # x3 on a wide stack from the last stage's drains to the bottom plates of cc
    cc_x = drv_mim[2] + 1.7
    drain = stage3[2]
    for level in (4, 5):
        block.box(METAL[level], *drain)
        block.vias(level - 1, *drain)
    for level in (2, 3, 4, 5):
        block.box(METAL[level], drain[2] - 0.1, drain[1], drain[2] + X3_GAP + 1.0, drain[3])
    block.stack(2, 5, drain[2] + X3_GAP, X3_STACK[0], cc_x + 0.1, X3_STACK[1])
    cc = mim_array(block, kit, CC_SIDE, 1, CC_COUNT, cc_x, Y_PTAP)

    # slice control over the front decoupling, segments above the vdrv decoupling
    risers = control(block, kit, Y_CONTROL)
    base = Y_BAND
    x = X_BAND
    segments = {}
    for name, pre, last, clamp, header_size, decaps, side in SEGMENTS:
        segments[name] = segment(block, kit, name, pre, last, clamp, header_size, decaps, side, x, base)
        x = segments[name]["cc"][2] + 1.0
    edge = cc[2]

    # x2 from its route up to the band and along it to every pre-inverter
    block.stack(2, 4, X2_RISER[0], Y_ROUTE[0], X2_RISER[1], Y_ROUTE[1])
    block.box(METAL[4], X2_RISER[0], Y_ROUTE[0], X2_RISER[1], base + X2_LANE[1])
    block.vias(3, X2_RISER[0], base + X2_LANE[0], X2_RISER[1], base + X2_LANE[1])
    block.box(METAL[3], segments["a"]["x2"], base + X2_LANE[0], segments["c"]["x2"] + 0.8, base + X2_LANE[1])

    # vdd from the upper tie strip's wide metal1 up to the band's lane. The pad starts 0.7 um
    # above the tie, clear of the plate that the core lays over both ties
    pad = (VDD_RISER[0], Y_NTAP_HIGH + 1.7, VDD_RISER[1], TIE_HIGH[1])
    block.box(METAL[2], *pad)
    block.vias(1, *pad)
    block.stack(2, 4, *pad)
    block.box(METAL[4], VDD_RISER[0] + 2.0, pad[1], VDD_RISER[1] - 2.0, base + VDD_LANE[1])
    block.box(METAL[4], CONTROL_RIGHT - 1.3, base + VDD_LANE[0], segments["c"]["vdd"] + 1.6,
              base + VDD_LANE[1])

    # lanes from the control row: bias to the right edge, enables to their segments' clamps
    # and headers, main_off to the right edge over its drop to the vdrv header
    for net, riser in risers.items():
        y0, y1 = LANES[net]
        if net in BIAS_NETS:
            block.box(METAL[3], riser[0], base + y0, edge, base + y1)
        else:
            end = edge if net == "main_off" else segments[net[-1]]["off"]
            block.box(METAL[4], riser[0], base + y0, end, base + y1)

    # coupling MIM top plates to the right edge
    for name in ("a", "b"):
        plate = segments[name]["cc"]
        y0, y1 = LANES[f"out_{name}"]
        top_plate_drop(block, (plate[0] + 2.0, plate[3] - 3.0, plate[0] + 6.0, base + y1),
                       (plate[0] + 2.0, base + y0, plate[0] + 6.0, base + y1))
        block.box(METAL[4], plate[0] + 2.0, base + y0, edge, base + y1)
    plate = segments["c"]["cc"]
    y0, y1 = LANES["out_c"]
    top_plate_drop(block, (plate[2] - 3.0, base + y0, plate[2] + 5.5, base + y1),
                   (plate[2] + 1.5, base + y0, plate[2] + 5.5, base + y1))
    block.box(METAL[4], plate[2] + 1.5, base + y0, edge, base + y1)

    # bottom plates of the band's decoupling MIMs onto the vdrv array's, and the main
    # coupling MIM's top plate carried up beside the band for the core's gate band
    for name in ("b", "c"):
        decap = segments[name]["decap"]
        block.box(METAL[5], max(decap[0], drv_mim[0]), drv_mim[3] - 0.1, min(decap[2], drv_mim[2]),
                  base + 0.1)
    block.box(METAL[5], strap[0], drv_mim[3] - 0.1, strap[2], base + 0.1)
    block.box(METAL[6], cc[2] - 1.03 - 6.0, cc[3] - 4.0, cc[2] - 1.03, base + LANES["out_b"][1])

    # ports
    for net in BIAS_NETS:
        block.label(net, 3, edge - 0.3, base + sum(LANES[net]) / 2)
    for net in ("out_a", "out_b", "out_c", "main_off"):
        block.label(net, 4, edge - 0.3, base + sum(LANES[net]) / 2)
    block.label("in", 1, 6.5, (stage1[3][0] + stage1[3][1]) / 2)
    block.label("drv_on", 1, (enable_n.x0 + enable_n.x1) / 2, sum(enable_channel) / 2)
    block.label("vdd", 1, 10.0, Y_NTAP_LOW + 0.5)
    block.label("vss", 1, 10.0, Y_PTAP + 0.5)
    block.label("out", 6, cc[2] - 5.0, (cc[1] + cc[3]) / 2)

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
