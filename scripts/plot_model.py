#!/usr/bin/env python3
"""Model, zero-Ron textbook and transistor P_out at every corner, from the model bench of a signoff run."""

import argparse
import pathlib
import sys

import matplotlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from spice_log import SpiceLogError, read_figures  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NEEDED = ("rf_pout_dbm", "pout_dbm", "textbook_pout_dbm", "pout_error_db", "textbook_error_db")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pa/spec/model", help="folder with one subfolder a corner")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--out", default="doc/plots/model.png")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        figures = [read_figures((pathlib.Path(args.run) / corner / "command.log").read_text(), NEEDED)
                   for corner in corners]
    except (OSError, SpiceLogError) as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1

    positions = range(len(corners))
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for key, label, marker in (("rf_pout_dbm", "transistors (rf bench)", "o"),
                               ("pout_dbm", "model, measured gate drive and Ron", "s"),
                               ("textbook_pout_dbm", "textbook, zero Ron", "^")):
        axes[0].plot(positions, [item[key] for item in figures], marker=marker, linewidth=0.8, label=label)
    for key, label, marker in (("pout_error_db", "model", "s"), ("textbook_error_db", "textbook", "^")):
        axes[1].plot(positions, [item[key] for item in figures], marker=marker, linewidth=0.8, label=label)
    axes[0].axhline(6, color="grey", linewidth=0.5, linestyle="--")
    axes[1].axhline(1.5, color="grey", linewidth=0.5, linestyle="--")
    for axis, label in zip(axes, ("P_out (dBm)", "error against the transistors (dB)")):
        axis.set_xticks(list(positions), corners, fontsize=7)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=6)
    axes[1].set_ylim(bottom=0)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
