#!/usr/bin/env python3
"""P_out and drain efficiency at the band edges, into a 2:1 load at four phases, and the harmonics, from the rf bench."""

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
from spice_log import SpiceLogError, read_figures, signoff_corner_deck  # noqa: E402

CARRIER = 2.44e9
CARRIER_TEXT = "2.44e9"
REFERENCE_OHM = 50.0
VSWR_GAMMA = 1 / 3

# lines of the rf bench that carry the carrier frequency or the measurement window
TUNED_LINES = (
    (r"\.param\s+f0=", "the carrier parameter f0"),
    (r"let\s+t1\s*=", "the window start t1"),
    (r"let\s+vcos\s*=", "the fundamental's cosine"),
    (r"let\s+vsin\s*=", "the fundamental's sine"),
)
WINDOW_MEASURES = ("qcos", "qsin", "ppa_w", "pcore_w", "drain_max", "vdg_max", "gate_max", "gate_min", "lv_max")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
COLUMNS = ("corner", "point", "frequency_ghz", "load_ohm", "pout_dbm", "de_pct", "stress_ratio", "h2_dbc", "h3_dbc")


class DeckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    frequency: float
    load: complex = REFERENCE_OHM
    harmonics: bool = False

    @property
    def loaded(self):
        return abs(self.load - REFERENCE_OHM) > 1e-9 * REFERENCE_OHM


def reflected_load(phase_deg, gamma=VSWR_GAMMA, reference=REFERENCE_OHM):
    reflection = cmath.rect(gamma, math.radians(phase_deg))
    return reference * (1 + reflection) / (1 - reflection)


POINTS = (
    Point("band_low", 2.4e9),
    Point("carrier", CARRIER, harmonics=True),
    Point("band_high", 2.4835e9),
    *(Point(f"vswr_{phase}", CARRIER, reflected_load(phase)) for phase in (0, 90, 180, 270)),
)


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise DeckError(f"unread value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def frequency_text(frequency):
    return f"{frequency / 1e9:.7g}e9"


def load_text(impedance):
    if abs(impedance.imag) < 1e-6:
        return f"{impedance.real:.0f}"
    return f"{impedance.real:.0f}{'+' if impedance.imag > 0 else '-'}j{abs(impedance.imag):.0f}"


def single_line(text, pattern, what):
    matches = list(re.finditer(rf"^[ \t]*{pattern}.*$", text, re.MULTILINE))
    if len(matches) != 1:
        raise DeckError(f"the rf deck has {len(matches)} lines for {what}, not exactly one")
    return matches[0]


def replace_line(text, pattern, what, edit):
    match = single_line(text, pattern, what)
    return text[:match.start()] + edit(match.group(0)) + text[match.end():]


def window(text):
    """The deck's own measurement window, as written, and its length in carrier cycles."""
    line = single_line(text, r"meas\s+tran\s+qcos\s", "the fundamental's cosine term").group(0)
    match = re.search(r"\bfrom=(\S+)\s+to=(\S+)", line)
    if not match:
        raise DeckError(f"no window in {line.strip()!r}")
    start, stop = match.groups()
    cycles = (spice_value(stop) - spice_value(start)) * CARRIER
    if cycles < 1 or abs(cycles - round(cycles)) > 0.01:
        raise DeckError(f"the window {start} to {stop} is not a whole number of carrier cycles")
    return start, stop, round(cycles)


def retune(text, frequency):
    """The deck with its source, Fourier terms and window moved to another carrier, the window kept in cycles."""
    start, stop, cycles = window(text)
    new_frequency = frequency_text(frequency)
    new_start = f"{(spice_value(stop) - cycles / frequency) * 1e9:.5f}n"

    def swap(old, new):
        def edit(line):
            if old not in line:
                raise DeckError(f"no {old} in {line.strip()!r}")
            return line.replace(old, new)
        return edit

    for pattern, what in TUNED_LINES:
        text = replace_line(text, pattern, what, swap(CARRIER_TEXT, new_frequency))
    for name in WINDOW_MEASURES:
        text = replace_line(text, rf"meas\s+tran\s+{name}\s", f"the measure {name}", swap(f"from={start} ", f"from={new_start} "))

    # a term the lists above miss would still be measured at the carrier, so it fails here
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if CARRIER_TEXT in line or f"from={start} " in line:
            raise DeckError(f"a carrier term is left after retuning: {line.strip()!r}")
    return text, (new_start, stop)


def load_lines(impedance, frequency):
    # parallel form, so rfout keeps a dc path to ground through the resistor, which the
    # coupling capacitor ahead of it does not give
    admittance = 1 / impedance
    omega = 2 * math.pi * frequency
    lines = ["vload rfout load_sense 0", f"rload load_sense 0 {1 / admittance.real:.6g}"]
    if admittance.imag < -1e-12:
        lines.append(f"lload rfout 0 {-1 / (omega * admittance.imag) * 1e9:.6g}n")
    elif admittance.imag > 1e-12:
        lines.append(f"cload rfout 0 {admittance.imag / omega * 1e12:.6g}p")
    return lines, 1 / admittance.real


def append_to(text, command, vector):
    return replace_line(text, rf"{command}\s", f"the {command} command", lambda line: f"{line.rstrip()} {vector}")


def insert_before_endc(text, lines):
    return replace_line(text, r"\.endc\s*$", "the end of the control section", lambda line: "\n".join([*lines, line]))


def reload(text, impedance, frequency, span):
    """The deck with its 50 ohm load replaced, and P_out and drain efficiency taken from the load resistor's current."""
    start, stop = span
    lines, resistance = load_lines(impedance, frequency)
    text = replace_line(text, r"rload\s+rfout\s+0\s+50\s*$", "the 50 ohm load", lambda line: "\n".join(lines))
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


def harmonics(text, frequency, span):
    """The deck with the second and third harmonic of the load voltage against its fundamental."""
    start, stop = span
    lines = []
    for order in (1, 2, 3):
        omega = f"2*pi*{frequency_text(order * frequency)}"
        lines += [
            f"let h{order}_cos = v(rfout)*cos({omega}*time)",
            f"let h{order}_sin = v(rfout)*sin({omega}*time)",
            f"meas tran h{order}_qcos integ h{order}_cos from={start} to={stop}",
            f"meas tran h{order}_qsin integ h{order}_sin from={start} to={stop}",
            f"let h{order}_amplitude = sqrt(h{order}_qcos^2 + h{order}_qsin^2)",
        ]
    lines += [
        "let h2_dbc = 20*log10(h2_amplitude/h1_amplitude)",
        "let h3_dbc = 20*log10(h3_amplitude/h1_amplitude)",
        "print h2_dbc h3_dbc",
    ]
    return insert_before_endc(text, lines)


def variant(text, point):
    start, stop, _ = window(text)
    span = (start, stop)
    if point.frequency != CARRIER:
        text, span = retune(text, point.frequency)
    if point.loaded:
        text = reload(text, point.load, point.frequency, span)
    if point.harmonics:
        text = harmonics(text, point.frequency, span)
    return text


def figure_names(point):
    names = ["load_pout_dbm", "load_de_pct"] if point.loaded else ["pout_dbm", "de_pct"]
    names.append("stress_ratio")
    if point.harmonics:
        names += ["h2_dbc", "h3_dbc"]
    return names


def point_figures(log, point):
    figures = read_figures(log, figure_names(point))
    if point.loaded:
        figures["pout_dbm"] = figures.pop("load_pout_dbm")
        figures["de_pct"] = figures.pop("load_de_pct")
    return figures


def simulate(folder, name, text, home):
    """ngspice on one deck in folder, its log kept beside it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(home)))
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise DeckError(f"ngspice exited with {run.returncode}, see {folder / name}.log")
    return log


def corner_deck(config, corner, out):
    try:
        return signoff_corner_deck(config, "rf", corner, out)
    except SpiceLogError as error:
        raise DeckError(str(error)) from error


def run_point(folder, text, corner, point):
    try:
        log = simulate(folder, f"datasheet_{point.name}", text, folder.parents[2] / "spice")
        figures = point_figures(log, point)
    except (OSError, DeckError, SpiceLogError) as error:
        raise DeckError(f"{corner}, {point.name}: {error}") from error
    return dict(corner=corner, point=point.name, frequency_ghz=f"{point.frequency / 1e9:g}", load_ohm=load_text(point.load),
                **figures)


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_csv(rows, path, config):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by scripts/datasheet_rf.py (make datasheet-rf), rf bench on the netlists of {config}\n")
        handle.write("# load_ohm is the series equivalent at the point's frequency, and h2_dbc and h3_dbc are taken "
                     "into 50 ohm at 2.44 GHz only and are empty at the other points\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: cell(row[column]) if column in row else "" for column in COLUMNS})


def print_table(rows):
    widths = [max(len(column), *(len(cell(row.get(column, ""))) for row in rows)) for column in COLUMNS]
    print("  ".join(column.ljust(width) for column, width in zip(COLUMNS, widths)))
    for row in rows:
        print("  ".join(cell(row.get(column, "")).ljust(width) for column, width in zip(COLUMNS, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pa.toml")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--out", default="build/datasheet_rf")
    parser.add_argument("--csv", default="doc/datasheet_rf.csv")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    errors = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        try:
            decks = dict(zip(corners, pool.map(lambda corner: corner_deck(args.config, corner, out), corners)))
        except (OSError, DeckError) as error:
            print(f"datasheet_rf.py: {error}", file=sys.stderr)
            return 1

        # every variant is written before any run, so a deck that does not fit fails at once
        jobs = []
        for corner in corners:
            folder, text = decks[corner]
            for point in POINTS:
                try:
                    jobs.append((corner, point, variant(text, point)))
                except DeckError as error:
                    errors.append(f"{corner}, {point.name}: {error}")
        if errors:
            print("\n".join(f"datasheet_rf.py: {error}" for error in errors), file=sys.stderr)
            return 1

        futures = [pool.submit(run_point, decks[corner][0], deck, corner, point) for corner, point, deck in jobs]
        for future in concurrent.futures.as_completed(futures):
            if not future.cancelled() and future.exception() is not None:
                errors.append(str(future.exception()))
                for pending in futures:
                    pending.cancel()
    if errors:
        print("\n".join(f"datasheet_rf.py: {error}" for error in errors), file=sys.stderr)
        return 1

    rows = [future.result() for future in futures]
    write_csv(rows, args.csv, args.config)
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
