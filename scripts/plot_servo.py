#!/usr/bin/env python3
"""Overshoot and settling of vgb after the load step of the start-up bench, case c, plotted at a few corners."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spice_log  # noqa: E402
from spice_log import SpiceLogError, read_figures, run_ngspice, signoff_corner_deck  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCH = "startup"
PROBE = "v(xcore_c.vgb)"
WAVEFORM = "servo_step.txt"
STEP_SOURCE = "vstep_c"

# windows of the bench's own measures
BEFORE_S = 50e-9
GUARD_S = 1e-9
FINAL_WINDOW_S = 100e-9

# the deck's band, 10% of the largest excursion from the level before the step
BAND_OF_PEAK = 0.1

# vgb counts as settled only if it stays in the band over the last two windows and their means
# differ by under a tenth of the band, because the final window alone averages a slow drift away
HOLD_S = 2 * FINAL_WINDOW_S
DRIFT_OF_BAND = 0.1

MIN_CHANGE_V = 10e-6

# the bench's own figures of the same run, which a wrong probe or column would miss
DECK_FIGURES = ("step_peak_mv", "step_final_mv", "step_settle_ns")
AGREEMENT_MV = 0.01
AGREEMENT_NS = 0.5

PRINTED = ("before_v", "step_final_mv", "step_peak_mv", "overshoot_mv", "overshoot_pct", "band_mv", "settle_ns")

PLOT_SPAN_NS = (-50.0, 400.0)


class StepError(ValueError):
    pass


def spice_value(text):
    try:
        return spice_log.spice_value(text)
    except SpiceLogError as error:
        raise StepError(str(error)) from error


def step_time(deck):
    """Delay of the step source's pulse, which starts the load step."""
    lines = re.findall(rf"(?im)^[ \t]*{STEP_SOURCE}[ \t].*$", deck)
    if len(lines) != 1:
        raise StepError(f"the deck has {len(lines)} lines for {STEP_SOURCE}, not exactly one")
    match = re.search(r"pulse\s*\(\s*(\S+)\s+(\S+)\s+(\S+)", lines[0], re.IGNORECASE)
    if not match:
        raise StepError(f"no pulse in {lines[0].strip()!r}")
    return spice_value(match.group(3))


def waveform_deck(deck):
    """The deck with vgb of case c written to the waveform file right after its transient."""
    lines = list(re.finditer(r"(?im)^[ \t]*tran[ \t].*$", deck))
    if len(lines) != 1:
        raise StepError(f"the deck has {len(lines)} tran lines, not exactly one")
    end = lines[0].end()
    written = f"\nset wr_vecnames\nset wr_singlescale\nwrdata {WAVEFORM} {PROBE}"
    return deck[:end] + written + deck[end:]


def read_waveform(path):
    """Time and vgb from a wrdata file whose header names the probe."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StepError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line.strip() and not line.startswith("#")]
    if not lines or [word.lower() for word in lines[0].split()] != ["time", PROBE]:
        raise StepError(f"{path}: the header is not 'time {PROBE}'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StepError(f"garbled waveform file {path}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] != 2:
        raise StepError(f"{path}: expected two columns, time and vgb, with at least 100 rows")
    if not np.all(np.isfinite(data)):
        raise StepError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StepError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1]


def window_mean(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise StepError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(points, time, value), points) / (stop - start)


def step_figures(time, vgb, step):
    """Levels, excursion, overshoot beyond the final value and settling time of vgb after a step at time step."""
    end = time[-1]
    before = window_mean(time, vgb, step - BEFORE_S, step - GUARD_S)
    final = window_mean(time, vgb, end - FINAL_WINDOW_S, end)
    change = final - before
    if abs(change) < MIN_CHANGE_V:
        raise StepError(f"vgb changes by {change * 1e6:.2f} uV over the step, too little to read")

    after = time >= step
    t_after, v_after = time[after], vgb[after]
    peak = np.max(np.abs(v_after - before))
    overshoot = max(float(np.max(np.sign(change) * (v_after - final))), 0.0)

    band = BAND_OF_PEAK * peak
    outside = np.nonzero(np.abs(v_after - final) > band)[0]
    if outside.size == 0:
        settled = step
    else:
        last = outside[-1]
        if last == len(t_after) - 1:
            raise StepError(f"vgb is outside {band * 1e3:.3f} mV of its final value at the end of the run, "
                            "it never settles")
        left = abs(v_after[last] - final) - band
        right = abs(v_after[last + 1] - final) - band
        settled = t_after[last] + left / (left - right) * (t_after[last + 1] - t_after[last])
    if settled > end - HOLD_S:
        raise StepError(f"vgb settles only {(end - settled) * 1e9:.1f} ns before the end of the run, "
                        f"less than the {HOLD_S * 1e9:.0f} ns that it must hold")
    drift = final - window_mean(time, vgb, end - 2 * FINAL_WINDOW_S, end - FINAL_WINDOW_S)
    if abs(drift) > DRIFT_OF_BAND * band:
        raise StepError(f"vgb still drifts by {drift * 1e6:.2f} uV in the last {FINAL_WINDOW_S * 1e9:.0f} ns, "
                        f"more than a tenth of the {band * 1e3:.3f} mV band, it never settles")

    return dict(
        before_v=before,
        final_v=final,
        step_final_mv=change * 1e3,
        step_peak_mv=peak * 1e3,
        overshoot_mv=overshoot * 1e3,
        overshoot_pct=100 * overshoot / abs(change),
        band_mv=band * 1e3,
        settle_ns=(settled - step) * 1e9,
    )


def check_agreement(figures, printed):
    pairs = (("step_peak_mv", "step_peak_mv", AGREEMENT_MV), ("step_final_mv", "step_final_mv", AGREEMENT_MV),
             ("settle_ns", "step_settle_ns", AGREEMENT_NS))
    for name, deck_name, tolerance in pairs:
        if abs(figures[name] - printed[deck_name]) > tolerance:
            raise StepError(f"the waveform gives {name} = {figures[name]:.4g} against the deck's "
                            f"{deck_name} = {printed[deck_name]:.4g}")


def named(corner, error):
    text = str(error)
    return StepError(text if text.startswith(f"{corner}: ") else f"{corner}: {text}")


def corner_result(corner, log, waveform, step):
    try:
        printed = read_figures(log, DECK_FIGURES)
        time, vgb = read_waveform(waveform)
        figures = step_figures(time, vgb, step)
        check_agreement(figures, printed)
    except (SpiceLogError, StepError) as error:
        raise named(corner, error) from error
    return dict(corner=corner, time=time - step, vgb=vgb, **figures)


def run_corner(config, corner, out):
    """signoff's corner deck of the start-up bench, rerun with vgb of case c written out."""
    try:
        folder, deck = signoff_corner_deck(config, BENCH, corner, out)
    except (OSError, SpiceLogError) as error:
        raise named(corner, error) from error
    try:
        step = step_time(deck)
        (folder / WAVEFORM).unlink(missing_ok=True)
        # ngspice reads the kit's osdi models from the .spiceinit that signoff leaves in the run
        log = run_ngspice("servo_step", waveform_deck(deck), folder, home=folder.parents[2] / "spice")
    except (OSError, StepError, SpiceLogError) as error:
        raise named(corner, error) from error
    return corner_result(corner, log, folder / WAVEFORM, step)


def plot(results, path):
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    low, high = PLOT_SPAN_NS
    for result in results:
        time_ns = result["time"] * 1e9
        change_mv = (result["vgb"] - result["before_v"]) * 1e3
        shown = (time_ns >= low) & (time_ns <= high)
        line, = axis.plot(time_ns[shown], change_mv[shown], linewidth=0.9,
                          label=f"{result['corner']}, {result['before_v']:.3f} V before")
        axis.plot(result["settle_ns"], np.interp(result["settle_ns"], time_ns, change_mv), marker="o", markersize=3,
                  color=line.get_color())
    axis.axvline(0, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlim(low, high)
    axis.set_xlabel("time after the load step (ns)", fontsize=8)
    axis.set_ylabel("vgb change (mV)", fontsize=8)
    axis.set_title("vgb after a load step of about 4 uA at the gate, dots at settling", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pa.toml")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--out", default="build/servo_step")
    parser.add_argument("--plot", default="doc/plots/servo_step.png")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_corner, args.config, corner, out) for corner in corners]
        errors = [str(future.exception()) for future in futures if future.exception() is not None]
    if errors:
        print("\n".join(f"plot_servo.py: {error}" for error in errors), file=sys.stderr)
        return 1

    results = [future.result() for future in futures]
    plot(results, args.plot)
    for result in results:
        for name in PRINTED:
            print(f"{result['corner']}.{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
