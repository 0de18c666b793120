#!/usr/bin/env python3
"""Runs the kit's stock OpenROAD flow on pa_ctrl and prints its routing violations and derated slack."""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_DIR = ROOT / "flow" / "pa_ctrl"
PLATFORM = "ihp-sg13g2"
DESIGN = "pa_ctrl"
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 600
NUM_CORES = 2
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCK_PORT = "clk"
CLOCK_GATE = ("sg13g2_lgcp_1", "CLK")

# Rules on global density or on coverage over an 800 um window hold for the filled chip, never for a
# block this small, so the minimal deck's findings under them are printed apart and not counted, as
# signoff leaves density out for a block that is not a finished tile.
CHIP_DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


def route_violations(text):
    """Detailed-route DRC errors and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled route metrics: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics lack a count under {key}")
        counts.append(value)
    return tuple(counts)


def drc_violations(text):
    """Items of the KLayout DRC database, split into counted ones and chip-level density rules."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"garbled DRC database: {error}") from error
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("DRC database lacks its categories or items")

    descriptions = {}
    for category in categories.iter("category"):
        descriptions[(category.findtext("name") or "").strip()] = category.findtext("description") or ""

    counted, density = [], []
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise FlowError("DRC item without a category")
        if CHIP_DENSITY_RULE.search(descriptions.get(name, "")):
            density.append(name)
        else:
            counted.append(name)
    return counted, density


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from an OpenSTA log."""
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise FlowError(f"timing run failed: {errors[0]}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} lines of worst {kind} slack, expected one")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"unparsed worst {kind} slack '{found[0]}'") from error
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so nothing is constrained")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def corner_slack(setup, hold):
    return min(setup, hold)


def clock_loads(netlist):
    """(cell, pin) of every instance pin on the clock port's net in a flat gate-level netlist."""
    if not re.search(rf"^\s*input\s+{CLOCK_PORT}\s*;", netlist, re.MULTILINE):
        raise FlowError(f"netlist has no input {CLOCK_PORT}")
    if re.search(rf"^\s*assign\b.*\b{CLOCK_PORT}\b", netlist, re.MULTILINE):
        raise FlowError(f"{CLOCK_PORT} is assigned to another net")
    loads = []
    for statement in netlist.split(";"):
        instance = re.match(r"\s*(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", statement, re.DOTALL)
        if not instance or instance.group(1) in ("module", "input", "output", "inout", "wire"):
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instance.group(3)):
            if net == CLOCK_PORT:
                loads.append((instance.group(1), pin))
    return loads


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error}") from error


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing result {path}")
    return path


def run(command, log_path, timeout, cwd, env=None):
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}")
    if code != 0:
        raise FlowError(f"{' '.join(command[:2])} failed with exit code {code}, see {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is unset")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        raise FlowError("no run folder: set SIGNOFF_DIR or name one")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # tools and platform
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    platform_dir = flow_home / "platforms" / PLATFORM
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file() or not platform_dir.is_dir():
        raise FlowError(f"FLOW_HOME does not hold OpenROAD-flow-scripts with the {PLATFORM} platform")
    libraries = {corner: platform_dir / "lib" / name for corner, name in CORNER_LIBERTY.items()}
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")

    # stock flow
    # Make does not notice a changed config.mk, so every run starts from an empty work area.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}", f"FLOW_HOME={flow_home}",
         f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish", "drc"],
        folder / "flow.log", FLOW_TIMEOUT_S, folder)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    loads = clock_loads(read(results / "6_final.v"))
    if loads != [CLOCK_GATE]:
        raise FlowError(f"{CLOCK_PORT} must drive only the clock gate, it drives {loads}")

    # violations: detailed route and antenna check from 5_2_route.json, KLayout DRC from 6_drc.lyrdb
    route_errors, antenna_nets = route_violations(read(logs / "5_2_route.json"))
    drc_counted, drc_density = drc_violations(read(reports / "6_drc.lyrdb"))
    if drc_density:
        print(f"note: {len(drc_density)} chip-level density findings not counted: "
              f"{', '.join(sorted(set(drc_density)))}", file=sys.stderr)
    violations = route_errors + antenna_nets + len(drc_counted)

    # derated slack, one corner a session
    slacks = {}
    for corner, liberty in libraries.items():
        environment = dict(os.environ, SLACK_LIBERTY=str(liberty), SLACK_ODB=str(existing(results / "6_final.odb")),
                           SLACK_SPEF=str(existing(results / "6_final.spef")),
                           SLACK_SDC=str(DESIGN_DIR / "constraint.sdc"))
        log_path = folder / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN_DIR / "slack.tcl")],
            log_path, STA_TIMEOUT_S, folder, environment)
        slacks[corner] = corner_slack(*worst_slacks(read(log_path)))

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"density_findings = {len(drc_density)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
