#!/usr/bin/env python3
"""The rf bench at the four power levels, and the steps between them."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_log import SpiceLogError, bench_deck, extracted_cells, flat_probes, read_figures, run_ngspice, signoff_paths

ROOT = Path(__file__).resolve().parents[1]
DECKS = {3: "benches/rf.sp", 2: "benches/rf_l2.sp", 1: "benches/rf_l1.sp", 0: "benches/rf_l0.sp"}
FIGURES = ("pout_dbm", "de_pct", "pdc_mw", "stress_ratio")


def run_level(level, header, cells, run_dir, flat):
    name = f"rf_l{level}"
    deck = bench_deck(flat_probes((ROOT / DECKS[level]).read_text(), flat), header, cells, ROOT)
    return read_figures(run_ngspice(name, deck, run_dir), FIGURES)


def steps(figures):
    """Each step down in P_out and in DC power, and the range from level 3 to level 0."""
    result = {}
    for level in (3, 2, 1):
        pair = f"{level}{level - 1}"
        result[f"step_{pair}_db"] = figures[level]["pout_dbm"] - figures[level - 1]["pout_dbm"]
        result[f"pdc_fall_{pair}_mw"] = figures[level]["pdc_mw"] - figures[level - 1]["pdc_mw"]
    result["range_db"] = figures[3]["pout_dbm"] - figures[0]["pout_dbm"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flat", action="append", default=[], metavar="CELL",
                        help="a cell simulated from its flat extraction, whose inner nodes the decks probe")
    parser.add_argument("--jobs", type=int, default=4, help="levels simulated at once, one ngspice thread each")
    args = parser.parse_args()
    try:
        header, cells, run_dir = signoff_paths()
        flat = extracted_cells(cells.read_text(), args.flat)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda level: run_level(level, header, cells, run_dir, flat), DECKS))
    except (OSError, SpiceLogError) as error:
        raise SystemExit(f"levels: {error}")
    figures = dict(zip(DECKS, found))

    for level in DECKS:
        for name in FIGURES:
            print(f"{name}_l{level} = {figures[level][name]:.6g}")
    for name, value in steps(figures).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
