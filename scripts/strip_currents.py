#!/usr/bin/env python3
"""Current in the metal strips of the drawn core, from its GDS and a probed rf run."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice_log import SpiceLogError, read_figures, run_ngspice  # noqa: E402

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25)}

# SG13G2 Process Specification, section 2.15, for 11 years at 105 C, in mA
CONTACT_LIMIT = 0.3
VIA_LIMIT = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4}

# sheet resistance in ohm, section 2.13: typical, which sets how stacked layers share a
# current, and largest, which with the smallest via resistance of section 2.14 crowds a
# line's current into its nearest vias the most
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018}
SHEET_MAX = {1: 0.135, 2: 0.103, 3: 0.103, 4: 0.103, 5: 0.103, 6: 0.021}
VIA_OHM = {1: 5.0, 2: 5.0, 3: 5.0, 4: 5.0, 5: 1.0}

# wider metal that a strip runs into takes its current as if through a short
JOIN_SIEMENS = 1e6

# a Via1 column lands on a finger where the metal2 across it is narrower than this
FINGER_WIDTH = 1.0

# probe name: model, gate net, the terminal's net, and a net that must be on the other terminal
PROBES = {
    "m1n_d": ("sg13_lv_nmos", "in", "xdrv_x1", None),
    "m1n_s": ("sg13_lv_nmos", "in", "vss", None),
    "m1p_d": ("sg13_lv_pmos", "in", "xdrv_x1", None),
    "m1p_s": ("sg13_lv_pmos", "in", "xdrv_vfront", None),
    "m2n_d": ("sg13_lv_nmos", "xdrv_x1b", "xdrv_x2", None),
    "m2n_s": ("sg13_lv_nmos", "xdrv_x1b", "vss", None),
    "m2p_d": ("sg13_lv_pmos", "xdrv_x1b", "xdrv_x2", None),
    "m2p_s": ("sg13_lv_pmos", "xdrv_x1b", "xdrv_vfront", None),
    "m3n_d": ("sg13_lv_nmos", "xdrv_x2", "xdrv_x3", None),
    "m3n_s": ("sg13_lv_nmos", "xdrv_x2", "vss", None),
    "m3p_d": ("sg13_lv_pmos", "xdrv_x2", "xdrv_x3", None),
    "m3p_s": ("sg13_lv_pmos", "xdrv_x2", "xdrv_vdrv", None),
    "hdr": ("sg13_lv_pmos", "xdrv_drv_off", "vdd", "xdrv_vdrv"),
    "hdr2": ("sg13_lv_pmos", "xdrv_drv_off", "vdd", "xdrv_vfront"),
    "out_g": ("sg13_hv_nmos", "gate", "gate", None),
    "out_d": ("sg13_hv_nmos", "gate", "drain", None),
    "out_s": ("sg13_hv_nmos", "gate", "vss", None),
}
STATISTICS = ("mean", "peak", "rms")


class CheckError(RuntimeError):
    pass


def metal_limit(level, width):
    """Largest current in mA that a line of this width may carry, section 2.15."""
    if level == 1:
        if width < 0.16 - 1e-6:
            raise CheckError(f"Metal1 {width:.3f} um is below the kit's minimum width")
        return 0.36 if width <= 0.36 + 1e-6 else 1.0 * width
    if level == 6:
        return 15.0 * width
    if width < 0.2 - 1e-6:
        raise CheckError(f"Metal{level} {width:.3f} um is below the kit's minimum width")
    return 0.6 if width <= 0.3 + 1e-6 else 2.0 * width


# a line drained by vias

def profile(injections, exits, segment_ohm):
    """Currents along a line fed at points and drained through conductances to a quiet plane.

    injections is a list of (position, current) and exits a list of (position, siemens).
    segment_ohm(start, end) is the line's resistance between two positions. Returns
    (start, end, current) for each stretch between nodes, positive toward larger positions,
    and the current through the exits at each position."""
    if not exits:
        raise CheckError("no exit on the line: its current has nowhere to go")
    nodes = sorted({round(place, 6) for place, _ in injections} | {round(place, 6) for place, _ in exits})
    index = {place: number for number, place in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size))
    source = np.zeros(size)
    for place, amount in injections:
        source[index[round(place, 6)]] += amount
    drain = np.zeros(size)
    for place, siemens in exits:
        drain[index[round(place, 6)]] += siemens
    matrix[np.arange(size), np.arange(size)] += drain
    conductance = [1 / segment_ohm(a, b) for a, b in zip(nodes, nodes[1:])]
    for number, siemens in enumerate(conductance):
        matrix[number, number] += siemens
        matrix[number + 1, number + 1] += siemens
        matrix[number, number + 1] -= siemens
        matrix[number + 1, number] -= siemens
    voltage = np.linalg.solve(matrix, source)
    stretches = [(a, b, (voltage[number] - voltage[number + 1]) * conductance[number])
                 for number, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    through = {place: voltage[index[place]] * siemens for place, siemens in
               ((place, drain[index[place]]) for place in nodes) if siemens > 0}
    return stretches, through


def uniform(level, width):
    return lambda a, b: SHEET_MAX[level] * (b - a) / width


def via_exits(positions, level):
    """Vias grouped by position along the line, each through the kit's lowest via resistance."""
    counts = {}
    for place in positions:
        counts[round(place, 3)] = counts.get(round(place, 3), 0) + 1
    return [(place, count / VIA_OHM[level]) for place, count in counts.items()]


# gds

def rectangle(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


def extent(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


class Layout:
    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        if top not in cells:
            raise CheckError(f"{path} has no cell {top}")
        self.path, self.cells, self.top = path, cells, cells[top]
        self.merged, self.shapes = {}, {}

    def polygons(self, layer):
        if layer not in self.shapes:
            self.shapes[layer] = self.top.get_polygons(layer=layer[0], datatype=layer[1])
        return self.shapes[layer]

    def metal(self, level):
        if level not in self.merged:
            shapes = self.polygons(METAL[level])
            if not shapes:
                raise CheckError(f"{self.path}: no Metal{level} shapes")
            # shapes that only share an edge stay apart in a plain union, so grow them by half a
            # nanometre first
            self.merged[level] = gdstk.offset(shapes, 0.0005, join="miter", use_union=True)
        return self.merged[level]

    def vias(self, level):
        shapes = self.polygons(VIA[level])
        if not shapes:
            raise CheckError(f"{self.path}: no Via{level} shapes")
        return [centre(shape) for shape in shapes]

    def placements(self, name, cell=None, origin=(0.0, 0.0)):
        """Origins of every placement of a cell below the top, unrotated."""
        cell = cell or self.top
        found = []
        for reference in cell.references:
            child = reference.cell if isinstance(reference.cell, gdstk.Cell) else self.cells[reference.cell]
            at = (origin[0] + reference.origin[0], origin[1] + reference.origin[1])
            if child.name == name:
                if reference.rotation or reference.x_reflection or reference.magnification != 1:
                    raise CheckError(f"{name} is placed turned or scaled")
                found.append(at)
            elif not reference.rotation:
                found += self.placements(name, child, at)
        return found

    def labels(self, text, level):
        layer, texttype = TEXT[level]
        return [tuple(label.origin) for label in self.top.get_labels(depth=None)
                if label.text == text and (label.layer, label.texttype) == (layer, texttype)]


def containing(polygons, point):
    found = [polygon for polygon in polygons if polygon.contain(point)]
    if not found:
        raise CheckError(f"no shape at {point[0]:.3f}, {point[1]:.3f}")
    return found[0]


def clip(polygon, box):
    return gdstk.boolean([polygon], [rectangle(*box)], "and")


def interval_across(pieces, axis, at, point):
    """The run of metal through point across a line along axis, at position at, or None."""
    if axis == "x":
        cut = gdstk.boolean(pieces, [rectangle(at - 0.001, point - 50, at + 0.001, point + 50)], "and")
        spans = [(extent([piece])[1], extent([piece])[3]) for piece in cut]
    else:
        cut = gdstk.boolean(pieces, [rectangle(point - 50, at - 0.001, point + 50, at + 0.001)], "and")
        spans = [(extent([piece])[0], extent([piece])[2]) for piece in cut]
    spans = [span for span in spans if span[0] - 1e-6 <= point <= span[1] + 1e-6]
    return spans[0] if spans else None


def run_across(pieces, axis, at, point):
    """Width of the metal through point across a line along axis, at position at."""
    found = interval_across(pieces, axis, at, point)
    return found[1] - found[0] if found else 0.0


# elements

class Element:
    """One computed element: the largest current in one layer's cross-section, or a via or contact."""

    def __init__(self, name, kind, width, fraction, probe, count=1, level=1):
        self.name, self.kind, self.width = name, kind, width
        self.fraction, self.probe, self.count, self.level = fraction, probe, count, level

    def limit(self):
        if self.kind == "contact":
            return CONTACT_LIMIT
        if self.kind.startswith("via"):
            return VIA_LIMIT[self.level]
        return metal_limit(self.level, self.width)


def device(layout, cell):
    """Activ box, poly fingers, merged Metal1 strips and contacts of a MOS cell, in its own frame."""
    if cell not in layout.cells:
        raise CheckError(f"{layout.path} has no cell {cell}")
    shapes = layout.cells[cell].polygons
    activ = max((p.bounding_box() for p in shapes if (p.layer, p.datatype) == ACTIV),
                key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]), default=None)
    if activ is None:
        raise CheckError(f"{cell} has no Activ")
    polys = sorted(extent([p]) for p in gdstk.boolean([p for p in shapes if (p.layer, p.datatype) == POLY], [], "or"))
    polys = [p for p in polys if p[0] >= activ[0][0] - 1e-6 and p[2] <= activ[1][0] + 1e-6]
    strips = sorted(extent([p]) for p in gdstk.boolean(
        [p for p in shapes if (p.layer, p.datatype) == METAL[1]], [], "or"))
    contacts = [centre(p) for p in shapes if (p.layer, p.datatype) == CONT]
    if not polys or not strips or not contacts:
        raise CheckError(f"{cell} has no fingers, strips or contacts")
    return activ, polys, strips, contacts


def placed_fingers(layout, cell, gate=None):
    """For each placement: origin, strip centres and the fingers that carry the device's current.

    gate, a merged Metal1 polygon, keeps only the fingers whose gate contact lies on it."""
    activ, polys, strips, _ = device(layout, cell)
    top_contacts = [centre(p) for p in layout.polygons(CONT)]
    placed = []
    for x, y in layout.placements(cell):
        y0, y1 = y + activ[0][1], y + activ[1][1]
        centres = [x + (strip[0] + strip[2]) / 2 for strip in strips]
        nearby = [(cx, cy) for cx, cy in top_contacts if x + activ[0][0] - 1 <= cx <= x + activ[1][0] + 1
                  and (y0 - 2 <= cy < y0 or y1 < cy <= y1 + 2)]
        owned = []
        for poly in polys:
            left, right = x + poly[0], x + poly[2]
            if gate is None or any(left <= cx <= right and gate.contain((cx, cy)) for cx, cy in nearby):
                owned.append((left, right))
        adjacent = [sum(1 for left, right in owned if neighbours(centres, left, right, xc)) for xc in centres]
        placed.append(((x, y), (y0, y1), centres, adjacent))
    total = sum(sum(adjacent) for *_, adjacent in placed) / 2
    if not total:
        raise CheckError(f"no finger of {cell} carries the probed current")
    return placed, total


def strip_elements(layout, cell, probe, gate=None, name=None):
    """Metal1, contacts and Via1 of every source and drain strip of a placed MOS cell.

    An element's fraction is its largest current over the device's terminal current."""
    name = name or cell
    _, _, _, contacts = device(layout, cell)
    placed, total = placed_fingers(layout, cell, gate)
    elements = []
    for (x, y), span, centres, adjacent in placed:
        for xc, fingers in zip(centres, adjacent):
            if not fingers:
                continue
            fed = [y + b for a, b in contacts if abs(x + a - xc) < 0.08 and span[0] <= y + b <= span[1]]
            elements += column(layout, f"{name} strip at x = {xc:.2f}", xc, span, fed, fingers, probe)
    for element in elements:
        element.fraction /= total
    return elements


def neighbours(centres, left, right, xc):
    """Whether the strip at xc is the nearest one on either side of a finger."""
    before = [c for c in centres if c < left]
    after = [c for c in centres if c > right]
    return (before and xc == max(before)) or (after and xc == min(after))


def column(layout, name, xc, span, fed, fingers, probe):
    """A vertical strip fed by its contacts, drained by its Via1 and by wider metal it joins."""
    metal = containing(layout.metal(1), (xc, (span[0] + span[1]) / 2))
    width = run_across([metal], "y", (span[0] + span[1]) / 2, xc)
    band = clip(metal, (xc - width / 2 + 0.001, span[0] - 30, xc + width / 2 - 0.001, span[1] + 30))
    piece = [p for p in band if p.contain((xc, (span[0] + span[1]) / 2))][0]
    _, low, _, high = extent([piece])

    # wider metal that the strip runs into is an exit at the edge nearest the device
    joins = []
    own = rectangle(xc - width / 2 - 0.003, low, xc + width / 2 + 0.003, high)
    aside = gdstk.boolean(clip(metal, (xc - 3, low, xc + 3, high)), [own], "not")
    edge = rectangle(xc - width / 2 - 0.006, low, xc + width / 2 + 0.006, high)
    for shape in aside:
        touch = gdstk.boolean([shape], [edge], "and")
        if not touch:
            continue
        _, y0, _, y1 = extent(touch)
        joins.append(y1 if y1 <= span[0] + 1e-6 else y0 if y0 >= span[1] - 1e-6 else (y0 + y1) / 2)
    exits = [cy for cx, cy in layout.vias(1) if abs(cx - xc) < width / 2 and low <= cy <= high]
    if not fed:
        raise CheckError(f"{name}: no contact")
    share = fingers / len(fed)
    vias = via_exits(exits, 1)
    stretches, through = profile([(cy, share) for cy in fed], vias + [(y, JOIN_SIEMENS) for y in joins],
                                 uniform(1, width))
    worst = max((abs(current) for _, _, current in stretches), default=0.0)
    per_via = {round(place, 6): siemens * VIA_OHM[1] for place, siemens in vias}
    via_worst = max((current / per_via[place] for place, current in through.items() if place in per_via),
                    default=0.0)
    landed = [(place, current) for place, current in through.items() if place in per_via]
    return [Element(name, "metal", width, worst, probe),
            Element(name, "contact", 0.16, share, probe, count=len(fed)),
            Element(name, "via", 0.19, via_worst, probe, count=len(exits), level=1)] + \
        finger(layout, name, xc, landed, probe)


def finger(layout, name, xc, landed, probe):
    """The stack of narrow metal over a strip that takes its Via1 current on to a plate or up.

    The stacked levels are stitched along their length, so they act as one line whose
    levels share the current in proportion to width over sheet resistance. Nothing is
    returned where the vias land on a plate rather than on a finger."""
    if not landed:
        return []
    y = landed[len(landed) // 2][0]
    levels, widths, exits = [], {}, []
    for level in (2, 3, 4, 5):
        width = run_across(layout.metal(level), "y", y, xc)
        if not 0 < width < FINGER_WIDTH:
            break
        levels.append(level)
        widths[level] = width
        metal = containing(layout.metal(level), (xc, y))
        band = clip(metal, (xc - width / 2 + 0.001, y - 30, xc + width / 2 - 0.001, y + 30))
        piece = [p for p in band if p.contain((xc, y))][0]
        _, low, _, high = extent([piece])
        own = rectangle(xc - width / 2 - 0.003, low - 0.01, xc + width / 2 + 0.003, high + 0.01)
        for shape in gdstk.boolean(clip(metal, (xc - 5, low - 0.01, xc + 5, high + 0.01)), [own], "not"):
            _, y0, _, y1 = extent([shape])
            place = y1 if y1 <= low + 0.02 else y0 if y0 >= high - 0.02 else (y0 + y1) / 2
            exits.append((place, JOIN_SIEMENS))
        top = (low, high)
    if not levels:
        return []
    up = levels[-1]
    if up < 5:
        exits += via_exits([cy for cx, cy in layout.vias(up) if abs(cx - xc) < widths[up] / 2
                            and top[0] <= cy <= top[1]], up)
    if not exits:
        raise CheckError(f"{name}: its Metal{levels[0]} finger leads nowhere")
    conductance = {level: widths[level] / SHEET_MAX[level] for level in levels}
    total = sum(conductance.values())
    stretches, _ = profile(landed, exits, lambda a, b: (b - a) / total)
    worst = max(abs(current) for _, _, current in stretches)
    return [Element(name, "metal", widths[level], worst * conductance[level] / total, probe, level=level)
            for level in levels]


def line_elements(layout, name, level, point, axis, injections, exit_level, probe, bounds=None):
    """A straight line of one layer through point, along axis, fed at points and drained by vias."""
    metal = containing(layout.metal(level), point)
    along, across = (0, 1) if axis == "x" else (1, 0)
    low, high = bounds or (-math.inf, math.inf)
    positions = [via[along] for via in layout.vias(exit_level)
                 if metal.contain(via) and low <= via[along] <= high]
    vias = via_exits(positions, exit_level)
    widths = {}

    def width(a, b):
        if (a, b) not in widths:
            widths[a, b] = min(run_across([metal], axis, a + (b - a) * share, point[across])
                               for share in (0.25, 0.5, 0.75))
            if widths[a, b] <= 0:
                raise CheckError(f"{name}: the line breaks between {a:.3f} and {b:.3f}")
        return widths[a, b]

    stretches, through = profile(injections, vias, lambda a, b: SHEET_MAX[level] * (b - a) / width(a, b))
    worst = max(stretches, key=lambda stretch: abs(stretch[2]) / metal_limit(level, width(*stretch[:2])))
    per_via = {round(place, 6): siemens * VIA_OHM[exit_level] for place, siemens in vias}
    via_worst = max(current / per_via[place] for place, current in through.items())
    return [Element(name, "metal", width(*worst[:2]), abs(worst[2]), probe, level=level),
            Element(name, "via", 0.19, via_worst, probe, count=len(positions), level=exit_level)], through


def tie_elements(layout, name, tie_cell, header_cells):
    """An n-well tie strip fed by the source strips of the header rows that join it."""
    elements = []
    ties = layout.placements(tie_cell)
    if not ties:
        raise CheckError(f"{layout.path} has no {tie_cell}")
    tie_metal = [extent([p]) for p in layout.cells[tie_cell].polygons if (p.layer, p.datatype) == METAL[1]]
    for x, y in sorted(ties, key=lambda at: at[1]):
        mid = y + (tie_metal[0][1] + tie_metal[0][3]) / 2
        point = (x + tie_metal[0][0] + 0.5, mid)
        metal = containing(layout.metal(1), point)
        injections = []
        for cell, probe in header_cells:
            _, polys, strips, _ = device(layout, cell)
            fingers = len(layout.placements(cell)) * len(polys)
            for hx, hy in layout.placements(cell):
                for strip in strips:
                    xc, yc = hx + (strip[0] + strip[2]) / 2, hy + (strip[1] + strip[3]) / 2
                    if not metal.contain((xc, yc)):
                        continue
                    centres = [hx + (other[0] + other[2]) / 2 for other in strips]
                    adjacent = sum(1 for p in polys if neighbours(centres, hx + p[0], hx + p[2], xc))
                    injections.append((xc, adjacent / fingers, probe))
        probes = {probe for _, _, probe in injections}
        if not probes:
            continue
        for probe in sorted(probes):
            fed = [(place, amount) for place, amount, which in injections if which == probe]
            label = f"{name} at y = {mid:.2f}, {probe}"
            found, _ = line_elements(layout, label, 1, point, "x", fed, 1, probe)
            elements += found
    if not elements:
        raise CheckError(f"no header source joins an n-well tie strip of {tie_cell}")
    return elements


def gate_bus_elements(layout, probe):
    """Each half of pa_out's gate bus, fed at its gate contacts, and the strap under it."""
    labels = layout.labels("gate", 1)
    if len(labels) != 2:
        raise CheckError(f"{layout.path}: expected a Metal1 gate label at each end of the gate bus, found {len(labels)}")
    gate = containing(layout.metal(1), labels[0])
    spans = []
    for x, y in labels:
        cut = gdstk.boolean([gate], [rectangle(x - 200, y - 0.001, x + 200, y + 0.001)], "and")
        span = [extent([piece]) for piece in cut if extent([piece])[0] <= x <= extent([piece])[2]][0]
        height = run_across([gate], "x", x, y)
        spans.append((x, y, span[0], span[2], height))
    contacts = [(cx, cy) for cx, cy in (centre(p) for p in layout.polygons(CONT))
                if any(a <= cx <= b and abs(cy - y) < h / 2 for _, y, a, b, h in spans) and gate.contain((cx, cy))]
    if not contacts:
        raise CheckError("no gate contact under the gate bus")
    elements = []
    for x, y, a, b, _ in sorted(spans):
        side = "left" if x == min(span[0] for span in spans) else "right"
        fed = [(cx, 1 / len(contacts)) for cx, cy in contacts if a <= cx <= b]
        found, through = line_elements(layout, f"pa_out gate bus, {side} half", 1, (x, y), "x", fed, 1,
                                       probe, bounds=(a, b))
        elements += found

        # the strap takes what leaves through the bus's Via1, stacked layers share it evenly
        vias = [(cx, cy) for cx, cy in layout.vias(1) if a <= cx <= b and abs(cy - y) < 0.3]
        if not vias:
            continue
        under = min(vias, key=lambda via: abs(via[0] - (a + b) / 2))
        levels = [level for level in (2, 3, 4, 5)
                  if any(shape.contain(under) for shape in layout.metal(level))]
        strap = containing(layout.metal(2), under)
        _, sy0, _, sy1 = extent([strap])
        point = (under[0], (sy0 + sy1) / 2)
        fed = list(through.items())
        top = levels[-1]
        strap_elements, _ = line_elements(layout, f"pa_out gate strap, {side} half", 2, point, "x", fed, top,
                                          probe, bounds=(a - 5, b + 5))
        metal, via = strap_elements
        for level in levels:
            share = Element(metal.name, "metal", metal.width, metal.fraction / len(levels), probe, level=level)
            elements.append(share)
        elements.append(via)
    return elements


def vss_bus_elements(layout, cell, gate, probe):
    """pa_out's vss bus, fed by the source strips that run into it and drained at the vss ports.

    Its stacked layers share the current in proportion to their width over sheet resistance."""
    placed, total = placed_fingers(layout, cell, gate)
    fed, bus = [], None
    for _, (_, y1), centres, adjacent in placed:
        for xc, fingers in zip(centres, adjacent):
            shapes = [shape for shape in layout.metal(1) if shape.contain((xc, y1 + 0.15))]
            if fingers and shapes:
                fed.append((xc, fingers / total))
                bus = shapes[0]
    if bus is None:
        raise CheckError(f"no source strip of {cell} runs into a Metal1 vss bus")
    x_mid = (min(x for x, _ in fed) + max(x for x, _ in fed)) / 2
    y_top = placed[0][1][1]
    low, high = interval_across([bus], "x", x_mid, y_top + 0.5)
    y_mid = (low + high) / 2
    ports = [x for x, y in layout.labels("vss", 3) if layout_contains(layout, 3, (x, y), (x_mid, y_mid))]
    if not ports:
        raise CheckError("no vss port on the vss bus")
    widths = {level: run_across(layout.metal(level), "x", x_mid, y_mid) for level in (1, 2, 3, 4, 5)}
    widths = {level: width for level, width in widths.items() if width > 0}
    conductance = {level: width / SHEET[level] for level, width in widths.items()}
    stretches, _ = profile(fed, [(x, JOIN_SIEMENS) for x in ports], uniform(1, 1.0))
    worst = max(abs(current) for _, _, current in stretches)
    return [Element(f"pa_out vss bus, Metal{level} share", "metal", widths[level],
                    worst * conductance[level] / sum(conductance.values()), probe, level=level)
            for level in sorted(widths)]


def layout_contains(layout, level, point, other):
    shape = [s for s in layout.metal(level) if s.contain(point)]
    return bool(shape) and shape[0].contain(other)


# the elements of the drawn core

DRIVER_STAGES = [
    ("pa_driver_nmos_4p5x2_l0p13", "m1n", "pa_driver input stage NMOS"),
    ("pa_driver_pmos_4p5x4_l0p13", "m1p", "pa_driver input stage PMOS"),
    ("pa_driver_nmos_5p6x4_l0p13", "m2n", "pa_driver middle stage NMOS"),
    ("pa_driver_pmos_5p44x9_l0p13", "m2p", "pa_driver middle stage PMOS"),
    ("pa_driver_nmos_5x14_l0p13", "m3n", "pa_driver last stage NMOS"),
    ("pa_driver_pmos_5p1x29_l0p13", "m3p", "pa_driver last stage PMOS"),
]
DRIVER_TIE = "pa_driver_ntap1_312"
DRIVER_HEADERS = [("pa_driver_pmos_5x120_l0p2", "hdr"), ("pa_driver_pmos_5x36_l0p2", "hdr2")]
OUTPUT_CELL = "pa_out_nhv108"


def core_elements(layout):
    elements = []
    for cell, probe, name in DRIVER_STAGES:
        elements += strip_elements(layout, cell, probe, name=name)
    elements += tie_elements(layout, "pa_driver n-well tie", DRIVER_TIE, DRIVER_HEADERS)
    labels = layout.labels("gate", 1)
    if not labels:
        raise CheckError(f"{layout.path}: no Metal1 gate label of pa_out")
    gate = containing(layout.metal(1), labels[0])
    elements += strip_elements(layout, OUTPUT_CELL, "out", gate=gate, name="pa_out output")
    elements += gate_bus_elements(layout, "out_g")
    elements += vss_bus_elements(layout, OUTPUT_CELL, gate, "out_s")
    return elements


# probe figures

def read_currents(path):
    """Probe figures of one corner, in mA, as 'name = number' lines with a 'corner = NAME' line."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    text = path.read_text()
    corner = re.search(r"^corner\s*=\s*(\w+)\s*$", text, re.MULTILINE)
    if not corner:
        raise CheckError(f"{path} names no corner")
    names = [f"{probe}_{statistic}" for probe in PROBES for statistic in STATISTICS]
    try:
        figures = read_figures(text, names)
    except SpiceLogError as error:
        raise CheckError(f"{path}: {error}") from error
    for name, value in figures.items():
        if value < 0:
            raise CheckError(f"{path}: {name} is negative, a magnitude is expected")
    return corner.group(1), figures


def worst_currents(paths):
    """For each probe figure, the largest over the corners and the corner it came from."""
    if not paths:
        raise CheckError("no probe figures given")
    worst = {}
    for path in paths:
        corner, figures = read_currents(path)
        for name, value in figures.items():
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, corner)

    # a strip carries its device's drain or source terminal current, whichever is larger
    for device in {name.rsplit("_", 1)[0] for name in PROBES if name[-2:] in ("_d", "_s")}:
        for statistic in STATISTICS:
            worst[f"{device}_{statistic}"] = max(worst[f"{device}_d_{statistic}"], worst[f"{device}_s_{statistic}"])
    return worst


def judge(elements, currents):
    """Rows of the table, the element of each name and kind with the smallest peak margin."""
    rows = {}
    for element in elements:
        probe = element.probe
        mean, mean_corner = currents[f"{probe}_mean"]
        peak, peak_corner = currents[f"{probe}_peak"]
        limit = element.limit()
        row = {"name": element.name.split(" strip at")[0], "kind": element.kind, "level": element.level,
               "width": element.width, "count": element.count, "mean": element.fraction * mean,
               "peak": element.fraction * peak, "limit": limit, "probe": probe,
               "corners": (mean_corner, peak_corner)}
        key = (row["name"], row["kind"], row["level"])
        if key not in rows or row["peak"] / limit > rows[key]["peak"] / rows[key]["limit"]:
            rows[key] = row
    return list(rows.values())


def table(rows):
    lines = ["| Element | Kind | Width (um) | Mean (mA) | Peak (mA) | Limit (mA) | Margin, mean | Margin, peak | Probe |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        kind = {"metal": f"Metal{row['level']}", "contact": "contact", "via": f"Via{row['level']}"}[row["kind"]]
        mean_margin = row["limit"] / row["mean"] if row["mean"] > 0 else math.inf
        peak_margin = row["limit"] / row["peak"] if row["peak"] > 0 else math.inf
        corners = row["corners"][0] if row["corners"][0] == row["corners"][1] else "/".join(row["corners"])
        lines.append(f"| {row['name']} | {kind} | {row['width']:.2f} | {row['mean']:.3f} | {row['peak']:.3f} | "
                     f"{row['limit']:.2f} | {mean_margin:.2f} | {peak_margin:.2f} | {row['probe']}, {corners} |")
    return "\n".join(lines)


def over_at_peak(rows):
    """Rows whose peak current exceeds the limit. Any of them fails the check."""
    if not rows:
        raise CheckError("no element to judge")
    return [row for row in rows if row["peak"] > row["limit"]]


def check(args):
    currents = worst_currents(args.currents)
    layout = Layout(args.gds, args.top)
    rows = judge(core_elements(layout), currents)
    print(table(rows))
    over = over_at_peak(rows)

    # the mean margins are printed for information only
    mean_margin = min(row["limit"] / row["mean"] for row in rows if row["mean"] > 0)
    peak_margin = min(row["limit"] / row["peak"] for row in rows if row["peak"] > 0)
    print(f"worst_mean_margin = {mean_margin:.4f}")
    print(f"worst_peak_margin = {peak_margin:.4f}")
    print(f"elements_over_on_mean = {sum(1 for row in rows if row['mean'] > row['limit'])}")
    print(f"elements_over_at_peak = {len(over)}")
    for row in over:
        kind = {"metal": f"Metal{row['level']}", "contact": "contact", "via": f"Via{row['level']}"}[row["kind"]]
        print(f"over the kit's limit at the peak: {row['name']}, {kind}, {row['peak']:.3f} mA against "
              f"{row['limit']:.2f} mA", file=sys.stderr)
    return 1 if over else 0


# probed rf run

def insert_probes(netlist, cell="pa_core"):
    """The netlist with a 0 V source in series with each probed device terminal of the cell."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    found = {name: 0 for name in PROBES}
    inside, out, sources = False, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword.startswith(".ends") and inside:
            out += sources
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5] in {m for m, *_ in PROBES.values()}:
            nets, new = words[1:5], list(words[1:5])
            for name, (model, gate, net, other) in PROBES.items():
                if words[5] != model or nets[1] != gate:
                    continue
                terminals = [1] if net == gate else [i for i in (0, 2) if nets[i] == net]
                if not terminals or (other and other not in (nets[0], nets[2])):
                    continue
                new[terminals[0]] = f"probe_{name}"
                sources.append(f"vprobe_{name} {net} probe_{name} 0")
                found[name] += 1
            line = " ".join([words[0]] + new + words[5:])
        out.append(line)
    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        raise CheckError("each probe must find exactly one device of " + cell + ": " +
                         ", ".join(f"{name} found {count}" for name, count in wrong.items()))
    return "\n".join(out) + "\n"


def probe_control(deck):
    """The measurement block that replaces the rf bench's own, with its transient and window."""
    control = deck[deck.index(".control"):]
    tran = re.search(r"^tran .*$", control, re.MULTILINE)
    window = re.search(r"from=(\S+) to=(\S+)", control)
    if not tran or not window:
        raise CheckError("the rf bench has no transient or no measurement window")
    block = [".control", "set num_threads=1",
             "save " + " ".join(f"i(v.xcore.vprobe_{name})" for name in PROBES), tran.group(0)]
    span = f"from={window.group(1)} to={window.group(2)}"
    for name in PROBES:
        current = f"i(v.xcore.vprobe_{name})"
        block += [f"meas tran {name}_avg_a avg {current} {span}",
                  f"meas tran {name}_max_a max {current} {span}",
                  f"meas tran {name}_min_a min {current} {span}",
                  f"meas tran {name}_rms_a rms {current} {span}",
                  f"let {name}_mean = 1e3*abs({name}_avg_a)",
                  f"let {name}_peak = 1e3*(abs({name}_max_a) + abs({name}_min_a) + abs(abs({name}_max_a) - abs({name}_min_a)))/2",
                  f"let {name}_rms = 1e3*{name}_rms_a",
                  f"print {name}_mean {name}_peak {name}_rms"]
    return "\n".join(block + [".endc", ".end"]) + "\n"


def probe(args):
    from spice_log import signoff_corner_deck

    out = Path(args.out)
    folder, deck = signoff_corner_deck(args.config, "rf", args.corner, out)
    run = out / args.corner / "probe"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text((out / args.corner / "spice" / ".spiceinit").read_text())
    (run / "cells.spice").write_text(insert_probes((folder / "cells.spice").read_text()))
    names = [f"{name}_{statistic}" for name in PROBES for statistic in STATISTICS]
    try:
        figures = read_figures(run_ngspice("run", deck[:deck.index(".control")] + probe_control(deck), run), names)
    except SpiceLogError as error:
        raise CheckError(f"{run / 'run.log'}: {error}") from error
    lines = [f"corner = {args.corner}"] + [f"{name} = {figures[name]:.6g}" for name in names]
    Path(args.currents).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("probe", help="the rf bench at one corner with the device currents probed")
    run.add_argument("--config", default="signoff/pa.toml")
    run.add_argument("--corner", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--currents", required=True, help="file for the probe figures")
    judged = commands.add_parser("check", help="the elements of the drawn core against the kit's limits")
    judged.add_argument("gds")
    judged.add_argument("--top", default="pa_core")
    judged.add_argument("--currents", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        return probe(args) if args.command == "probe" else check(args)
    except CheckError as error:
        print(f"strip_currents: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
