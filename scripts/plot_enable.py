#!/usr/bin/env python3
"""Output power per carrier cycle after enable, from the waveform of an enable bench run."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pa/spec/enable", help="folder with one subfolder a corner")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--vdd", default="tt=1.2,ss_hot=1.14,ss_cold=1.14,ff_cold=1.26,ff_hot=1.26")
    parser.add_argument("--out", default="doc/plots/enable.png")
    args = parser.parse_args(argv)
    supplies = dict((name, float(value)) for name, value in (item.split("=") for item in args.vdd.split(",")))

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for corner in args.corners.split(","):
        path = pathlib.Path(args.run) / corner / "enable.txt"
        try:
            time, rfout, enable = settle.read_waveform(path)
            rising, falling = settle.edges(time, enable, supplies[corner] / 2)
        except (settle.WaveformError, KeyError) as error:
            print(f"plot_enable.py: {corner}: {error}", file=sys.stderr)
            return 1
        if len(rising) != 2 or len(falling) < 2:
            print(f"plot_enable.py: {corner}: expected two bursts", file=sys.stderr)
            return 1
        for axis, start, stop in zip(axes, rising, falling):
            ends, amplitudes = settle.cycle_amplitudes(time, rfout, start, stop)
            power = [10 * math.log10(max(a, 1e-9) ** 2 / (2 * settle.LOAD_OHM) / 1e-3) for a in amplitudes]
            axis.plot((ends - start) * 1e9, power, linewidth=0.8, label=corner)
    for axis, title in zip(axes, ("first burst, en before a clock edge", "second burst, en after a clock edge")):
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time after en (ns)", fontsize=8)
        axis.axhline(6, color="grey", linewidth=0.5, linestyle="--")
        axis.axvline(200, color="grey", linewidth=0.5, linestyle="--")
        axis.set_ylim(-10, 12)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("P_out per carrier cycle (dBm)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
