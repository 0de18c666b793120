#!/usr/bin/env python3
"""Self-checking bench and reset test of pa_ctrl in Icarus; prints failures and unknown_outputs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/pa_ctrl.sv", "rtl/pa_ctrl_clock_gate.sv"]
RUNS = (
    ("bench", "failures", RTL + ["benches/logic/pa_ctrl_model.sv", "benches/logic/pa_ctrl_tb.sv"]),
    ("reset", "unknown_outputs", RTL + ["benches/logic/pa_ctrl_reset_tb.sv"]),
)

# each bench stops itself by simulated time; these only catch a hung process
COMPILE_TIMEOUT = 120
SIMULATION_TIMEOUT = 600


class LogicError(RuntimeError):
    pass


def read_figure(log, name):
    """The value of the one line 'name = N' in a simulation log."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if not words or not re.match(rf"{name}\b", words[0]):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise LogicError(f"garbled figure line {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise LogicError(f"the log has no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"the log has {len(values)} '{name} = N' lines")
    return values[0]


def run(command, log_path, timeout):
    try:
        result = subprocess.run(command, cwd=log_path.parent, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not end within {timeout} s")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with code {result.returncode}, see {log_path}")
    return result.stdout


def simulate(label, figure, sources, folder):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")

    image = folder / f"logic_{label}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
        folder / f"logic_{label}_compile.log", COMPILE_TIMEOUT)

    log_path = folder / f"logic_{label}.log"
    log = run(["vvp", "-n", str(image)], log_path, SIMULATION_TIMEOUT)
    try:
        return read_figure(log, figure)
    except LogicError as error:
        raise LogicError(f"{error}, see {log_path}") from error


def run_folder(argument):
    environment = os.environ.get("SIGNOFF_DIR")
    if environment and argument and Path(argument).resolve() != Path(environment).resolve():
        raise LogicError(f"SIGNOFF_DIR is {environment}, but the folder {argument} was given")
    chosen = environment or argument
    if not chosen:
        raise LogicError("give a run folder, or set SIGNOFF_DIR")
    folder = Path(chosen).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        folder = run_folder(args.folder)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not installed or not on PATH")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # both runs go ahead so that either one's fault is reported, but figures are printed
    # only when both were read
    figures, errors = {}, []
    for label, figure, sources in RUNS:
        try:
            figures[figure] = simulate(label, figure, sources, folder)
        except LogicError as error:
            errors.append(f"{label}: {error}")
    if errors:
        for error in errors:
            print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
