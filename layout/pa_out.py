import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcell  # noqa: E402

ACTIV, POLY, CONT, TGO = (1, 0), (5, 0), (6, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)

FINGER = 5.0
PITCH = 0.98
GATE = 0.6
STRIP = 0.21
UPPER = 0.38
SOURCE_M2 = 0.5
DRAIN_M4 = 0.6
VIA_SIZE = 0.19

# the break between islands is sized so that every gate stays on the 0.98 um grid
GAP = 0.68
GROUP = 76

# gate side, below the fingers
POLY_BAR = (-0.58, -0.12)
CONT_Y = -0.46
GATE_BUS = (-0.85, -0.25)
KICK_BAR = (-1.9, -1.5)
REP_END = -2.6
RB_ORIGIN_Y = -2.9
BRIDGE = (-5.2, -4.6)

# gate strap under each output half, metal2 to metal4, clear of the vss strips above
GATE_STRAP = (-4.4, -0.35)

# source and drain side, above the fingers
DRAIN_START = 0.3
VSS_BUS = (5.3, 15.3)
TAP = (6.0, 7.0)
DRAIN_TOP = 6.4
DRAIN_PLATE = (5.0, 11.3)

# the vss bus takes metal4 above the drain strips' metal4, which ends at DRAIN_TOP
VSS_M4_BOTTOM = 6.65


def island_length(fingers):
    return PITCH * fingers + 0.3


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via_column(cell, level, x, y0, y1):
    count = int((y1 - y0 - 0.1 - VIA_SIZE) / 0.41) + 1
    for index in range(count):
        y = y0 + 0.05 + 0.41 * index
        box(cell, VIA[level], x - VIA_SIZE / 2, y, x + VIA_SIZE / 2, y + VIA_SIZE)


def via_rows(cell, layer, size, pitch, x0, x1, ys):
    count = int((x1 - x0 - size) / pitch) + 1
    for y in ys:
        for index in range(count):
            x = x0 + pitch * index
            box(cell, layer, x, y, x + size, y + size)


def floorplan():
    """Strips (x, net) and fingers (gate left edge, gate net) of the three islands."""
    origins = [0.0]
    origins.append(origins[0] + island_length(GROUP) + GAP)
    origins.append(origins[1] + island_length(1) + GAP)
    strips, fingers = [], []

    # dummy, 70 output fingers, left kick group
    for j in range(GROUP + 1):
        if j <= 71:
            net = "drain" if j % 2 == 0 and j > 0 else "vss"
        else:
            net = "kick_rep" if j % 2 == 0 else "vss"
        strips.append((origins[0] + 0.15 + PITCH * j, net))
    for k in range(GROUP):
        net = "vss" if k == 0 else "gate" if k <= 70 else "vgb"
        fingers.append((origins[0] + 0.34 + PITCH * k, net))

    # replica island
    strips += [(origins[1] + 0.15, "rep"), (origins[1] + 0.15 + PITCH, "vss")]
    fingers.append((origins[1] + 0.34, "vgb"))

    # right kick group, 70 output fingers, dummy
    for j in range(GROUP + 1):
        if j <= 5:
            net = "kick_rep" if j % 2 == 0 else "vss"
        else:
            net = "drain" if j % 2 == 0 and j < GROUP else "vss"
        strips.append((origins[2] + 0.15 + PITCH * j, net))
    for k in range(GROUP):
        net = "vgb" if k <= 4 else "gate" if k < GROUP - 1 else "vss"
        fingers.append((origins[2] + 0.34 + PITCH * k, net))

    return origins, strips, fingers


def runs(fingers, net):
    """Consecutive fingers of one gate net, as (first left edge, last right edge)."""
    spans = []
    for index, (x, name) in enumerate(fingers):
        if name != net:
            continue
        if spans and fingers[index - 1][1] == net:
            spans[-1][1] = x + GATE
        else:
            spans.append([x, x + GATE])
    return spans


def build(out):
    cells_dir = Path(out).parent / "cells_pa_out"
    group = pcell.make("nmosHV", "pa_out_nhv76", cells_dir,
                       w=f"{GROUP * FINGER}e-6", l="0.6e-6", ng=str(GROUP))
    single = pcell.make("nmosHV", "pa_out_nhv1", cells_dir, w="5e-6", l="0.6e-6", ng="1")
    resistor = pcell.make("rppd", "pa_out_rb", cells_dir, w="1e-6", l="3.6e-6", b="0")
    origins, strips, fingers = floorplan()
    left = 0.0
    right = origins[2] + island_length(GROUP)
    tap = pcell.make("ptap1", "pa_out_tap", cells_dir,
                     w=f"{right - left:.2f}e-6", l=f"{TAP[1] - TAP[0]:.2f}e-6")

    top = gdstk.Cell("pa_out")
    top.add(gdstk.Reference(group, (origins[0], 0)))
    top.add(gdstk.Reference(single, (origins[1], 0)))
    top.add(gdstk.Reference(group, (origins[2], 0)))
    top.add(gdstk.Reference(tap, (left, TAP[0])))
    box(top, TGO, left - 0.27, GATE_BUS[0] - 0.15, right + 0.27, FINGER + 0.52)

    # source and drain strips
    for x, net in strips:
        half = STRIP / 2
        if net == "vss":
            box(top, METAL[1], x - half, 0, x + half, VSS_BUS[0])
            via_column(top, 1, x, 0, FINGER)
            # the outer strips serve only the dummies and stay narrow beside the core's spine
            width = SOURCE_M2 if strips[0][0] < x < strips[-1][0] else UPPER
            box(top, METAL[2], x - width / 2, 0, x + width / 2, VSS_BUS[0])
        elif net == "drain":
            box(top, METAL[1], x - half, 0, x + half, FINGER)
            for level in (1, 2, 3):
                via_column(top, level, x, DRAIN_START, FINGER)
            for level in (2, 3):
                box(top, METAL[level], x - STRIP / 2, DRAIN_START, x + STRIP / 2, FINGER)
            box(top, METAL[4], x - DRAIN_M4 / 2, DRAIN_START, x + DRAIN_M4 / 2, DRAIN_TOP)

            # each drain strip rises to the plate at its own top end
            via_column(top, 4, x, FINGER, DRAIN_TOP)
            box(top, METAL[5], x - 0.35, FINGER, x + 0.35, DRAIN_TOP)
            middle = (FINGER + DRAIN_TOP) / 2
            box(top, TOPVIA1, x - 0.21, middle - 0.21, x + 0.21, middle + 0.21)
        else:
            # replica drains leave downward, away from the output drain
            bottom = REP_END if net == "rep" else KICK_BAR[0]
            box(top, METAL[1], x - half, 0, x + half, FINGER)
            via_column(top, 1, x, 0, FINGER)
            box(top, METAL[2], x - UPPER / 2, bottom, x + UPPER / 2, FINGER)
            if net == "kick_rep":
                via_column(top, 2, x, KICK_BAR[0], KICK_BAR[1])

    # gate contacts, one per finger
    for x, net in fingers:
        centre = x + GATE / 2
        box(top, CONT, centre - 0.08, CONT_Y, centre + 0.08, CONT_Y + 0.16)
    for net in ("gate", "vgb", "vss"):
        for x0, x1 in runs(fingers, net):
            box(top, POLY, x0, POLY_BAR[0], x1, POLY_BAR[1])
            box(top, METAL[1], x0, GATE_BUS[0], x1, GATE_BUS[1])

    # dummy gates to their outer source strip
    outer = [strips[0][0], strips[-1][0]]
    for x in outer:
        box(top, METAL[1], x - STRIP / 2, GATE_BUS[0], x + STRIP / 2, 0)
    dummy_left, dummy_right = runs(fingers, "vss")
    box(top, METAL[1], outer[0] - STRIP / 2, GATE_BUS[0], dummy_left[0], GATE_BUS[1])
    box(top, METAL[1], dummy_right[1], GATE_BUS[0], outer[1] + STRIP / 2, GATE_BUS[1])

    # kick replica wire
    kick = [x for x, net in strips if net == "kick_rep"]
    box(top, METAL[3], kick[0] - UPPER / 2, KICK_BAR[0], kick[-1] + UPPER / 2, KICK_BAR[1])

    # each output half's bus is fed at its outer end with half of the gate's rf current, so
    # a strap under it takes that current and the bus carries only each finger's own
    for x0, x1 in runs(fingers, "gate"):
        for level in (2, 3, 4):
            box(top, METAL[level], x0, GATE_STRAP[0], x1, GATE_STRAP[1])

        # one via1 between each pair of gate contacts
        via_rows(top, VIA[1], VIA_SIZE, PITCH, x0 + 0.69, x1 - 0.19, [sum(GATE_BUS) / 2 - VIA_SIZE / 2])
        count = int((GATE_STRAP[1] - GATE_STRAP[0] - 0.29) / 0.48) + 1
        rows = [GATE_STRAP[0] + 0.05 + 0.48 * index for index in range(count)]
        for level in (2, 3):
            via_rows(top, VIA[level], VIA_SIZE, 0.48, x0 + 0.1, x1 - 0.1, rows)

    # both output halves meet under the centre, where Rb lands
    gate_left, gate_right = runs(fingers, "gate")
    drops = [(gate_left[1] - GATE, gate_left[1]), (gate_right[0], gate_right[0] + GATE)]
    for x0, x1 in drops:
        box(top, METAL[1], x0, BRIDGE[0], x1, GATE_BUS[1])
    box(top, METAL[1], drops[0][0], BRIDGE[0], drops[1][1], BRIDGE[1])

    # Rb lies along x, vgb end on the left
    centre = (left + right) / 2
    rb_x = centre - 1.8
    top.add(gdstk.Reference(resistor, (rb_x, RB_ORIGIN_Y), rotation=-1.5707963267948966))
    contact_bottom, contact_top = RB_ORIGIN_Y - 0.98, RB_ORIGIN_Y - 0.02
    box(top, METAL[1], rb_x - 0.43, contact_bottom, rb_x - 0.13, GATE_BUS[0])
    box(top, METAL[1], rb_x + 3.73, BRIDGE[1] - 0.01, rb_x + 4.03, contact_top)

    # vss bus over the tap row. Each end carries half of the output source current, whose
    # peak holds the gate-to-source charging current as well, so the bus is 10 um high and
    # stacks metal4 where the drain strips have ended
    for level in (1, 2, 3):
        box(top, METAL[level], left, VSS_BUS[0], right, VSS_BUS[1])
    box(top, METAL[4], left, VSS_M4_BOTTOM, right, VSS_BUS[1])
    rows = [VSS_BUS[0] + 0.8 + 1.2 * index for index in range(8)]
    for level in (1, 2):
        via_rows(top, VIA[level], VIA_SIZE, 0.96, left + 0.4, right - 0.4, rows)
    via_rows(top, VIA[3], VIA_SIZE, 0.96, left + 0.4, right - 0.4, [y for y in rows if y > VSS_M4_BOTTOM + 0.1])

    # drain plate on TopMetal1, far above the vss bus
    box(top, METAL[6], left, DRAIN_PLATE[0], right, DRAIN_PLATE[1])

    # ports
    labels = [
        ("drain", 6, centre, sum(DRAIN_PLATE) / 2),
        ("gate", 1, gate_left[0] + 0.3, sum(GATE_BUS) / 2),
        ("gate", 1, gate_right[1] - 0.3, sum(GATE_BUS) / 2),
        ("rep", 2, [x for x, net in strips if net == "rep"][0], REP_END + 0.2),
        ("kick_rep", 3, kick[0], sum(KICK_BAR) / 2),
        ("vgb", 1, runs(fingers, "vgb")[0][0] + 0.3, sum(GATE_BUS) / 2),
        ("vss", 3, left + 0.5, sum(VSS_BUS) / 2),
        ("vss", 3, right - 0.5, sum(VSS_BUS) / 2),
    ]
    for text, level, x, y in labels:
        layer, texttype = TEXT[level]
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    library = gdstk.Library("pa_out", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    build(args.out)


if __name__ == "__main__":
    main()
