#!/usr/bin/env python3
"""Merge the parallel MOS fingers of Magic's flat netlist into one instance each."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
PREFIXES = [(1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def spice_number(value):
    if value == 0:
        return "0"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.9g}{prefix}"
    return f"{value:.9g}"


def canonical(text):
    value = number(text)
    return text.lower() if value is None else f"{value:.12g}"


class Mos:
    def __init__(self, name, nets, model, params, lines, where):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.lines = lines
        self.where = where

    def value(self, key):
        text = self.params.get(key)
        if text is None:
            return None
        value = number(text)
        if value is None:
            raise NetlistError(f"{self.where}: {key}={text} of {self.name} is not a number")
        return value

    def count(self):
        m = self.value("m")
        if m is None:
            return 1
        if m < 1 or m != int(m):
            raise NetlistError(f"{self.where}: m={self.params['m']} of {self.name} is not a whole count")
        return int(m)

    def key(self):
        # a finger with drain and source exchanged is the same device, because the kit's psp cards
        # set swjunasym = 0 and no drain-only overlap, so the pair of nets is sorted
        drain, gate, source, bulk = (net.lower() for net in self.nets)
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        others = tuple(sorted((key, canonical(text)) for key, text in self.params.items()
                              if key not in JUNCTIONS and key != "m"))
        # the card computes its own junctions when as is zero, so those fingers group apart
        computed = (self.value("as") or 0.0) <= 1e-50
        return (self.model.lower(), drain, gate, source, bulk, others, computed), flipped


def logical_lines(text, source):
    """Yield (first line number, joined text, physical lines) with continuations folded in."""
    current = None
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if current is None or not current[1]:
                raise NetlistError(f"{source}:{line_number}: continuation with no line to continue")
            if current[1].startswith("*"):
                raise NetlistError(f"{source}:{line_number}: continuation after a comment line")
            current[1] += " " + stripped[1:].strip()
            current[2].append(raw)
            continue
        if current is not None:
            yield tuple(current)
        current = [line_number, stripped, [raw]]
    if current is not None:
        yield tuple(current)


def strip_inline_comment(text):
    return re.split(r"\s[;$]", text, maxsplit=1)[0].strip()


def split_params(tokens, where):
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    params = {}
    for token in tokens[first:]:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"{where}: cannot parse {token!r}")
        params[key.lower()] = value
    return tokens[:first], params


def parse_device(text, where):
    tokens = strip_inline_comment(text).split()
    letter = tokens[0][0].upper()
    if letter in "CR":
        positional, _ = split_params(tokens, where)
        if len(positional) != 4 or number(positional[3]) is None:
            raise NetlistError(f"{where}: cannot parse {text!r}")
        return None
    if letter != "X":
        raise NetlistError(f"{where}: unexpected element {tokens[0]}")
    positional, params = split_params(tokens, where)
    if len(positional) < 3:
        raise NetlistError(f"{where}: cannot parse {text!r}")
    name, nets, model = positional[0], positional[1:-1], positional[-1]
    if model.lower() not in MOS_MODELS:
        return None
    if len(nets) != 4:
        raise NetlistError(f"{where}: {name} ({model}) has {len(nets)} nets, not 4")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} ({model}) has no {key}")
    device = Mos(name, nets, model, params, None, where)
    for key in ("w", "l", *JUNCTIONS):
        device.value(key)
    device.count()
    return device


def parse(text, source):
    if not text.strip():
        raise NetlistError(f"{source}: empty netlist")
    items = []
    header = ends = None
    for line_number, joined, raw in logical_lines(text, source):
        where = f"{source}:{line_number}"
        lowered = joined.lower()
        if not joined or joined.startswith("*"):
            items.append(("text", raw))
            continue
        if lowered.startswith(".subckt"):
            if header is not None:
                raise NetlistError(f"{where}: a second .subckt (a flat netlist is expected)")
            if len(joined.split()) < 3:
                raise NetlistError(f"{where}: .subckt with no name or ports")
            header = line_number
            items.append(("text", raw))
            continue
        if lowered.startswith(".ends"):
            if header is None or ends is not None:
                raise NetlistError(f"{where}: .ends with no open .subckt")
            ends = line_number
            items.append(("text", raw))
            continue
        if header is None:
            raise NetlistError(f"{where}: no .subckt before {joined.split()[0]}")
        if ends is not None:
            raise NetlistError(f"{where}: {joined.split()[0]} after .ends")
        if joined.startswith("."):
            raise NetlistError(f"{where}: unexpected card {joined.split()[0]}")
        device = parse_device(joined, where)
        if device is None:
            items.append(("device", raw, joined[0].upper()))
        else:
            device.lines = raw
            items.append(("mos", device))
    if header is None:
        raise NetlistError(f"{source}: no .subckt")
    if ends is None:
        raise NetlistError(f"{source}: no .ends")
    return items


def merged_line(group):
    first, _ = group[0]
    total = sum(device.count() for device, _ in group)
    sums = {key: 0.0 for key in JUNCTIONS}
    given = set()
    for device, flipped in group:
        for key in JUNCTIONS:
            value = device.value(key)
            if value is None:
                continue
            own = SWAPPED[key] if flipped != group[0][1] else key
            sums[own] += value * device.count()
            given.add(own)

    # the card passes ad, as, pd and ps to psp for one copy and multiplies the instance by
    # mult = m, so each value per finger is the group's total over m
    params = [f"{key}={text}" for key, text in first.params.items() if key not in JUNCTIONS and key != "m"]
    junctions = [f"{key}={spice_number(sums[key] / total)}" for key in JUNCTIONS if key in given]
    return " ".join([first.name, *first.nets, first.model, *junctions, *params, f"m={total}"])


def merge(items):
    groups = {}
    order = []
    for item in items:
        if item[0] != "mos":
            order.append(item)
            continue
        key, flipped = item[1].key()
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((item[1], flipped))

    lines = []
    for item in order:
        if item[0] != "group":
            lines.extend(item[1])
            continue
        group = groups[item[1]]
        if len(group) == 1:
            lines.extend(group[0][0].lines)
        else:
            lines.append(merged_line(group))
    return lines, groups


def summary(items, groups):
    instances = sum(1 for item in items if item[0] == "mos" or (item[0] == "device" and item[2] == "X"))
    merged = instances - sum(len(group) - 1 for group in groups.values())
    fingers = sum(1 for item in items if item[0] == "mos")
    parasitics = sum(1 for item in items if item[0] == "device" and item[2] != "X")
    return (f"{instances} devices in, {merged} out ({fingers} MOS into {len(groups)}), "
            f"{parasitics} capacitors and resistors kept")


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    umask = os.umask(0)
    os.umask(umask)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()

    try:
        text = args.netlist.read_text()
        items = parse(text, args.netlist)
        if not any(item[0] != "text" for item in items):
            raise NetlistError(f"{args.netlist}: no devices")
        lines, groups = merge(items)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_fingers: cannot read {args.netlist}: {error}")
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")

    write_atomic(args.output, "\n".join(lines) + "\n")
    print(f"merge_fingers: {args.netlist}: {summary(items, groups)}", file=sys.stderr)


if __name__ == "__main__":
    main()
