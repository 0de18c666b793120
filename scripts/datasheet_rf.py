#!/usr/bin/env python3
"""The rf bench at the band edges and into a 2:1 load at eight phases, the idle bench into the same loads,
and the datasheet budgets that they bear on."""

import argparse
import cmath
import concurrent.futures
import csv
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spice_log  # noqa: E402
from spice_log import SpiceLogError, read_figures, signoff_corner_deck  # noqa: E402

CARRIER = 2.44e9
REFERENCE_OHM = 50.0
VSWR_GAMMA = 1 / 3
PHASES = tuple(range(0, 360, 45))

# lines of the rf bench written at a multiple of the carrier, and the measures over its window
TUNED_LINES = (
    (r"\.param\s+f0=", "the carrier parameter f0", 1),
    (r"let\s+t1\s*=", "the window start t1", 1),
    (r"let\s+vcos\s*=", "the fundamental's cosine", 1),
    (r"let\s+vsin\s*=", "the fundamental's sine", 1),
    (r"let\s+h2cos\s*=", "the second harmonic's cosine", 2),
    (r"let\s+h2sin\s*=", "the second harmonic's sine", 2),
    (r"let\s+h3cos\s*=", "the third harmonic's cosine", 3),
    (r"let\s+h3sin\s*=", "the third harmonic's sine", 3),
)
WINDOW_MEASURES = ("qcos", "qsin", "q2cos", "q2sin", "q3cos", "q3sin", "ppa_w", "pcore_w",
                   "drain_max", "hv_max", "gate_max", "gate_min", "lv_max")

# a run that prints its figures can still have stopped, so these lines fail it first
STOP_LINE = re.compile(r"\berror\b|timestep too small|\baborted\b|\bfatal\b|\bmeas.*\bfailed\b|=\s*[-+]?(?:nan|inf)\b",
                       re.IGNORECASE)
REASON_LENGTH = 160



class DeckError(RuntimeError):
    pass


class PointFailure(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    frequency: float = CARRIER
    load: complex = REFERENCE_OHM

    @property
    def loaded(self):
        return abs(self.load - REFERENCE_OHM) > 1e-9 * REFERENCE_OHM


def reflected_load(phase_deg, gamma=VSWR_GAMMA, reference=REFERENCE_OHM):
    reflection = cmath.rect(gamma, math.radians(phase_deg))
    return reference * (1 + reflection) / (1 - reflection)


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    points: tuple
    figures: tuple
    columns: tuple


RF = Bench(
    "rf",
    (Point("band_low", 2.4e9), Point("carrier"), Point("band_high", 2.4835e9),
     *(Point(f"vswr_{phase}", load=reflected_load(phase)) for phase in PHASES)),
    ("pout_dbm", "de_pct", "stress_ratio", "h2_dbc", "h3_dbc"),
    ("corner", "point", "frequency_ghz", "load_ohm", "pout_dbm", "de_pct", "stress_ratio", "h2_dbc", "h3_dbc", "failure"),
)
IDLE = Bench(
    "idle",
    tuple(Point(f"vswr_{phase}", load=reflected_load(phase)) for phase in PHASES),
    ("growth_db", "out_dbm"),
    ("corner", "point", "load_ohm", "growth_db", "out_dbm", "failure"),
)
BENCHES = (RF, IDLE)


# deck variants

def spice_value(text):
    try:
        return spice_log.spice_value(text)
    except SpiceLogError as error:
        raise DeckError(str(error)) from error


def frequency_text(frequency):
    return f"{frequency / 1e9:.7g}e9"


def ohm_text(value):
    return f"{value:.1f}".rstrip("0").rstrip(".")


def load_text(impedance):
    if abs(impedance.imag) < 0.05:
        return ohm_text(impedance.real)
    return f"{ohm_text(impedance.real)}{'+' if impedance.imag > 0 else '-'}j{ohm_text(abs(impedance.imag))}"


def single_line(text, pattern, what):
    matches = list(re.finditer(rf"^[ \t]*{pattern}.*$", text, re.MULTILINE))
    if len(matches) != 1:
        raise DeckError(f"the deck has {len(matches)} lines for {what}, not exactly one")
    return matches[0]


def replace_line(text, pattern, what, edit):
    match = single_line(text, pattern, what)
    return text[:match.start()] + edit(match.group(0)) + text[match.end():]


def measure_pattern(name):
    return rf"meas\s+tran\s+{name}\s"


def window(text):
    """The deck's own measurement window, as written, and its length in carrier cycles."""
    line = single_line(text, measure_pattern("qcos"), "the fundamental's cosine term").group(0)
    match = re.search(r"\bfrom=(\S+)\s+to=(\S+)", line)
    if not match:
        raise DeckError(f"no window in {line.strip()!r}")
    start, stop = match.groups()
    cycles = (spice_value(stop) - spice_value(start)) * CARRIER
    if cycles < 1 or abs(cycles - round(cycles)) > 0.01:
        raise DeckError(f"the window {start} to {stop} is not a whole number of carrier cycles")
    return start, stop, round(cycles)


def frequency_term(text):
    return re.compile(rf"(?<![\w.]){re.escape(text)}(?![\w.])")


def retune(text, frequency):
    """The deck with its source, Fourier terms and window moved to another carrier, the window kept in cycles."""
    start, stop, cycles = window(text)
    new_start = f"{(spice_value(stop) - cycles / frequency) * 1e9:.5f}n"

    def swap(old, new):
        def edit(line):
            term = frequency_term(old)
            if not term.search(line):
                raise DeckError(f"no {old} in {line.strip()!r}")
            return term.sub(new, line)
        return edit

    for pattern, what, order in TUNED_LINES:
        text = replace_line(text, pattern, what, swap(frequency_text(order * CARRIER), frequency_text(order * frequency)))
    for name in WINDOW_MEASURES:
        text = replace_line(text, measure_pattern(name), f"the measure {name}",
                            swap(f"from={start}", f"from={new_start}"))

    # a term the lists above miss would still be measured at the old frequencies, so it fails here
    old_terms = [frequency_term(frequency_text(order * CARRIER)) for order in (1, 2, 3)]
    old_window = re.compile(rf"\bfrom={re.escape(start)}(?!\S)")
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if any(term.search(line) for term in old_terms) or old_window.search(line):
            raise DeckError(f"a carrier term is left after retuning: {line.strip()!r}")
    return text, (new_start, stop)


def load_lines(impedance, frequency, sensed):
    # parallel form, so rfout keeps a dc path to ground through the resistor, which the
    # dc block ahead of it does not give
    admittance = 1 / impedance
    omega = 2 * math.pi * frequency
    resistance = 1 / admittance.real
    if sensed:
        lines = ["vload rfout load_sense 0", f"rload load_sense 0 {resistance:.6g}"]
    else:
        lines = [f"rload rfout 0 {resistance:.6g}"]
    if admittance.imag < -1e-12:
        lines.append(f"lload rfout 0 {-1 / (omega * admittance.imag) * 1e9:.6g}n")
    elif admittance.imag > 1e-12:
        lines.append(f"cload rfout 0 {admittance.imag / omega * 1e12:.6g}p")
    return lines, resistance


def replace_load(text, lines):
    return replace_line(text, r"rload\s+rfout\s+0\s+50\s*$", "the 50 ohm load", lambda line: "\n".join(lines))


def append_to(text, command, vector):
    return replace_line(text, rf"{command}\s", f"the {command} command", lambda line: f"{line.rstrip()} {vector}")


def insert_before_endc(text, lines):
    return replace_line(text, r"\.endc\s*$", "the end of the control section", lambda line: "\n".join([*lines, line]))


def reload(text, impedance, frequency, span):
    """The deck with its 50 ohm load replaced, and P_out and drain efficiency taken from the load resistor's current."""
    start, stop = span
    lines, resistance = load_lines(impedance, frequency, sensed=True)
    text = replace_load(text, lines)
    text = append_to(text, "save", "i(vload)")
    text = append_to(text, "linearize", "i(vload)")
    omega = f"2*pi*{frequency_text(frequency)}"
    return insert_before_endc(text, [
        f"let load_cos = i(vload)*cos({omega}*time)",
        f"let load_sin = i(vload)*sin({omega}*time)",
        f"meas tran load_qcos integ load_cos from={start} to={stop}",
        f"meas tran load_qsin integ load_sin from={start} to={stop}",
        f"let load_current = 2*sqrt(load_qcos^2 + load_qsin^2)/({stop} - {start})",
        f"let load_pout_w = load_current^2*{resistance:.6g}/2",
        "let load_pout_dbm = 10*log10(load_pout_w/1e-3)",
        "let load_de_pct = 100*load_pout_w/ppa_w",
        "print load_pout_dbm load_de_pct",
    ])


def rf_variant(text, point):
    start, stop, _ = window(text)
    for pattern, what, _ in TUNED_LINES:
        single_line(text, pattern, what)
    for name in WINDOW_MEASURES:
        single_line(text, measure_pattern(name), f"the measure {name}")
    span = (start, stop)
    if point.frequency != CARRIER:
        text, span = retune(text, point.frequency)
    if point.loaded:
        text = reload(text, point.load, point.frequency, span)
    return text


def idle_variant(text, point):
    # the idle bench has no carrier, so the load is the one that is 2:1 at the carrier
    lines, _ = load_lines(point.load, CARRIER, sensed=False)
    return replace_load(text, lines)


def variant(bench, text, point):
    return rf_variant(text, point) if bench is RF else idle_variant(text, point)


# figures

def printed_names(bench, point):
    if bench is RF and point.loaded:
        return ["load_pout_dbm", "load_de_pct", *bench.figures[2:]]
    return list(bench.figures)


def first_stop(log):
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("Circuit:") or "no error" in text.lower():
            continue
        if STOP_LINE.search(text):
            return text
    return None


def short(reason):
    reason = " ".join(reason.split())
    return reason if len(reason) <= REASON_LENGTH else reason[:REASON_LENGTH - 3] + "..."


def point_figures(log, status, bench, point):
    """The point's figures from its log; a stop, a non-zero exit or an unread figure fails it."""
    stop = first_stop(log)
    if stop is not None:
        raise PointFailure(short(stop))
    if status != 0:
        raise PointFailure(f"ngspice exited with {status}")
    try:
        figures = read_figures(log, printed_names(bench, point))
    except SpiceLogError as error:
        raise PointFailure(short(str(error))) from error
    return {name.removeprefix("load_"): value for name, value in figures.items()}


# runs

def simulate(folder, name, text, home):
    """ngspice on one deck in folder, its log kept beside it, and its exit status."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, errors="replace",
                         env=dict(os.environ, HOME=str(home)))
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    return run.returncode, log


def corner_deck(config, bench, corner, out):
    try:
        return signoff_corner_deck(config, bench, corner, out)
    except SpiceLogError as error:
        raise DeckError(str(error)) from error


def empty_row(bench, corner, point):
    row = dict(corner=corner, point=point.name, load_ohm=load_text(point.load))
    if bench is RF:
        row["frequency_ghz"] = f"{point.frequency / 1e9:g}"
    return row


def failed_row(bench, corner, point, reason):
    return dict(empty_row(bench, corner, point), failure=short(reason))


def run_point(folder, text, bench, corner, point):
    """One point to its end, as a row with its figures or with the reason that it failed."""
    # ngspice takes the kit's models and one thread from the .spiceinit that signoff leaves beside the run
    home = folder.parents[2] / "spice"
    try:
        status, log = simulate(folder, f"{bench.name}_{point.name}", text, home)
        figures = point_figures(log, status, bench, point)
    except PointFailure as error:
        return failed_row(bench, corner, point, str(error))
    except OSError as error:
        return failed_row(bench, corner, point, f"ngspice did not run: {error}")
    return dict(empty_row(bench, corner, point), **figures)


def netlist_note(folder):
    """Which cells ran from an extraction, from the header that signoff writes into the run's cells."""
    try:
        lines = (folder / "cells.spice").read_text().splitlines()
    except OSError:
        return "netlists not read"
    extracted = [line[1:].strip().replace(", extracted by ", " extracted by ") for line in lines
                 if line.startswith("*") and ", extracted by " in line]
    return ", ".join(extracted) + ", the other cells from their schematics" if extracted else "schematic netlists only"


def checkout_note():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit.stdout.strip()}" + (" with local changes" if changes.stdout.strip() else "")


# tables

def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_csv(rows, bench, path, source):
    notes = {
        RF: ["load_ohm is the series equivalent at 2.44 GHz of a resistor in parallel with an inductor or capacitor, "
             "and pout_dbm and de_pct into it count the power in the resistor",
             "h2_dbc and h3_dbc are the rf bench's own harmonics of the load voltage over its window"],
        IDLE: ["load_ohm is the series equivalent at 2.44 GHz of a resistor in parallel with an inductor or capacitor",
               "growth_db and out_dbm are the idle bench's own figures, out_dbm being the load voltage's ac power "
               "referred to 50 ohm"],
    }[bench]
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by scripts/datasheet_rf.py (make datasheet-rf), {bench.name} bench of {source}\n")
        for note in notes:
            handle.write(f"# {note}\n")
        handle.write("# a point with a failure did not finish and has no figures\n")
        writer = csv.DictWriter(handle, fieldnames=bench.columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: cell(row[column]) if column in row else "" for column in bench.columns})


def print_table(rows, columns):
    widths = [max(len(column), *(len(cell(row.get(column, ""))) for row in rows)) for column in columns]
    print("  ".join(column.ljust(width) for column, width in zip(columns, widths)).rstrip())
    for row in rows:
        print("  ".join(cell(row.get(column, "")).ljust(width) for column, width in zip(columns, widths)).rstrip())


# budgets

@dataclasses.dataclass(frozen=True)
class Budget:
    name: str
    bench: str
    figure: str
    points: str
    limit: float
    sense: str
    unit: str

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        return {"min": f"at least {self.limit:g}{unit}", "max": f"at most {self.limit:g}{unit}",
                "band": f"within {self.limit:g}{unit} of 2.44 GHz"}[self.sense]


BUDGETS = (
    Budget("P_out into 2:1 VSWR", "rf", "pout_dbm", "loaded", 6.0, "min", "dBm"),
    Budget("H2 into 2:1 VSWR", "rf", "h2_dbc", "loaded", -25.0, "max", "dBc"),
    Budget("H3 into 2:1 VSWR", "rf", "h3_dbc", "loaded", -25.0, "max", "dBc"),
    Budget("H2 of the load voltage, 50 ohm", "rf", "h2_dbc", "matched", -30.0, "max", "dBc"),
    Budget("H3 of the load voltage, 50 ohm", "rf", "h3_dbc", "matched", -30.0, "max", "dBc"),
    Budget("stress ratio, every corner and into 2:1 VSWR", "rf", "stress_ratio", "all", 0.9, "max", ""),
    Budget("P_out across 2.400 to 2.4835 GHz", "rf", "pout_dbm", "edges", 0.3, "band", "dB"),
    Budget("idle growth into 2:1 VSWR", "idle", "growth_db", "all", 1.0, "max", "dB"),
)


@dataclasses.dataclass(frozen=True)
class Verdict:
    budget: Budget
    value: float = None
    corner: str = ""
    point: str = ""
    failed: int = 0
    judged: int = 0

    @property
    def missed(self):
        if self.value is None:
            return False
        if self.budget.sense == "min":
            return self.value < self.budget.limit
        if self.budget.sense == "max":
            return self.value > self.budget.limit
        return abs(self.value) > self.budget.limit

    @property
    def status(self):
        unjudged = f"not judged at {self.failed} point{'s' if self.failed != 1 else ''}"
        if self.missed:
            return "missed" + (f", {unjudged}" if self.failed else "")
        if self.failed:
            return unjudged
        return "met" if self.judged else "not run"


def budget_values(budget, rows):
    """(row, value) for every point that the budget covers, value None where the point or its reference failed."""
    points = {point.name: point for point in RF.points + IDLE.points}
    values = []
    for row in rows:
        point = points[row["point"]]
        selected = {"loaded": point.loaded, "matched": not point.loaded, "all": True,
                    "edges": point.frequency != CARRIER}[budget.points]
        if not selected:
            continue
        value = row.get(budget.figure)
        if budget.sense == "band":
            carrier = next((other for other in rows
                            if other["corner"] == row["corner"] and other["point"] == "carrier"), None)
            if carrier is None:
                continue
            value = None if value is None or budget.figure not in carrier else value - carrier[budget.figure]
        values.append((row, value))
    return values


def judge(budget, rows):
    values = budget_values(budget, rows)
    numbers = [(row, value) for row, value in values if value is not None]
    failed = len(values) - len(numbers)
    if not numbers:
        return Verdict(budget, failed=failed, judged=0)
    key = {"min": lambda item: item[1], "max": lambda item: -item[1], "band": lambda item: -abs(item[1])}[budget.sense]
    row, value = min(numbers, key=key)
    return Verdict(budget, value, row["corner"], row["point"], failed, len(numbers))


def print_budgets(verdicts):
    table = [dict(budget=verdict.budget.name, limit=verdict.budget.limit_text(),
                  worst="" if verdict.value is None else f"{verdict.value:.4g} {verdict.budget.unit}".rstrip(),
                  at=f"{verdict.corner} {verdict.point}".strip(), verdict=verdict.status)
             for verdict in verdicts]
    print_table(table, ("budget", "limit", "worst", "at", "verdict"))


# command

def names(text):
    return [name for name in text.split(",") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pa.toml")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold", help="corners of the rf bench")
    parser.add_argument("--idle-corners", default="tt,ff_cold", help="corners of the idle bench, empty for none")
    parser.add_argument("--points", default="", help="only these points of either bench, for example vswr_90")
    parser.add_argument("--out", default="build/datasheet_rf")
    parser.add_argument("--csv", help="rf table, out/datasheet_rf.csv unless given")
    parser.add_argument("--idle-csv", help="idle table, out/datasheet_idle.csv unless given")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    chosen = set(names(args.points))
    unknown = chosen - {point.name for bench in BENCHES for point in bench.points}
    if unknown:
        parser.error(f"no point named {', '.join(sorted(unknown))}")
    out = pathlib.Path(args.out).resolve()
    tables = {RF: pathlib.Path(args.csv) if args.csv else out / "datasheet_rf.csv",
              IDLE: pathlib.Path(args.idle_csv) if args.idle_csv else out / "datasheet_idle.csv"}
    plan = []
    for bench, corners in ((RF, names(args.corners)), (IDLE, names(args.idle_corners))):
        points = [point for point in bench.points if not chosen or point.name in chosen]
        if corners and points:
            plan.append((bench, corners, points))
    if not plan:
        parser.error("no corner and point selected")
    out.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        deck_jobs = {(bench, corner): pool.submit(corner_deck, args.config, bench.name, corner, out / bench.name)
                     for bench, corners, _ in plan for corner in corners}

        # every point runs to its end, and a point that can't run is a failed row, never a skipped one
        point_jobs = {}
        for bench, corners, points in plan:
            for corner in corners:
                try:
                    folder, text = deck_jobs[bench, corner].result()
                except (OSError, DeckError) as error:
                    reason = f"signoff sim: {error}"
                    for point in points:
                        point_jobs[bench, corner, point] = failed_row(bench, corner, point, reason)
                    continue
                for point in points:
                    try:
                        deck = variant(bench, text, point)
                    except DeckError as error:
                        point_jobs[bench, corner, point] = failed_row(bench, corner, point, str(error))
                        continue
                    point_jobs[bench, corner, point] = pool.submit(run_point, folder, deck, bench, corner, point)
        results = {key: job.result() if isinstance(job, concurrent.futures.Future) else job
                   for key, job in point_jobs.items()}

    source = f"{args.config} at {checkout_note()}"
    rows = {}
    for bench, corners, points in plan:
        rows[bench] = [results[bench, corner, point] for corner in corners for point in points]
        folders = [job.result()[0] for (deck_bench, _), job in deck_jobs.items()
                   if deck_bench is bench and job.exception() is None]
        note = netlist_note(folders[0]) if folders else "no netlist, every corner failed"
        write_csv(rows[bench], bench, tables[bench], f"{source}, {note}")
        print(f"{bench.name} bench, written to {tables[bench]}")
        print_table(rows[bench], bench.columns)
        print()

    failures = [(bench, row) for bench, bench_rows in rows.items() for row in bench_rows if row.get("failure")]
    total = sum(len(bench_rows) for bench_rows in rows.values())
    print(f"{total - len(failures)} of {total} points finished, {len(failures)} failed")
    for bench, row in failures:
        print(f"  {bench.name} {row['corner']} {row['point']}: {row['failure']}")
    print()
    print_budgets([judge(budget, rows.get(RF if budget.bench == "rf" else IDLE, [])) for budget in BUDGETS])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
