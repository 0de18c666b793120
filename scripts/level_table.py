#!/usr/bin/env python3
"""The power model's four-level table at every corner and crossing, with the slice candidates it ranks."""

import argparse
import itertools
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import pa_model  # noqa: E402
from power_levels import MAIN_FINGERS, fingers  # noqa: E402

BENCHES = {3: "model", 2: "model_l2", 1: "model_l1", 0: "model_l0"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("pout_dbm", "pout_error_db", "textbook_pout_dbm", "rf_pout_dbm", "loss_db", "model_de_pct",
          "model_drain_mw", "current_limited", "rf_de_pct", "rf_pdc_mw", "v_supply", "r_choke", "r_on",
          "i_sat", "i_clip", "v_gb", "v_th", "v_swing", "r_load", "fingers")
STEP = (2.0, 8.0)
RANGE = 12.0


class TableError(RuntimeError):
    pass


def corner_names(config):
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise TableError(f"{config} names no corner")
    return names


def read_command_log(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise TableError(f"{path}: unread figure {line.strip()!r}") from error
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in NEEDED):
        raise TableError(f"{path}: a figure is not finite")
    return figures


def run_one(config, level, corner, out_root, schematic, reuse=False):
    bench = BENCHES[level]
    out = out_root / f"{bench}_{corner}"
    if not reuse:
        command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
        if schematic:
            command.append("--schematic")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out_root / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    log = out / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise TableError(f"{bench} at {corner} wrote no command log, see {out_root / (bench + '_' + corner + '.log')}")
    return level, corner, read_command_log(log)


def model_pout(figures, count):
    """The model's P_out in the load with count fingers conducting, from a level's inputs."""
    names = ("v_supply", "r_choke", "r_on", "i_sat", "i_clip", "v_gb", "v_th", "v_swing", "r_load")
    inputs = {name: figures[name] for name in names}
    per_finger = figures["fingers"]
    inputs["i_sat"] *= count / per_finger
    inputs["i_clip"] *= count / per_finger
    inputs["r_on"] *= per_finger / count
    return pa_model.dbm(pa_model.evaluate(inputs)["p_out"]) - figures["loss_db"]


def margin(powers):
    """Smallest distance of the steps from the ends of their window and of the range from its floor."""
    steps = [powers[level + 1] - powers[level] for level in (2, 1, 0)]
    return min([step - STEP[0] for step in steps] + [STEP[1] - step for step in steps]
               + [powers[3] - powers[0] - RANGE]), steps


def candidates(results, corners):
    """Thermometer slices a, b, c in fours, ranked by their worst margin over the corners, then by
    the worst margin of the two lower steps alone."""
    ranked = []
    for a, b, c in itertools.product(range(8, 41, 4), range(4, 41, 4), range(8, 81, 4)):
        worst = lower = math.inf
        for corner in corners:
            aux = results[(2, corner)]
            powers = {3: results[(3, corner)]["pout_dbm"], 2: model_pout(aux, a + b + c),
                      1: model_pout(aux, a + b), 0: model_pout(aux, a)}
            overall, steps = margin(powers)
            worst = min(worst, overall)
            lower = min([lower] + [step - STEP[0] for step in steps[1:]] + [STEP[1] - step for step in steps[1:]])
        ranked.append((worst, lower, a, b, c))
    ranked.sort(key=lambda item: (-round(item[0], 2), -round(item[1], 2), item[2] + item[3] + item[4]))
    return ranked


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/level_table")
    parser.add_argument("--doc", default="doc/level_table.md")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="simulate the core from its schematic")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out, simulate nothing")
    args = parser.parse_args()

    plan = [("signoff/pa.toml", name) for name in corner_names("signoff/pa.limits.toml")]
    plan += [("crossings/pa_crossings.toml", name) for name in corner_names("crossings/corners.toml")]
    out_root = ROOT / args.out
    out_root.mkdir(parents=True, exist_ok=True)
    jobs = [(config, level, corner) for config, corner in plan for level in BENCHES]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda job: run_one(*job, out_root, args.schematic, args.reuse), jobs))
    except (OSError, TableError) as error:
        print(f"level_table: {error}", file=sys.stderr)
        return 1
    results = {(level, corner): figures for level, corner, figures in found}
    corners = [corner for _, corner in plan]

    netlist = "the schematic of the core" if args.schematic else "the merged extraction of the core"
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [
        "# Power level table",
        "",
        "Written by `make level-table` (scripts/level_table.py), which runs the model benches at every level "
        f"(model, model_l2, model_l1, model_l0) at the five corners and the eight crossings on {netlist}, "
        f"with pa_match as its schematic, on the work tree of commit {commit}. It is not part of CI. "
        "The model is the on-resistance-aware model fed from the block simulations of its bench at that "
        "level; the transistors are the rf bench of the same level. P_out is in the 50 ohm load, drain "
        "efficiency is P_out over the drain supply's power, and the model's DC power is the drain supply's "
        "alone, while the transistors' DC power is both supplies'.",
        "",
        "| Corner | Level | Fingers | Model P_out (dBm) | Model efficiency (%) | Model drain DC (mW) | Limited by "
        "| Transistors P_out (dBm) | Transistors efficiency (%) | Transistors DC (mW) | Error (dB) "
        "| Textbook P_out (dBm) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for level in (3, 2, 1, 0):
            f = results[(level, corner)]
            limited = "current" if f["current_limited"] else "on-resistance"
            lines.append(f"| {corner} | {level} | {fingers(level)} | {f['pout_dbm']:.2f} | {f['model_de_pct']:.1f} "
                         f"| {f['model_drain_mw']:.2f} | {limited} | {f['rf_pout_dbm']:.2f} | {f['rf_de_pct']:.1f} "
                         f"| {f['rf_pdc_mw']:.2f} | {f['pout_error_db']:.2f} | {f['textbook_pout_dbm']:.2f} |")
    lines += ["", "## Steps", "",
              f"Each step must lie between {STEP[0]:g} and {STEP[1]:g} dB, and level 0 at least {RANGE:g} dB below "
              "level 3.", "",
              "| Corner | Model 3 to 2 (dB) | Model 2 to 1 (dB) | Model 1 to 0 (dB) | Model 3 to 0 (dB) "
              "| Transistors 3 to 2 (dB) | Transistors 2 to 1 (dB) | Transistors 1 to 0 (dB) | Transistors 3 to 0 (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for corner in corners:
        row = [corner]
        for key in ("pout_dbm", "rf_pout_dbm"):
            powers = {level: results[(level, corner)][key] for level in BENCHES}
            worst, steps = margin(powers)
            misses += worst < 0
            row += [f"{step:.2f}" for step in steps] + [f"{powers[3] - powers[0]:.2f}"]
        lines.append("| " + " | ".join(row) + " |")

    ranked = candidates(results, corners)
    chosen = next(item for item in ranked if item[2:] == (16, 16, 32))
    lines += ["", "## Slice candidates", "",
              "The model ranks thermometer slices a, b and c (level 0 is a, level 1 a and b, level 2 all three) "
              "in fours, since each slice is split into two halves of even finger counts. Each candidate's P_out "
              "at the lower levels is the model fed from level 2's inputs at that corner with the conducting "
              "width scaled, and its margin is the smallest distance of any step from the ends of its window or "
              "of the range from its floor, over every corner and crossing. The ten best and the slices as "
              "built:", "",
              "| a | b | c | Level 2 fingers | Worst margin (dB) | Worst margin of the lower steps (dB) |",
              "|---|---|---|---|---|---|"]
    for worst, lower, a, b, c in ranked[:10] + ([chosen] if chosen not in ranked[:10] else []):
        lines.append(f"| {a} | {b} | {c} | {a + b + c} | {worst:.2f} | {lower:.2f} |")
    (ROOT / args.doc).write_text("\n".join(lines) + "\n")
    print(f"{len(found)} model runs, {misses} corner(s) with a step or range outside its window; table in {args.doc}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
