#!/usr/bin/env python3
"""P_out against power level, model and transistors at every corner, from the model benches of a signoff run."""

import argparse
import pathlib
import sys

import matplotlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from spice_log import SpiceLogError, read_figures  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCHES = {3: "model", 2: "model_l2", 1: "model_l1", 0: "model_l0"}
NEEDED = ("rf_pout_dbm", "pout_dbm", "rf_de_pct", "rf_pdc_mw", "pout_error_db", "current_limited")


def read_levels(run, corners):
    """Figures of each level's model bench at each corner, as {corner: {level: figures}}."""
    return {corner: {level: read_figures((run / bench / corner / "command.log").read_text(), NEEDED)
                     for level, bench in BENCHES.items()}
            for corner in corners}


def table(levels):
    lines = ["| Corner | Level | P_out (dBm) | Drain efficiency (%) | DC power (mW) | Model P_out (dBm) | Model error (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner, figures in levels.items():
        for level in (3, 2, 1, 0):
            item = figures[level]
            lines.append(f"| {corner} | {level} | {item['rf_pout_dbm']:.2f} | {item['rf_de_pct']:.1f} | "
                         f"{item['rf_pdc_mw']:.2f} | {item['pout_dbm']:.2f} | {item['pout_error_db']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pa/spec", help="folder with one subfolder a model bench")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--out", default="doc/plots/levels.png")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        levels = read_levels(pathlib.Path(args.run), corners)
    except (OSError, SpiceLogError) as error:
        print(f"plot_levels.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        order = (0, 1, 2, 3)
        axes.plot(order, [levels[corner][level]["rf_pout_dbm"] for level in order], marker="o", color=colour,
                  linewidth=0.9, label=f"{corner}, transistors")
        axes.plot(order, [levels[corner][level]["pout_dbm"] for level in order], marker="s", color=colour,
                  linewidth=0.7, linestyle="--", markerfacecolor="none", label=f"{corner}, model")
    axes.set_xticks((0, 1, 2, 3))
    axes.set_xlabel("power level (pwr)")
    axes.set_ylabel("P_out into 50 ohm (dBm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(table(levels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
