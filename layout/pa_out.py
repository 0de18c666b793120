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

# one island from its outer end to the replica. The output slices have even finger counts,
# so every boundary between slices falls on a source strip
SLICES = (("vss", 1), ("gate", 70), ("gate_c", 16), ("gate_b", 8), ("gate_a", 8), ("vgb", 5))
GROUP = sum(count for _, count in SLICES)
OUTPUT = ("gate", "gate_a", "gate_b", "gate_c")

# the break between islands is sized so that every gate stays on the 0.98 um grid
GAP = 0.68

# gate side, below the fingers
POLY_BAR = (-0.58, -0.12)
CONT_Y = -0.46
GATE_BUS = (-0.85, -0.25)
KICK_BAR = (-1.9, -1.5)
REP_END = -2.6

# the core lands its vgb wire on this drop, beside the replica
VGB_DROP = (-2.23, -1.93)
VGB_DROP_END = -3.0

# gate strap under each main half, metal2 to metal4, clear of the vss strips above
GATE_STRAP = (-4.4, -0.35)

# both halves of a slice meet in a Metal1 lane under the centre. The lanes nest, the
# innermost slice highest, so no lane crosses another slice's drop
LANES = {"gate_a": (-3.9, -3.3), "gate_b": (-4.9, -4.3), "gate_c": (-5.9, -5.3), "gate": (-6.9, -6.3)}

# hold device, one half under the outer end of each main half
HOLD_FINGERS = 5
HOLD_INSET = 1.0
HOLD_Y = -10.8
HOLD_DRAIN_M2 = 0.5
SOURCE_BAR = (-5.5, -4.9)
MAIN_OFF_LANE = (-13.5, -12.9)

# gate resistors stand upright below the lanes, at these offsets from the centre, with each
# auxiliary slice's gate port beside its resistor. They leave the core room to bring the
# replica wires up from below, between 6 um left of the centre and 1 um right of it
RESISTOR_X = {"gate": -17.0, "gate_b": -11.0, "gate_a": 3.4, "gate_c": 10.0}
RESISTOR_Y = -11.6
BIAS_PORT = {"gate": "vgb_m", "gate_a": "vgb_a", "gate_b": "vgb_b", "gate_c": "vgb_c"}
GATE_STUB = -1.8
MAIN_OFF_STUB = -2.0
STUB = 1.0
BOTTOM = -14.0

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


def via_array(cell, level, x0, y0, x1, y1):
    """Vias of one level centred in a box, 0.05 um inside its edges."""
    pitch = VIA_SIZE + 0.29
    columns = int((x1 - x0 - 0.1 - VIA_SIZE) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 0.1 - VIA_SIZE) / pitch + 1e-6) + 1
    left = (x0 + x1 - VIA_SIZE - pitch * (columns - 1)) / 2
    bottom = (y0 + y1 - VIA_SIZE - pitch * (rows - 1)) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + pitch * column, bottom + pitch * row
            box(cell, VIA[level], x, y, x + VIA_SIZE, y + VIA_SIZE)


def stack(cell, low, high, x0, y0, x1, y1):
    for level in range(low, high + 1):
        box(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        via_array(cell, level, x0, y0, x1, y1)


def island_nets():
    """Gate nets of one island's fingers and nets of its strips, from the outer end inwards."""
    gates = [net for net, count in SLICES for _ in range(count)]
    strips = []
    for j in range(GROUP + 1):
        if j % 2:
            strips.append("vss")
            continue
        neighbours = {gates[k] for k in (j - 1, j) if 0 <= k < GROUP}
        drains = {"drain" if net in OUTPUT else "kick_rep" if net == "vgb" else "vss" for net in neighbours}
        if len(drains) != 1:
            raise SystemExit(f"strip {j} lies between fingers of {sorted(neighbours)}")
        strips.append(drains.pop())
    return gates, strips


def floorplan():
    """Strips (x, net) and fingers (gate left edge, gate net) of the three islands."""
    origins = [0.0]
    origins.append(origins[0] + island_length(GROUP) + GAP)
    origins.append(origins[1] + island_length(1) + GAP)
    gates, nets = island_nets()
    strips, fingers = [], []

    # dummy, main slice, c, b, a, left kick group
    strips += [(origins[0] + 0.15 + PITCH * j, net) for j, net in enumerate(nets)]
    fingers += [(origins[0] + 0.34 + PITCH * k, net) for k, net in enumerate(gates)]

    # replica island
    strips += [(origins[1] + 0.15, "rep"), (origins[1] + 0.15 + PITCH, "vss")]
    fingers.append((origins[1] + 0.34, "vgb"))

    # the mirror image: right kick group, a, b, c, main slice, dummy
    strips += [(origins[2] + 0.15 + PITCH * j, net) for j, net in enumerate(reversed(nets))]
    fingers += [(origins[2] + 0.34 + PITCH * k, net) for k, net in enumerate(reversed(gates))]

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


def draw_hold(top, device, x, inward, vss_x):
    """One half of the hold device under a main half: drains up into the gate strap,
    sources to a bar that joins the vss drop at the block's outer end."""
    top.add(gdstk.Reference(device, (x, HOLD_Y)))
    width = island_length(HOLD_FINGERS)
    box(top, TGO, x - 0.27, HOLD_Y + GATE_BUS[0] - 0.15, x + width + 0.27, HOLD_Y + FINGER + 0.52)
    sources = []
    for j in range(HOLD_FINGERS + 1):
        strip = x + 0.15 + PITCH * j
        box(top, METAL[1], strip - STRIP / 2, HOLD_Y, strip + STRIP / 2, HOLD_Y + FINGER)

        # sources alternate from the strip at the block's outer end
        if (j % 2 == 0) == (inward > 0):
            sources.append(strip)
            box(top, METAL[1], strip - STRIP / 2, HOLD_Y + FINGER, strip + STRIP / 2, SOURCE_BAR[1])
        else:
            via_column(top, 1, strip, HOLD_Y + DRAIN_START, HOLD_Y + FINGER)
            box(top, METAL[2], strip - HOLD_DRAIN_M2 / 2, HOLD_Y + DRAIN_START,
                strip + HOLD_DRAIN_M2 / 2, GATE_STRAP[0] + 0.3)
    far = max(sources, key=lambda strip: abs(strip - vss_x))
    x0, x1 = sorted((vss_x, far + inward * STRIP / 2))
    box(top, METAL[1], x0, SOURCE_BAR[0], x1, SOURCE_BAR[1])

    # main_off bus under the fingers, down to the lane
    first = x + 0.34
    last = first + PITCH * (HOLD_FINGERS - 1) + GATE
    for k in range(HOLD_FINGERS):
        centre = first + PITCH * k + GATE / 2
        box(top, CONT, centre - 0.08, HOLD_Y + CONT_Y, centre + 0.08, HOLD_Y + CONT_Y + 0.16)
    box(top, POLY, first, HOLD_Y + POLY_BAR[0], last, HOLD_Y + POLY_BAR[1])
    box(top, METAL[1], first, MAIN_OFF_LANE[0], last, HOLD_Y + GATE_BUS[1])
    return first, last


def draw_resistor(top, resistor, x, lane):
    """An upright gate resistor: its top to the slice's lane by a Metal2 riser, its bottom to a
    Metal3 port stub on the bottom edge. Returns the stub's centre."""
    top.add(gdstk.Reference(resistor, (x, RESISTOR_Y)))
    upper = (x + 0.02, RESISTOR_Y + 3.73, x + 0.98, LANES["gate"][0] - 0.4)
    stack(top, 1, 2, *upper)
    riser = (x + 0.2, upper[1], x + 0.8, lane[1])
    box(top, METAL[2], *riser)
    via_array(top, 1, riser[0], lane[0], riser[2], lane[1])

    lower = (x + 0.02, MAIN_OFF_LANE[1] + 0.3, x + 0.98, RESISTOR_Y - 0.13)
    stack(top, 1, 2, *lower)
    via_array(top, 2, *lower)
    middle = x + 0.5
    box(top, METAL[3], middle - STUB / 2, BOTTOM, middle + STUB / 2, lower[3])
    return middle


def build(out):
    cells_dir = Path(out).parent / "cells_pa_out"
    group = pcell.make("nmosHV", f"pa_out_nhv{GROUP}", cells_dir,
                       w=f"{GROUP * FINGER:g}e-6", l="0.6e-6", ng=str(GROUP))
    single = pcell.make("nmosHV", "pa_out_nhv1", cells_dir, w="5e-6", l="0.6e-6", ng="1")
    hold = pcell.make("nmosHV", f"pa_out_nhv{HOLD_FINGERS}", cells_dir,
                      w=f"{HOLD_FINGERS * FINGER:g}e-6", l="0.6e-6", ng=str(HOLD_FINGERS))
    resistor = pcell.make("rppd", "pa_out_rb", cells_dir, w="1e-6", l="3.6e-6", b="0")
    origins, strips, fingers = floorplan()
    left = 0.0
    right = origins[2] + island_length(GROUP)
    centre = (left + right) / 2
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
        centre_x = x + GATE / 2
        box(top, CONT, centre_x - 0.08, CONT_Y, centre_x + 0.08, CONT_Y + 0.16)
    for net in (*OUTPUT, "vgb", "vss"):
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

    # kick replica wire and the vgb drop
    kick = [x for x, net in strips if net == "kick_rep"]
    box(top, METAL[3], kick[0] - UPPER / 2, KICK_BAR[0], kick[-1] + UPPER / 2, KICK_BAR[1])
    box(top, METAL[1], centre + VGB_DROP[0], VGB_DROP_END, centre + VGB_DROP[1], GATE_BUS[0])

    # each main half's bus is fed at its outer end with half of the gate's rf current, so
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

    # the two halves of every slice meet under the centre
    for net, lane in LANES.items():
        half_left, half_right = runs(fingers, net)
        drops = [(half_left[1] - GATE, half_left[1]), (half_right[0], half_right[0] + GATE)]
        for x0, x1 in drops:
            box(top, METAL[1], x0, lane[0], x1, GATE_BUS[1])
        box(top, METAL[1], drops[0][0], lane[0], drops[1][1], lane[1])

    # hold device, its sources on a drop from each dummy gate
    drops = [(outer[0] - STRIP / 2, dummy_left[1]), (dummy_right[0], outer[1] + STRIP / 2)]
    for x0, x1 in drops:
        box(top, METAL[1], x0, SOURCE_BAR[0], x1, GATE_BUS[1])
    width = island_length(HOLD_FINGERS)
    left_hold = draw_hold(top, hold, left + HOLD_INSET, 1, drops[0][0])
    right_hold = draw_hold(top, hold, right - HOLD_INSET - width, -1, drops[1][1])
    box(top, METAL[1], left_hold[0], MAIN_OFF_LANE[0], right_hold[1], MAIN_OFF_LANE[1])

    # gate resistors and the ports on the bottom edge
    stubs = []
    for net, offset in RESISTOR_X.items():
        x = centre + offset
        middle = draw_resistor(top, resistor, x, LANES[net])
        stubs.append((BIAS_PORT[net], middle))
        if net == "gate":
            continue
        x0, x1 = x + GATE_STUB, x + GATE_STUB + STUB
        lane = LANES[net]
        stack(top, 1, 3, x0, lane[0], x1, lane[1])
        box(top, METAL[3], x0, BOTTOM, x1, lane[0])
        stubs.append((net, (x0 + x1) / 2))
    x0 = centre + RESISTOR_X["gate"] + MAIN_OFF_STUB
    stack(top, 1, 3, x0, MAIN_OFF_LANE[0], x0 + STUB, MAIN_OFF_LANE[1])
    box(top, METAL[3], x0, BOTTOM, x0 + STUB, MAIN_OFF_LANE[0])
    stubs.append(("main_off", x0 + STUB / 2))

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
    gate_left, gate_right = runs(fingers, "gate")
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
    labels += [(name, 3, x, BOTTOM + 0.3) for name, x in stubs]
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
