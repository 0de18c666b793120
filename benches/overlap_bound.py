#!/usr/bin/env python3
"""rf bench on the extraction with the cards' own gate overlap and fringe put back (pre_layout=1)."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("pout_dbm", "gain_db", "de_pct", "pdc_mw")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class BoundError(RuntimeError):
    pass


def restore_overlap(netlist):
    """Turn every extracted device back to pre_layout=1, and count them."""
    lines, count = [], 0
    for line in netlist.splitlines():
        if line[:1].lower() == "x" and re.search(r"\bpre_layout=0\b", line):
            line = re.sub(r"\bpre_layout=0\b", "pre_layout=1", line)
            count += 1
        lines.append(line)
    if count == 0:
        raise BoundError("the netlist holds no extracted device (pre_layout=0)")
    return "\n".join(lines) + "\n", count


def bound_deck(deck, header, cells, root):
    lines = deck.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BoundError("the bench has no title line")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n"


def read_figures(log):
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BoundError(f"ngspice: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BoundError(f"unread figure in {line.strip()!r}") from error
            if not math.isfinite(value):
                raise BoundError(f"unread figure in {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BoundError(f"ngspice printed no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="the rf bench, a plain deck with a title line")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SystemExit(f"overlap_bound: {error.args[0]} is not set")

    try:
        cells, count = restore_overlap(netlist.read_text())
        (run_dir / "cells_bound.spice").write_text(cells)
        deck = bound_deck(Path(args.deck).read_text(), header, run_dir / "cells_bound.spice", Path.cwd())
        (run_dir / "bound.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "bound.sp"], cwd=run_dir, capture_output=True, text=True)
        (run_dir / "bound.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BoundError(f"ngspice exited with {run.returncode}, see {run_dir / 'bound.log'}")
        figures = read_figures(run.stdout + run.stderr)
    except (OSError, BoundError) as error:
        raise SystemExit(f"overlap_bound: {error}")

    print(f"devices = {count}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
