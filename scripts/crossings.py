#!/usr/bin/env python3
"""Run each block's shortest bench once at every crossing corner and write doc/crossings.md."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# configuration, bench, the block whose shortest bench it is
PLAN = [
    ("crossings/pa_crossings.toml", "rf", "pa_match and the whole rf path"),
    ("crossings/pa_crossings.toml", "overlap_bound", "the whole rf path on the overlap bound"),
    ("crossings/pa_crossings.toml", "idle", "the enabled amplifier, stability"),
    ("crossings/pa_crossings.toml", "startup", "the core's bias and start-up"),
    ("crossings/pa_out_crossings.toml", "pa_out_dc", "pa_out"),
    ("crossings/pa_driver_crossings.toml", "swing", "pa_driver"),
    ("crossings/pa_bias_crossings.toml", "pa_bias_feed", "pa_bias"),
    ("crossings/pa_startup_crossings.toml", "pa_startup_clamp", "pa_startup"),
    ("crossings/pa_core_crossings.toml", "pa_core_bias", "the assembled core"),
]

HEADER = """# Crossings of the ranges

The five signed-off corners pair slow devices with the low supply and fast devices with the high supply, with the passives following the devices. Each block's shortest bench was also run once at the crossings that the specification's ranges allow: slow devices at the high supply, fast devices at the low supply, and passives against transistors (resistors and capacitors at bcs with ss devices, and at wcs with ff devices), each at -40 and 85 C. The drawn blocks are simulated as the configuration names them (the merged extraction of the core in the amplifier's benches, Magic's netlist in the block and core benches). The rf path is also run on the overlap bound (the rf bench on the merged extraction with the cards' gate overlap put back, a low bound on P_out and drain efficiency), so every crossing has both the signed-off extraction and the bound.

This file is written by `make crossings` (scripts/crossings.py). It is not part of CI. Every run is listed, failures too. The status column is signoff's own, and a row that the specification sets at one corner only is marked where it does not bind.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
"""


class CrossingError(RuntimeError):
    pass


def crossing_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{path} holds no corner")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp", "res"):
            if key not in corner:
                raise CrossingError(f"corner {corner.get('name', '?')} in {path} has no {key}")
    return corners


def bound_corners(config):
    """Row text (about, else name) to the corners that a row is limited to, through the includes."""
    bound = {}
    pending = [config]
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            if "corners" in spec:
                bound[spec.get("about", spec["name"])] = spec["corners"]
                bound[spec["name"]] = spec["corners"]
    return bound


def run_one(config, bench, corner, out_root):
    out = out_root / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = out_root / f"{bench}_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    rows = []
    table = out / "spec" / "table.md"
    if table.is_file():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8:
                raise CrossingError(f"{table}: unread line {line!r}")
            rows.append({"row": cells[0], "value": cells[2], "unit": cells[3], "where": cells[4], "status": cells[7]})
    last = (result.stdout.strip().splitlines() or ["no output"])[-1]
    return {"bench": bench, "corner": corner, "code": result.returncode, "rows": rows, "last": last}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    corners = crossing_corners("crossings/corners.toml")
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    jobs = [(config, bench, corner["name"]) for config, bench, _ in PLAN for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, out_root), jobs))

    lines = [HEADER.rstrip("\n")]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {corner['res']} |")
    lines += ["", "## Results", "", "| Bench | Block | Corner | Row | Figure | Unit | Status |", "|---|---|---|---|---|---|---|"]
    blocks = {bench: block for _, bench, block in PLAN}
    bounds = {config: bound_corners(config) for config, _, _ in PLAN}
    configs = {bench: config for config, bench, _ in PLAN}
    failed = 0
    for result in results:
        if not result["rows"]:
            failed += 1
            lines.append(f"| {result['bench']} | {blocks[result['bench']]} | {result['corner']} | (run failed) | | | {result['last']} |")
            continue
        for row in result["rows"]:
            only = bounds[configs[result["bench"]]].get(row["row"])
            if only and row["where"] not in only:
                row["status"] += f" (binds only at {', '.join(only)})"
            lines.append(f"| {result['bench']} | {blocks[result['bench']]} | {row['where']} | {row['row']} | "
                         f"{row['value']} | {row['unit']} | {row['status']} |")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    lines += ["", "Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0`, with its deck and log under "
              f"build/crossings/, on the work tree of commit {commit or 'unknown'}."]
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"{len(results)} crossing runs, {failed} failed to run; results in {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
