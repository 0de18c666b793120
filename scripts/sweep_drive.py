#!/usr/bin/env python3
"""P_out, gain and drain efficiency against available input power, from the rf bench at a few corners."""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import sys

import matplotlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from spice_log import SpiceLogError, read_figures, run_ngspice, signoff_corner_deck  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POWER_LINE = re.compile(r"^\.param f0=2\.44e9 pav_dbm=-4$", re.MULTILINE)
FIGURES = ("pout_dbm", "gain_db", "de_pct", "pdc_mw")


class SweepError(RuntimeError):
    pass


def corner_deck(config, corner, out):
    """signoff writes the corner's rf deck with its header and cells; the sweep reuses it."""
    folder, text = signoff_corner_deck(config, "rf", corner, out)
    if len(POWER_LINE.findall(text)) != 1:
        raise SweepError(f"{corner}: the rf deck has no single '.param f0=2.44e9 pav_dbm=-4' line")
    return folder, text


def run_point(folder, text, corner, power):
    name = f"sweep_{power:+g}".replace("+", "p").replace("-", "m")
    deck = POWER_LINE.sub(f".param f0=2.44e9 pav_dbm={power:g}", text)
    try:
        # ngspice reads the kit's osdi models from the .spiceinit that signoff leaves in the run
        figures = read_figures(run_ngspice(name, deck, folder, home=folder.parents[2] / "spice"), FIGURES)
    except SpiceLogError as error:
        raise SweepError(f"{corner} at {power:g} dBm: {error}") from error

    # the rf deck prints its gain for -4 dBm available, so it is taken again here
    figures["gain_db"] = figures["pout_dbm"] - power
    return dict(corner=corner, pav_dbm=power, **figures)


def plot(rows, corners, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for corner in corners:
        points = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["pav_dbm"])
        powers = [row["pav_dbm"] for row in points]
        axes[0].plot(powers, [row["pout_dbm"] for row in points], marker=".", linewidth=0.8, label=corner)
        axes[1].plot(powers, [row["de_pct"] for row in points], marker=".", linewidth=0.8, label=corner)
    axes[0].axhline(6, color="grey", linewidth=0.5, linestyle="--")
    axes[1].axhline(25, color="grey", linewidth=0.5, linestyle="--")
    for axis, label in zip(axes, ("P_out (dBm)", "drain efficiency (%)")):
        axis.axvline(-4, color="grey", linewidth=0.5, linestyle=":")
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pa.toml")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--powers", default="-12,-10,-8,-6,-4,-2,0")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--csv", default="doc/drive_sweep.csv")
    parser.add_argument("--plot", default="doc/plots/drive_sweep.png")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    powers = [float(value) for value in args.powers.split(",")]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            decks = dict(zip(corners, pool.map(lambda corner: corner_deck(args.config, corner, out), corners)))
            jobs = [pool.submit(run_point, *decks[corner], corner, power) for corner in corners for power in powers]
            rows = [job.result() for job in jobs]
    except (OSError, ValueError, SweepError, SpiceLogError) as error:
        print(f"sweep_drive.py: {error}", file=sys.stderr)
        return 1

    with open(args.csv, "w", newline="") as handle:
        handle.write(f"# written by scripts/sweep_drive.py (make drive-sweep), rf bench on the netlists of {args.config}\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "pav_dbm", *FIGURES])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    plot(rows, corners, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
