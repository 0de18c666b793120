#!/usr/bin/env python3
"""Add an estimated wire load to every net of a Yosys SPICE subcircuit that joins two or more pins."""

# Yosys write_spice gives an instance no parameters, so the kit's cparasitic
# with its value c cannot come from Yosys and is added here.

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"vdd", "vss"}


def add_wire_loads(text, capacitance):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT ")]
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected exactly one .SUBCKT ... .ENDS")

    pins = Counter()
    for number, line in enumerate(lines[starts[0] + 1:ends[0]], starts[0] + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Vv":
            raise ValueError(f"line {number}: nets {fields[1]} and {fields[2]} are shorted")
        if fields[0][0] not in "Xx" or len(fields) < 3:
            raise ValueError(f"line {number}: cannot parse {line.strip()!r}")
        for node in fields[1:-1]:
            # write_spice names an open pin _NC followed by a number
            if re.fullmatch(r"_NC\d+", node):
                raise ValueError(f"line {number}: {fields[0]} ({fields[-1]}) has an unconnected pin")
            if node.lower() not in SUPPLIES:
                pins[node] += 1

    loads = ["", "* estimated wire loads"]
    loads += [f"xwire_{node} {node} vss cparasitic c={capacitance}"
              for node in sorted(pins) if pins[node] >= 2]
    return "\n".join(lines[:ends[0]] + loads + lines[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="subcircuit written by Yosys write_spice")
    parser.add_argument("--wire-cap", required=True, help="load on each net, e.g. 3f")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        if not re.fullmatch(r"\d+(\.\d+)?[afpn]?", args.wire_cap):
            raise ValueError(f"bad --wire-cap {args.wire_cap!r}")
        text = add_wire_loads(Path(args.netlist).read_text(), args.wire_cap)
    except (ValueError, OSError) as error:
        print(f"spice_wire_loads: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
