import argparse
import itertools
from pathlib import Path

import gdstk

BLOCKS = ("pa_driver", "pa_out", "pa_bias", "pa_startup")

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT = {level: (layer, 25) for level, (layer, _) in METAL.items()}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
GRID = 0.005

# nets from the driver's right edge to pa_out's bottom edge, with the driver port's metal
SLICE_FEEDS = {"out_a": ("gate_a", 4), "out_b": ("gate_b", 4), "out_c": ("gate_c", 4), "main_off": ("main_off", 4),
               "vgb": ("vgb", 3), "vgb_m": ("vgb_m", 3), "vgb_a": ("vgb_a", 3), "vgb_b": ("vgb_b", 3),
               "vgb_c": ("vgb_c", 3)}
SLICE_ENABLES = ("slice_on3", "slice_on2", "slice_on1", "slice_on0")

# widths, um
GATE_WIRE = 6.0
GATE_PAD = (5.0, 3.5)
GATE_STUB = 3.4
WIRE = 1.0
WIRE_PITCH = 1.8
SPINE = 8.0
VDD_SPINE = 3.0
VDD_STRAP = 13.0
VDD_LINK = 2.0
RAIL = 4.2
RISER = 5.0
START_VSS = 2.0

# 2 mA/um for the slices' peak gate currents, 2.9 mA for a and b and 6.2 mA for c in a probed copy of
# the rf_l2 bench at ff_cold on the merged extraction
RF_WIRE = {"out_a": 3.0, "out_b": 3.0, "out_c": 4.0}

# spaces, um
TOP_SPACE = 1.7
BAND_GAP = 1.0
FEED_GAP = 1.0
RF_SPACE = 1.2
BLOCK_GAP = 12.0
KICK_OFFSET = 3.0


def snap(value):
    return round(value / GRID) * GRID


def extent(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    if not boxes:
        return None
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Port:
    # one labelled shape of a placed block, in core coordinates
    def __init__(self, block, text, point, polygon):
        self.block, self.text = block, text
        self.local, self.polygon = point, polygon

    @property
    def point(self):
        return self.local[0] + self.block.x, self.local[1] + self.block.y

    @property
    def bbox(self):
        return self.block.shift(extent([self.polygon]))

    def part(self, x0, y0, x1, y1):
        """Extent of the shape inside a window, or None."""
        window = gdstk.rectangle(*self.block.unshift((x0, y0, x1, y1)))
        found = extent(gdstk.boolean([self.polygon], [window], "and"))
        return self.block.shift(found) if found else None

    def touches(self, edge):
        side = {"left": 0, "bottom": 1, "right": 2, "top": 3}[edge]
        return abs(self.bbox[side] - self.block.bbox[side]) < 0.01

    def end(self, edge):
        """Where a stub meets the block's outline, its last 0.5 um."""
        x0, y0, x1, y1 = self.bbox
        bx0, by0, bx1, by1 = self.block.bbox
        window = {"top": (x0, by1 - 0.5, x1, by1), "bottom": (x0, by0, x1, by0 + 0.5),
                  "left": (bx0, y0, bx0 + 0.5, y1), "right": (bx1 - 0.5, y0, bx1, y1)}[edge]
        found = self.part(*window)
        if found is None:
            raise SystemExit(f"{self.block.path}: {self.text} does not reach the block's {edge} edge")
        return found


class Block:
    def __init__(self, folder, name):
        self.path = Path(folder) / f"{name}.gds"
        if not self.path.is_file():
            raise SystemExit(f"{self.path} is missing; make gds-{name} draws it")
        tops = [cell for cell in gdstk.read_gds(str(self.path)).top_level() if cell.name == name]
        if not tops:
            raise SystemExit(f"{self.path} has no top cell named {name}")
        self.name, self.cell = name, tops[0]
        self.x = self.y = 0.0
        self.merged = {}

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)

    def shift(self, box):
        return box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y

    def unshift(self, box):
        return (box[0] - self.x, box[1] - self.y), (box[2] - self.x, box[3] - self.y)

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.shift((x0, y0, x1, y1))

    def metal(self, level):
        if level not in self.merged:
            layer, datatype = METAL[level]
            shapes = self.cell.get_polygons(layer=layer, datatype=datatype)
            self.merged[level] = gdstk.boolean(shapes, [], "or")
        return self.merged[level]

    def inside(self, level, box):
        """Extent of the block's own metal inside a window, or None."""
        window = gdstk.rectangle(*self.unshift(box))
        found = extent(gdstk.boolean(self.metal(level), [window], "and"))
        return self.shift(found) if found else None

    def ports(self, text, level):
        found = []
        for label in self.cell.labels:
            if label.text != text or (label.layer, label.texttype) != TEXT[level]:
                continue
            shapes = [shape for shape in self.metal(level) if shape.contain(label.origin)]
            if not shapes:
                raise SystemExit(f"{self.path}: label {text} at {label.origin} is on no Metal{level}")
            found.append(Port(self, text, tuple(label.origin), shapes[0]))
        if not found:
            raise SystemExit(f"{self.path}: no {text} label on Metal{level}, which the core wires to")
        return found

    def port(self, text, level, edge=None):
        """The one port of that name, or of several the one nearest the given edge."""
        ports = self.ports(text, level)
        if edge:
            side = {"left": 0, "bottom": 1, "right": 2, "top": 3}[edge]
            sign = 1 if side < 2 else -1
            return min(ports, key=lambda port: sign * port.bbox[side])
        if len(ports) != 1:
            raise SystemExit(f"{self.path}: expected one {text} on Metal{level}, found {len(ports)}")
        return ports[0]


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def vias(self, level, x0, y0, x1, y1):
        size, space, inset = (0.42, 0.42, 0.42) if level == 5 else (0.19, 0.29, 0.05)
        columns = int((x1 - x0 - 2 * inset + space + 1e-6) // (size + space))
        rows = int((y1 - y0 - 2 * inset + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for via{level} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def label(self, text, level, x, y):
        layer, texttype = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def lead(self, end, edge, level=3):
        """Carry a stub 0.5 um past the outline at its own width; return where a wire starts."""
        x0, y0, x1, y1 = end
        if edge in ("top", "bottom"):
            y = y1 if edge == "top" else y0
            step = 0.5 if edge == "top" else -0.5
            self.metal(level, x0, y - step, x1, y + step)
            return (x0 + x1) / 2, y + step
        x = x1 if edge == "right" else x0
        step = 0.5 if edge == "right" else -0.5
        self.metal(level, x - step, y0, x + step, y1)
        return x + step, (y0 + y1) / 2

    def dogleg(self, level, start, goal, y):
        """A vertical wire from start to goal with one horizontal jog at y."""
        half = WIRE / 2
        self.metal(level, start[0] - half, start[1], start[0] + half, y + half)
        self.metal(level, start[0] - half, y - half, goal[0] + half, y + half)
        self.metal(level, goal[0] - half, y - half, goal[0] + half, goal[1])


def unique_cells(blocks):
    owner = {}
    for block in blocks:
        for cell in [block.cell, *block.cell.dependencies(True)]:
            if cell.name.startswith("pa_core"):
                raise SystemExit(f"{block.path}: cell {cell.name} takes the core's prefix")
            if owner.setdefault(cell.name, block.name) != block.name:
                raise SystemExit(f"cell {cell.name} is in both {owner[cell.name]} and {block.name}; "
                                 "each block's cells must carry its own prefix")


def gate_wiring(draw, output, cc, stub_x, top):
    # Cc to both ends of the gate bus
    band = [cc[2] - GATE_WIRE, top - GATE_WIRE, None, top]
    if band[1] < cc[1]:
        raise SystemExit(f"{output.path}: pa_out would sit beside Cc's bottom, below its top plates")
    ends = []
    for port in output.ports("gate", 1):
        x, y = port.point
        run = port.part(x - GATE_PAD[0], y - 0.5, x + GATE_PAD[0], y + 0.5)
        if x - output.bbox[0] < (output.bbox[2] - output.bbox[0]) / 2:
            pad = (run[0], run[0] + GATE_PAD[0])
        else:
            pad = (run[2] - GATE_PAD[0], run[2])
        bottom = run[1] - GATE_PAD[1]
        landing = (pad[0], bottom, pad[1], run[1] - 0.15)
        strap = output.inside(4, landing)
        if strap is None or max(abs(a - b) for a, b in zip(strap, landing)) > 0.001:
            raise SystemExit(f"{output.path}: no Metal4 gate strap under the end of the gate bus at {landing}")
        draw.stack(4, 6, *landing)
        draw.metal(6, pad[0], band[1], pad[1], run[1] - 0.15)
        ends.append(pad)
    if len(ends) != 2:
        raise SystemExit(f"{output.path}: the output gate bus needs a gate label at each end")
    band[2] = max(end[1] for end in ends)
    draw.metal(6, band[0], min(band[1], cc[3] - GATE_WIRE), cc[2], min(band[3], cc[3]))
    draw.metal(6, *band)

    # gate port for the interstage inductor
    top = output.bbox[3]
    draw.metal(6, stub_x[0], band[1], stub_x[1], top)
    draw.label("gate", 6, sum(stub_x) / 2, top - 1.0)
    return band


def replica_wiring(draw, output, bias, band):
    # landings clear of the kick_rep bar
    bar = output.port("kick_rep", 3).bbox
    strip = output.port("rep", 2).bbox
    bus = output.port("vgb", 1)
    drop = bus.part(bus.bbox[0], output.bbox[1], bus.bbox[2], bar[1])
    if drop is None or drop[2] - drop[0] > 1.0:
        raise SystemExit(f"{output.path}: no narrow Metal1 drop below the vgb bus to land on")
    middle = (drop[0] + drop[2]) / 2
    landing = (middle - 0.25, bar[1] - 1.0, middle + 0.25, bar[1] - 0.23)
    draw.stack(1, 3, *landing)
    foot = (strip[0], strip[1] - 1.05, strip[2], strip[1])
    draw.metal(2, *foot)
    draw.vias(2, *foot)
    goals = {
        "kick_rep": (bar[0] + 0.3 + WIRE / 2, bar[3]),
        "vgb": (middle, landing[3]),
        "rep": ((strip[0] + strip[2]) / 2, strip[1]),
    }

    # pa_bias under the landings
    ends = {name: bias.port(name, 3, "top").end("top") for name in goals}
    centres = [(end[0] + end[2]) / 2 - bias.x for end in ends.values()]
    mean_goal = sum(goal[0] for goal in goals.values()) / len(goals)
    rise = bias.bbox[3] - bias.y
    bias.place(mean_goal - sum(centres) / len(centres), band[1] - (len(goals) + 1) * WIRE_PITCH - rise)

    # a wire moving right jogs higher the further left it starts, and one moving left the
    # further right it starts, so that no jog crosses another wire's leg
    starts = {name: draw.lead(bias.port(name, 3, "top").end("top"), "top") for name in goals}
    rightward = sorted((n for n in goals if goals[n][0] > starts[n][0]), key=lambda n: starts[n][0])
    leftward = sorted((n for n in goals if goals[n][0] <= starts[n][0]), key=lambda n: -starts[n][0])
    levels = [bias.bbox[3] + WIRE_PITCH * (len(goals) - index) for index in range(len(goals))]
    for group in (rightward, leftward):
        for name, y in zip(group, levels):
            draw.dogleg(3, starts[name], goals[name], y)
    return {name: (goal[0] - WIRE / 2, goal[0] + WIRE / 2) for name, goal in goals.items()}


class Feed:
    # one net from a port on the driver's right edge to pa_out
    def __init__(self, driver, name):
        self.name = name
        self.target, self.level = SLICE_FEEDS[name]
        self.end = driver.port(name, self.level).end("right")
        self.width = RF_WIRE.get(name, WIRE)
        self.track = self.row = None


def space(first, second):
    return RF_SPACE if first.name in RF_WIRE and second.name in RF_WIRE else WIRE_PITCH - WIRE


def feed_channel(feeds, left):
    """Place the tracks from left to right and return the right edge of the last.

    Each net runs down on its driver port's metal. The lower a port, the further left its
    track, so no lead crosses another track of its metal. The metal3 tracks come first."""
    x, previous = left, None
    for level in (3, 4):
        for feed in sorted((feed for feed in feeds if feed.level == level), key=lambda feed: feed.end[1]):
            if previous:
                x += space(previous, feed)
            feed.track = (x, x + feed.width)
            x, previous = feed.track[1], feed
    return x


def feed_rows(feeds, top):
    """Place the metal4 rows under pa_out from the top down and return the bottom of the last.

    A metal4 track turns into its own row, so a track further right takes a higher row. The
    metal3 tracks cross the rows freely and take the rows below."""
    order = sorted(feeds, key=lambda feed: (feed.level == 3, -feed.track[0]))
    y = top
    for index, feed in enumerate(order):
        if index:
            y -= space(order[index - 1], feed)
        feed.row = (y - feed.width, y)
        y -= feed.width
    return y


def slice_wiring(draw, output, feeds, legs):
    stubs = {feed.target: output.port(feed.target, 3).end("bottom") for feed in feeds if feed.target != "vgb"}
    others = [(leg[0], leg[1], name) for name, leg in legs.items()]
    others += [(stub[0], stub[2], name) for name, stub in stubs.items()]

    for feed in feeds:
        x0, x1 = feed.track
        low, high = feed.row
        _, y0, edge, y1 = feed.end

        # lead, track and row. The rf leads keep their port's width, so metal3 doubles them
        draw.metal(feed.level, feed.end[0], y0, x1, y1)
        draw.metal(feed.level, x0, low, x1, y1)
        if feed.level == 3:
            draw.stack(3, 4, x0, low, x1, high)
        if feed.name in RF_WIRE:
            draw.metal(3, edge, y0, x1, y1)
            draw.vias(3, edge, y0, edge + 2.0, y1)
            draw.vias(3, x0, y0, x1, y1)

        # up into pa_out's stub, widened to the left where there is room, or onto the vgb wire
        if feed.target == "vgb":
            left, right = legs["vgb"]
        else:
            stub = stubs[feed.target]
            left, right = stub[0], stub[2]
            for x_left, x_right, name in others:
                if name != feed.target and max(left - x_right, x_left - right) < WIRE_PITCH - WIRE - 0.001:
                    raise SystemExit(f"{output.path}: {feed.target} lands within 0.8 um of {name}")
            if feed.name in RF_WIRE:
                room = [x_right + WIRE_PITCH - WIRE for _, x_right, _ in others if x_right <= left]
                left = max([right - feed.width, *room])
            draw.metal(3, left, low, right, stub[1])
            draw.metal(3, stub[0], low, right, stub[3])
        if left < x1:
            raise SystemExit(f"{output.path}: {feed.target} lies left of its track in the core's channel")
        draw.metal(4, x0, low, right, high)
        draw.stack(3, 4, left, low, right, high)


def startup_wiring(draw, bias, startup):
    # pa_startup level with pa_bias's vdd rail
    bias_vdd = bias.port("vdd", 2).end("right")
    rail = startup.port("vdd", 2)
    startup.place(startup.x + bias.bbox[2] + BLOCK_GAP - startup.bbox[0], startup.y)
    start_vdd = rail.end("left")
    startup.place(startup.x, startup.y + (bias_vdd[1] + bias_vdd[3] - start_vdd[1] - start_vdd[3]) / 2)
    start_vdd = rail.end("left")
    low, high = max(bias_vdd[1], start_vdd[1]), min(bias_vdd[3], start_vdd[3])
    if high - low < 1.0:
        raise SystemExit(f"{startup.path}: its vdd rail does not line up with pa_bias's")
    draw.metal(2, bias.bbox[2] - 1.0, low, startup.bbox[0] + 1.0, high)

    # nb, pb and vgb on metal4 columns
    names = ("nb", "pb", "vgb")
    starts = {n: draw.lead(bias.port(n, 3, "right").end("right"), "right") for n in names}
    goals = {n: draw.lead(startup.port(n, 3, "left").end("left"), "left") for n in names}
    columns = [bias.bbox[2] + 1.5 + WIRE_PITCH * index for index in range(len(names))]

    def clash(order):
        x = dict(zip(order, columns))
        for a, b in itertools.permutations(names, 2):
            if abs(starts[a][1] - goals[b][1]) < WIRE + 0.4 and x[b] <= x[a] + WIRE:
                return True
        return False

    order = next((o for o in itertools.permutations(names) if not clash(o)), None)
    if order is None:
        raise SystemExit("nb, pb and vgb between pa_bias and pa_startup cannot be wired on two layers")
    half = WIRE / 2
    for name, x in zip(order, columns):
        (x0, y0), (x1, y1) = starts[name], goals[name]
        draw.metal(3, x0, y0 - half, x + half, y0 + half)
        draw.metal(3, x - half, y1 - half, x1, y1 + half)
        draw.metal(4, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)
        for y in (y0, y1):
            draw.vias(3, x - half, y - half, x + half, y + half)

    # start-up vss down the gap
    bias_vss = bias.port("vss", 2).end("right")
    start_vss = startup.port("vss", 2).end("left")
    x = columns[-1] + half + 1.0
    draw.metal(2, bias.bbox[2] - 1.0, bias_vss[1], x + START_VSS, bias_vss[3])
    draw.metal(2, x, min(bias_vss[1], start_vss[1]), x + START_VSS, max(bias_vss[3], start_vss[3]))
    draw.metal(2, x, start_vss[1], startup.bbox[0] + 1.0, start_vss[3])


def front_end_ports(draw, driver):
    edge = driver.bbox[0]
    drv_on = driver.port("drv_on", 1)
    x, y = drv_on.point
    draw.metal(1, edge, y - 0.3, drv_on.bbox[0] + 0.5, y + 0.3)
    draw.label("drv_on", 1, edge + 0.3, y)

    # in up to metal3
    rf_in = driver.port("in", 1)
    x, y = rf_in.point
    landing = driver.inside(2, (x - 0.5, y - 0.25, x + 0.5, y + 1.5))
    if landing is None:
        raise SystemExit(f"{driver.path}: no Metal2 under the in label to take it up to Metal3")
    draw.metal(3, edge, landing[1], landing[2], landing[3])
    draw.vias(2, *landing)
    draw.label("in", 3, edge + 0.3, (landing[1] + landing[3]) / 2)

    # slice enables, already at the edge on metal2
    for name in SLICE_ENABLES:
        end = driver.port(name, 2).end("left")
        draw.metal(2, *end)
        draw.label(name, 2, edge + 0.3, (end[1] + end[3]) / 2)


def driver_vdd(draw, driver):
    # plate over both n-well ties
    tie = driver.port("vdd", 1)
    x, y = tie.point
    row = tie.part(x - 0.01, y - 0.6, x + 0.01, y + 0.6)
    joins = sorted(extent([shape]) for shape in driver.metal(2))
    joins = [driver.shift(b) for b in joins if b[2] - b[0] < 3.0 and b[1] <= y - driver.y <= b[3]
             and b[3] - b[1] > 5.0]
    if len(joins) < 2:
        raise SystemExit(f"{driver.path}: the n-well tie strips are not joined on Metal2 in two places")
    plate = (joins[0][0], joins[0][1], joins[-1][2], joins[0][3])
    inner = (joins[0][2] + 0.3, plate[1], joins[-1][0] - 0.3, plate[3])
    if driver.inside(2, inner):
        raise SystemExit(f"{driver.path}: other Metal2 lies between the n-well tie joins")
    height = row[3] - row[1]
    rows = [(inner[0], row[1], inner[2], row[3]), (inner[0], plate[3] - height, inner[2], plate[3])]
    for box in rows:
        covered = driver.inside(1, box)
        if covered is None or max(abs(a - b) for a, b in zip(covered, box)) > 0.001:
            raise SystemExit(f"{driver.path}: no n-well tie strip under {box}")
    draw.metal(2, *plate)
    for box in rows:
        draw.vias(1, *box)

    # port strap at the left edge
    middle = (plate[1] + plate[3]) / 2
    strap = (driver.bbox[0], middle - VDD_STRAP / 2, plate[0] + 12.0, middle + VDD_STRAP / 2)
    draw.metal(3, *strap)
    draw.vias(2, plate[0] + 0.5, strap[1], strap[2], strap[3])
    draw.label("vdd", 3, strap[0] + 0.3, middle)
    return plate


def driver_vss(draw, driver, right):
    # rail under the substrate tie
    ground = driver.port("vss", 1)
    x, y = ground.point
    bottom = ground.part(x - 0.01, ground.bbox[1], x + 0.01, y)[1]
    row = ground.part(ground.bbox[0], bottom, ground.bbox[2], bottom + 0.2)
    below = [driver.inside(level, (driver.bbox[0], driver.bbox[1], driver.bbox[2], bottom - 0.3))
             for level in METAL]
    start = max((b[2] for b in below if b), default=row[0]) + 1.0
    rail = (start, bottom - 0.3 - RAIL, right, bottom - 0.3)
    draw.metal(1, start, rail[1], row[2], bottom + 0.45)
    x = start
    while x + 2.0 < row[2]:
        draw.stack(1, 4, x, rail[1], x + 2.0, rail[3])
        x += 10.0
    for level in (1, 2, 3, 4):
        draw.metal(level, *rail)

    # the driver's stages collect their nmos sources in zones on metal2 and metal3 over the
    # substrate tie, which drop straight onto the rail
    window = (start, bottom, right, bottom + 0.9)
    zones = [found for found in (driver.shift(extent([shape])) for shape in gdstk.boolean(
             driver.metal(3), [gdstk.rectangle(*driver.unshift(window))], "and"))
             if found[1] > bottom - 0.001]
    if not zones:
        raise SystemExit(f"{driver.path}: no Metal3 vss zone over the substrate tie above the rail")
    for zone in zones:
        for level in (2, 3):
            draw.metal(level, max(zone[0], start), rail[3] - 0.5, min(zone[2], right), zone[1] + 0.5)
    return rail


def build(out):
    blocks = [Block(out.parent, name) for name in BLOCKS]
    unique_cells(blocks)
    driver, output, bias, startup = blocks
    top = gdstk.Cell("pa_core")
    draw = Drawing(top)

    # pa_out beside Cc, tops level, with the slice channel between the gate stub and the vss spine
    cc = driver.port("out", 6).bbox
    stub_x = (cc[2] + TOP_SPACE, cc[2] + TOP_SPACE + GATE_STUB)
    feeds = [Feed(driver, name) for name in SLICE_FEEDS]
    right = feed_channel(feeds, stub_x[1] + WIRE_PITCH - WIRE)
    spine_x = (right + 1.0, right + 1.0 + SPINE)
    bus = output.port("vss", 3, "left").bbox
    output.place(spine_x[1] + 0.3 - bus[0], driver.bbox[3] - output.bbox[3])
    bus = output.port("vss", 3, "left").bbox
    far = output.port("vss", 3, "right").bbox
    lowest = min(feeds, key=lambda feed: feed.end[1])
    if lowest.end[1] < output.bbox[1]:
        raise SystemExit(f"{driver.path}: {lowest.name} leaves the driver below pa_out's bottom edge")
    lowest_rf = min(feed.end[1] for feed in feeds if feed.name in RF_WIRE)
    if any(feed.end[3] + WIRE_PITCH - WIRE > lowest_rf for feed in feeds if feed.level == 3):
        raise SystemExit(f"{driver.path}: the metal3 feeds must leave the driver below its rf outputs")
    bottom = feed_rows(feeds, output.bbox[1] - FEED_GAP)

    band = gate_wiring(draw, output, cc, stub_x, bottom - BAND_GAP)
    legs = replica_wiring(draw, output, bias, band)
    slice_wiring(draw, output, feeds, legs)
    startup_wiring(draw, bias, startup)
    front_end_ports(draw, driver)

    # drain port, from the plate across the top of the vss bus to the edge
    plate = output.port("drain", 6).bbox
    middle = (plate[0] + plate[2]) / 2
    edge = output.bbox[3]
    draw.metal(6, middle - 2.0, plate[3] - 3.0, middle + 2.0, edge)
    draw.label("drain", 6, middle, edge - 1.0)

    # vss spine and risers
    rail = driver_vss(draw, driver, spine_x[1])
    spine = (spine_x[0], rail[1], spine_x[1], bus[3])
    for level in (1, 2):
        draw.metal(level, *spine)
    draw.stack(1, 4, spine[0], rail[1], spine[2], rail[3])
    for level in (1, 2, 3):
        draw.metal(level, spine[0], bus[1], bus[0] + 1.0, bus[3])
        draw.metal(level, far[2] - 1.0, far[1], far[2] + RISER, far[3])
    for level in (1, 2):
        draw.vias(level, spine[0], bus[1], spine[2], bus[3])
        draw.vias(level, far[2] + 0.3, far[1], far[2] + RISER, far[3])

    # both risers carry the bus's metal4 as well
    upper = [output.inside(4, (x, bus[1], x + 0.5, bus[3])) for x in (bus[0], far[2] - 0.5)]
    if None in upper:
        raise SystemExit(f"{output.path}: no Metal4 on the vss bus at its ends")
    left_m4, right_m4 = upper
    draw.metal(4, spine[0], left_m4[1], bus[0] + 1.0, left_m4[3])
    draw.metal(4, far[2] - 1.0, right_m4[1], far[2] + RISER, right_m4[3])
    draw.vias(3, spine[0], left_m4[1], spine[2], left_m4[3])
    draw.vias(3, far[2] + 0.3, right_m4[1], far[2] + RISER, right_m4[3])
    draw.label("vss", 3, (spine[0] + spine[2]) / 2, bus[3] - 0.5)
    draw.label("vss", 3, far[2] + RISER / 2, far[3] - 0.5)

    # the left hold device's source drop, beside the spine
    drop = output.inside(1, (spine[2], output.bbox[1], spine[2] + 0.5, bus[1]))
    if drop is None or drop[3] - drop[1] < 1.0:
        raise SystemExit(f"{output.path}: no Metal1 source drop beside the vss spine")
    draw.metal(1, spine[2] - 0.5, drop[1], drop[2], drop[3])

    # vdd plate and spine
    vdd_plate = driver_vdd(draw, driver)
    vdd_spine = (spine[2] + 1.0, spine[2] + 1.0 + VDD_SPINE)
    link = (vdd_plate[1] + vdd_plate[3]) / 2
    draw.metal(3, vdd_plate[2] - 8.0, link - VDD_LINK / 2, vdd_spine[1], link + VDD_LINK / 2)
    draw.vias(2, vdd_plate[2] - 8.0, link - VDD_LINK / 2, vdd_plate[2], link + VDD_LINK / 2)

    # pa_bias rails to both spines
    bias_vss = bias.port("vss", 2).end("left")
    draw.metal(2, spine[0], bias_vss[1], bias.bbox[0] + 1.0, bias_vss[3])
    draw.vias(1, spine[0], bias_vss[1], spine[2], bias_vss[3])
    bias_vdd = bias.port("vdd", 2).end("left")
    draw.metal(2, vdd_spine[0], bias_vdd[1], bias.bbox[0] + 1.0, bias_vdd[3])
    draw.vias(2, vdd_spine[0], bias_vdd[1], vdd_spine[1], bias_vdd[3])
    draw.metal(3, vdd_spine[0], min(link - VDD_LINK / 2, bias_vdd[1]), vdd_spine[1],
               max(link + VDD_LINK / 2, bias_vdd[3]))

    # kick and bias_on down to the bottom edge
    bottom = min(block.bbox[1] for block in blocks)
    for block, name, sides in ((bias, "kick", ("bottom", "left")), (startup, "bias_on", ("bottom", "right"))):
        port = block.port(name, 3)
        edge = next((side for side in sides if port.touches(side)), None)
        if edge is None:
            raise SystemExit(f"{block.path}: {name} ends on neither its {' nor its '.join(sides)} edge")
        x, y = draw.lead(port.end(edge), edge)
        if edge != "bottom":
            turn = x - KICK_OFFSET if edge == "left" else x + KICK_OFFSET
            draw.metal(3, x, y - WIRE / 2, turn, y + WIRE / 2)
            x = turn
        draw.metal(3, x - WIRE / 2, bottom, x + WIRE / 2, y + WIRE / 2)
        draw.label(name, 3, x, bottom + 0.3)

    for block in blocks:
        top.add(gdstk.Reference(block.cell, (block.x, block.y)))
    library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
