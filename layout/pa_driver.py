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

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 6: (126, 25)}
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


def stage(block, kit, x, nmos_size, pmos_size, supply_y, zone_right=None):
    # nmos below, pmos above, gates joined on metal1 between them. Every strip takes its
    # current up through a via column along its whole length: the drains into a plate
    # between the two rows, the nmos sources into a vss zone over the substrate tie and
    # the pmos sources into the supply plate that starts at supply_y
    nmos = Mos(block, kit.mos("nmos", *nmos_size, GATE_L), x, Y_NMOS, "top")
    pmos = Mos(block, kit.mos("pmos", *pmos_size, GATE_L), x, Y_PMOS, "bottom")
    left, right = min(nmos.x0, pmos.x0) - 0.1, max(nmos.x1, pmos.x1) + 0.1

    # drain plate on metal2 and metal3
    drain = (left, nmos.y1 + COMB_GAP, right, pmos.y0 - COMB_GAP)
    block.box(METAL[2], *drain)
    block.box(METAL[3], *drain)
    block.vias(2, *drain)

    # nmos on metal2 and metal3 fingers, sources down to the zone
    zone = (nmos.x0 - 0.1, Y_PTAP + 0.03, zone_right or nmos.x1 + 0.1, nmos.y0 - COMB_GAP)
    for level in (2, 3):
        block.box(METAL[level], *zone)
    block.vias(1, zone[0], Y_PTAP + 0.03, zone[2], Y_PTAP + 0.97)
    block.vias(2, *zone)
    nmos.fingers(nmos.sources, zone[3], nmos.y1, (2, 3))
    nmos.fingers(nmos.drains, nmos.y0, drain[1], (2, 3))

    # pmos on metal2 fingers, sources up to the supply plate
    pmos.fingers(pmos.drains, drain[3], pmos.y1, (2,))
    pmos.fingers(pmos.sources, pmos.y0, supply_y, (2,))

    channel = (nmos.gate_edge, pmos.gate_edge)
    block.box(METAL[1], left, channel[0], right, channel[1])
    return nmos, pmos, drain, channel


def gate_input(block, channel, x0, x1, right):
    # gate channel carried left to a via1 landing from metal2
    block.box(METAL[1], x0, channel[0], right, channel[1])
    block.box(METAL[2], x0, Y_ROUTE[0], x1, Y_ROUTE[1])
    block.vias(1, x0, Y_ROUTE[0], x1, Y_ROUTE[1])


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
    _, header_channel = header(block, kit, 25.0, HEADER_FRONT)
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

    # drv_off channel from the enable inverter to both headers
    block.box(METAL[1], 0.6, header_channel[0], drv_rows[0].x1 + 0.1, header_channel[1])
    block.box(METAL[2], 0.6, enable_drain[1], enable_drain[0] + 0.1, enable_drain[3])
    block.box(METAL[2], 0.6, enable_drain[1], 1.6, header_channel[1])
    block.vias(1, 0.6, header_channel[0], 1.6, header_channel[1])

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

    # ports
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
