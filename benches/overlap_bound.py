#!/usr/bin/env python3
"""rf bench on the extraction with the cards' own gate overlap and fringe put back (pre_layout=1)."""

import argparse
import re
import sys
from pathlib import Path

from spice_log import SpiceLogError, bench_deck, extracted_cells, flat_probes, read_figures, run_ngspice, signoff_paths

FIGURES = ("pout_dbm", "gain_db", "de_pct", "pdc_mw")
BoundError = SpiceLogError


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="the rf bench, a plain deck with a title line")
    parser.add_argument("--flat", action="append", default=[], metavar="CELL",
                        help="a cell simulated from its flat extraction, whose inner nodes the deck probes")
    args = parser.parse_args()
    try:
        header, netlist, run_dir = signoff_paths()
    except SpiceLogError as error:
        raise SystemExit(f"overlap_bound: {error}")

    try:
        cells, count = restore_overlap(netlist.read_text())
        (run_dir / "cells_bound.spice").write_text(cells)
        flat = extracted_cells(netlist.read_text(), args.flat)
        deck = flat_probes(Path(args.deck).read_text(), flat)
        deck = bench_deck(deck, header, run_dir / "cells_bound.spice", Path.cwd())
        figures = read_figures(run_ngspice("bound", deck, run_dir), FIGURES)
    except (OSError, BoundError) as error:
        raise SystemExit(f"overlap_bound: {error}")

    print(f"devices = {count}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
