import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcell  # noqa: E402

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
TEXT = {2: (10, 25), 3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0)}
VIA_SIZE = 0.19
WIRE = 0.21
GRID = 0.005

# devices: name, row, activ left edge, width, length, drain net, gate net
DEVICES = [
    ("xmin", "n", 2.0, 1.0, 0.13, "onb", "bias_on"),
    ("xmcn", "n", 4.0, 2.0, 0.13, "nb", "onb"),
    ("xmcv", "n", 6.0, 4.0, 0.13, "vgb", "onb"),
    ("xmsd", "n", 8.0, 1.0, 0.13, "sense", "onb"),
    ("xmsn", "n", 10.0, 2.0, 1.0, "sense", "nb"),
    ("xmst", "n", 12.5, 4.0, 0.13, "pb", "sense"),
    ("xmip", "p", 2.5, 2.0, 0.13, "onb", "bias_on"),
    ("xmcp", "p", 4.5, 2.0, 0.13, "pb", "bias_on"),
    ("xmsu", "p", 8.5, 0.5, 4.0, "sense", "onb"),
]

# block outline
WIDTH = 15.0
HEIGHT = 18.6

# rows, bottom up
VSS_RAIL = (0.0, 2.4)
PTAP = (0.7, 1.7)
NMOS_TOP = 6.3
PMOS_BOTTOM = 13.8
NTAP = (16.3, 17.3)
VDD_RAIL = (HEIGHT - 2.4, HEIGHT)
PTAP_X = (0.5, WIDTH - 0.5)
NTAP_X = (1.7, WIDTH - 1.7)

# metal3 tracks between the rows: net, bottom, top
TRACKS = [
    ("vgb", 7.2, 8.2),
    ("nb", 8.5, 9.5),
    ("pb", 9.8, 10.8),
    ("onb", 11.1, 11.5),
    ("sense", 11.8, 12.2),
    ("bias_on", 12.5, 13.0),
]
PORT_TRACKS = ("nb", "pb", "vgb")


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y):
    half = VIA_SIZE / 2
    box(cell, VIA[level], x - half, y - half, x + half, y + half)


def via_row(cell, level, x0, x1, y):
    count = int((x1 - x0 - VIA_SIZE) / 0.48) + 1
    start = (x0 + x1) / 2 - 0.48 * (count - 1) / 2
    for index in range(count):
        via(cell, level, start + 0.48 * index, y)


def strips(cell):
    """Centres of the merged Metal1 strips of a placed PCell, left to right."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == METAL[1]]
    boxes = [p.bounding_box() for p in gdstk.boolean(shapes, [], "or")]
    return sorted((b[0][0] + b[1][0]) / 2 for b in boxes)


class Device:
    def __init__(self, top, out_dir, name, row, x, width, length, drain, gate):
        kind = "nmos" if row == "n" else "pmos"
        cell = pcell.make(kind, f"pa_startup_{name}", out_dir,
                          w=f"{width}e-6", l=f"{length}e-6", ng="1")
        y = NMOS_TOP - width if row == "n" else PMOS_BOTTOM
        top.add(gdstk.Reference(cell, (x, y)))
        self.row = row
        self.x, self.y0, self.y1 = x, y, y + width
        self.length = length
        self.drain, self.gate = drain, gate
        self.source_x, self.drain_x = (x + centre for centre in strips(cell))

    @property
    def channel_edge(self):
        return self.y1 if self.row == "n" else self.y0

    def toward_channel(self, distance):
        return self.channel_edge + distance if self.row == "n" else self.channel_edge - distance


def build(out):
    top = gdstk.Cell("pa_startup")
    cells_dir = Path(out).parent / "cells_pa_startup"
    devices = [Device(top, cells_dir, *spec) for spec in DEVICES]
    tracks = {net: (bottom, top_y) for net, bottom, top_y in TRACKS}
    verticals = []

    for device in devices:
        # strips widened to 0.21 um
        for x in (device.source_x, device.drain_x):
            box(top, METAL[1], x - WIRE / 2, device.y0, x + WIRE / 2, device.y1)

        # source strip into its tap row
        if device.row == "n":
            box(top, METAL[1], device.source_x - WIRE / 2, PTAP[1] - 0.5,
                device.source_x + WIRE / 2, device.y0)
        else:
            box(top, METAL[1], device.source_x - WIRE / 2, device.y1,
                device.source_x + WIRE / 2, NTAP[0] + 0.5)

        # gate contact beside the finger, over the source side, toward the channel
        finger = (device.x + 0.34, device.x + 0.34 + device.length)
        pad_low, pad_high = sorted((device.toward_channel(0.2), device.toward_channel(0.5)))
        box(top, POLY, finger[0], min(device.channel_edge, pad_low),
            finger[1], max(device.channel_edge, pad_high))
        box(top, POLY, device.x - 0.02, pad_low, finger[0] + 0.13, pad_high)
        contact_x = device.x + 0.13
        middle = (pad_low + pad_high) / 2
        box(top, CONT, contact_x - 0.08, middle - 0.08, contact_x + 0.08, middle + 0.08)
        gate_x = device.x - 0.3
        box(top, METAL[1], gate_x - 0.145, pad_low, contact_x + 0.13, pad_high)
        via(top, 1, gate_x, middle)
        verticals.append((device.gate, gate_x, middle))

        # drain via1 at the channel end of its strip
        drain_y = device.toward_channel(-0.2)
        via(top, 1, device.drain_x, drain_y)
        verticals.append((device.drain, device.drain_x, drain_y))

    # metal2 from each via1 to its net's track, via2 on the track
    reach = {}
    for net, x, y in verticals:
        bottom, top_y = tracks[net]
        track_y = (bottom + top_y) / 2
        low, high = sorted((y, track_y))
        box(top, METAL[2], x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
        via(top, 2, x, track_y)
        span = reach.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
    check_spacing([(net, x, y, tracks[net]) for net, x, y in verticals])

    # tracks, the port nets run out to the left-hand edge and bias_on to the right-hand edge
    for net, (bottom, top_y) in tracks.items():
        x0, x1 = reach[net][0] - 0.3, reach[net][1] + 0.3
        if net in PORT_TRACKS:
            x0 = 0.0
        if net == "bias_on":
            x1 = WIDTH
        box(top, METAL[3], x0, bottom, x1, top_y)

    # substrate tie under the nmos row, n-well tie over the pmos row
    for kind, name, (x0, x1), (y0, y1) in (("ptap1", "ptap", PTAP_X, PTAP),
                                          ("ntap1", "ntap", NTAP_X, NTAP)):
        tie = pcell.make(kind, f"pa_startup_{name}", cells_dir,
                         w=f"{x1 - x0:.2f}e-6", l=f"{y1 - y0:.2f}e-6")
        top.add(gdstk.Reference(tie, (x0, y0)))
        via_row(top, 1, x0 + 0.3, x1 - 0.3, (y0 + y1) / 2)

    # the n-well runs 1.3 um past the tap's activ, because a buried layer derived from a wide
    # well that only partly covers the tap's own fails NBL.a
    box(top, NWELL, NTAP_X[0] - 1.3, PMOS_BOTTOM - 0.4, NTAP_X[1] + 1.3, NTAP[1] + 1.3)

    # supply rails over the ties
    box(top, METAL[2], 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box(top, METAL[2], 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])

    # ports
    labels = [("vss", 2, 0.5, sum(VSS_RAIL) / 2), ("vdd", 2, 0.5, sum(VDD_RAIL) / 2)]
    labels += [(net, 3, 0.5, sum(tracks[net]) / 2) for net in PORT_TRACKS]
    labels.append(("bias_on", 3, WIDTH - 0.5, sum(tracks["bias_on"]) / 2))
    for text, level, x, y in labels:
        layer, texttype = TEXT[level]
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    library = gdstk.Library("pa_startup", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def check_spacing(verticals):
    """Metal2 of different nets must keep 0.21 um apart where their spans overlap."""
    spans = []
    for net, x, y, (bottom, top_y) in verticals:
        track_y = (bottom + top_y) / 2
        spans.append((net, x, min(y, track_y) - 0.145, max(y, track_y) + 0.145))
    for index, (net, x, low, high) in enumerate(spans):
        for other, x2, low2, high2 in spans[index + 1:]:
            if other == net or high < low2 - 0.21 or high2 < low - 0.21:
                continue
            if abs(x - x2) < WIRE + 0.21:
                raise SystemExit(f"metal2 of {net} and {other} too close at x = {x:.3f}, {x2:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    build(args.out)


if __name__ == "__main__":
    main()
