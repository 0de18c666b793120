import csv
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_rf  # noqa: E402
from datasheet_rf import IDLE, RF, PointFailure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = (CASES / "datasheet_rf_deck.sp").read_text()
IDLE_DECK = (CASES / "datasheet_idle_deck.sp").read_text()
STOP_DECK = (CASES / "datasheet_rf_stop.sp").read_text()
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def point(name, bench=RF):
    return next(point for point in bench.points if point.name == name)


def control_lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def load_impedance(text, frequency):
    """Impedance from rfout to ground of the load elements in a deck, with vload as a short."""
    admittance = 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith(("rload", "lload", "cload")):
            continue
        nodes = {("rfout" if node == "load_sense" else node) for node in fields[1:3]}
        assert nodes == {"rfout", "0"}, line
        element = value(fields[3])
        omega = 2 * math.pi * frequency
        admittance += {"r": 1 / element, "l": 1 / (1j * omega * element), "c": 1j * omega * element}[fields[0][0]]
    return 1 / admittance


# band edges

@pytest.mark.parametrize("name, frequency", [("band_low", 2.4e9), ("band_high", 2.4835e9)])
def test_band_edge_moves_carrier_harmonics_and_window(name, frequency):
    deck = datasheet_rf.variant(RF, DECK, point(name))
    lines = control_lines(deck)
    f1, f2, f3 = (f"{order * frequency / 1e9:.7g}e9" for order in (1, 2, 3))

    assert f".param f0={f1} pav_dbm=-4" in lines
    assert f"let t1 = 150n - 20/{f1}" in lines
    assert f"let vcos = v(rfout)*cos(2*pi*{f1}*time)" in lines
    assert f"let vsin = v(rfout)*sin(2*pi*{f1}*time)" in lines
    assert f"let h2cos = v(rfout)*cos(2*pi*{f2}*time)" in lines
    assert f"let h2sin = v(rfout)*sin(2*pi*{f2}*time)" in lines
    assert f"let h3cos = v(rfout)*cos(2*pi*{f3}*time)" in lines
    assert f"let h3sin = v(rfout)*sin(2*pi*{f3}*time)" in lines
    for old in ("2.44e9", "4.88e9", "7.32e9", "141.803n"):
        assert not any(old in line for line in lines), old

    windows = [re.search(r"from=(\S+) to=(\S+)", line) for line in lines if line.startswith("meas tran")]
    assert len(windows) == len(datasheet_rf.WINDOW_MEASURES) == 13
    for window in windows:
        assert window.group(2) == "150n"
        assert (150e-9 - value(window.group(1))) * frequency == pytest.approx(20, abs=1e-4)

    # comments keep their carrier, and nothing outside the control lines moves
    assert "* second and third harmonic at 4.88e9 and 7.32e9" in deck
    assert "vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)" in lines
    assert "rload rfout 0 50" in lines


def test_carrier_point_is_the_bench_itself():
    assert datasheet_rf.variant(RF, DECK, point("carrier")) == DECK


@pytest.mark.parametrize("line", [
    "let spare = v(rfout)*cos(2*pi*4.88e9*time)",
    "let spare = v(rfout)*sin(2*pi*7.32e9*time)",
    "let spare = v(rfout)*sin(2*pi*2.44e9*time)",
    "meas tran spare max v(rfout) from=141.803n to=150n",
])
def test_carrier_term_left_behind_fails(line):
    deck = DECK.replace(".endc", f"{line}\n.endc")
    with pytest.raises(datasheet_rf.DeckError, match="left after retuning"):
        datasheet_rf.variant(RF, deck, point("band_high"))


@pytest.mark.parametrize("name, line", [
    ("carrier", "let h3sin = v(rfout)*sin(2*pi*7.32e9*time)"),
    ("carrier", "meas tran q2cos integ h2cos from=141.803n to=150n"),
    ("band_low", "let h2cos = v(rfout)*cos(2*pi*4.88e9*time)"),
    ("band_low", "meas tran gate_min min v(xpa.gate) from=141.803n to=150n"),
    ("band_high", "let vsin = v(rfout)*sin(2*pi*2.44e9*time)"),
    ("band_low", ".param f0=2.44e9 pav_dbm=-4"),
    ("vswr_90", "rload rfout 0 50"),
    ("vswr_0", "linearize v(rfout) v(xpa.drain) v(xpa.gate) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)"),
    ("vswr_315", ".endc"),
    ("carrier", "meas tran qcos integ vcos from=141.803n to=150n"),
])
def test_missing_line_fails(name, line):
    assert DECK.count(line + "\n") == 1
    with pytest.raises(datasheet_rf.DeckError, match="not exactly one"):
        datasheet_rf.variant(RF, DECK.replace(line + "\n", ""), point(name))


def test_harmonic_written_at_another_multiple_fails():
    deck = DECK.replace("let h3cos = v(rfout)*cos(2*pi*7.32e9*time)", "let h3cos = v(rfout)*cos(2*pi*4.88e9*time)")
    with pytest.raises(datasheet_rf.DeckError, match="no 7.32e9"):
        datasheet_rf.variant(RF, deck, point("band_low"))


def test_doubled_line_fails():
    deck = DECK.replace("rload rfout 0 50\n", "rload rfout 0 50\nrload rfout 0 50\n")
    with pytest.raises(datasheet_rf.DeckError, match="2 lines for the 50 ohm load"):
        datasheet_rf.variant(RF, deck, point("vswr_180"))


def test_window_of_no_whole_cycles_fails():
    deck = DECK.replace("from=141.803n", "from=141.9n")
    with pytest.raises(datasheet_rf.DeckError, match="whole number"):
        datasheet_rf.variant(RF, deck, point("band_low"))


# the 2:1 loads

def test_eight_phases_on_both_benches():
    names = [f"vswr_{phase}" for phase in range(0, 360, 45)]
    assert [point.name for point in RF.points] == ["band_low", "carrier", "band_high", *names]
    assert [point.name for point in IDLE.points] == names


# by hand: 0 and 180 degrees are 50 (1 +- 1/3)/(1 -+ 1/3), 90 degrees is 50 (1 + j/3)/(1 - j/3) = 40 + j30,
# and 45 degrees is 50 (0.888889 + j0.471405)/0.639707 = 69.48 + j36.85
@pytest.mark.parametrize("phase, impedance", [(0, 100), (45, 69.48 + 36.85j), (90, 40 + 30j), (180, 25), (270, 40 - 30j)])
def test_loads_by_hand(phase, impedance):
    for bench, deck in ((RF, DECK), (IDLE, IDLE_DECK)):
        loaded = datasheet_rf.variant(bench, deck, point(f"vswr_{phase}", bench))
        assert abs(load_impedance(loaded, 2.44e9) - impedance) < 0.002 * abs(impedance)


@pytest.mark.parametrize("phase", range(0, 360, 45))
def test_every_load_is_two_to_one_at_its_phase(phase):
    deck = datasheet_rf.variant(RF, DECK, point(f"vswr_{phase}"))
    impedance = load_impedance(deck, 2.44e9)
    reflection = (impedance - 50) / (impedance + 50)
    assert abs(reflection) == pytest.approx(1 / 3, abs=1e-5)
    assert math.degrees(math.atan2(reflection.imag, reflection.real)) % 360 == pytest.approx(phase, abs=1e-3)

    lines = control_lines(deck)
    assert "rload rfout 0 50" not in lines
    assert [line.split()[-1] for line in lines if line.startswith(("save ", "linearize "))] == ["i(vload)"] * 2
    resistor = next(line.split()[-1] for line in lines if line.startswith("rload "))
    assert f"let load_pout_w = load_current^2*{resistor}/2" in lines
    assert "meas tran load_qcos integ load_cos from=141.803n to=150n" in lines


def test_idle_deck_keeps_its_kick_and_window():
    deck = datasheet_rf.variant(IDLE, IDLE_DECK, point("vswr_90", IDLE))
    lines = control_lines(deck)
    assert "rload rfout 0 50" not in lines
    assert "ikick 0 rfout pulse(0 2m 150n 50p 50p 100p 1)" in lines
    assert "meas tran p_late avg pinst from=250n to=300n" in lines
    assert not any(line.startswith("vload") for line in lines)


# 135 degrees by hand is 50 (0.888889 + j0.471405)/1.582516 = 28.08 + j14.89, and each phase
# above 180 degrees is the conjugate of its mirror below
def test_load_names():
    assert [datasheet_rf.load_text(point.load) for point in IDLE.points] == [
        "100", "69.5+j36.8", "40+j30", "28.1+j14.9", "25", "28.1-j14.9", "40-j30", "69.5-j36.8"]


# readings in ngspice, on small decks with a known answer

def ngspice_home(path):
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text("set num_threads=1\n")
    return path


@pytest.mark.parametrize("name, pout_dbm, de_pct", [
    ("band_high", 10.0, 100 * 10 / 12),
    ("band_low", 10.0, 100 * 10 / 12),
    # 1 V across 62.5 ohm in parallel with the inductor
    ("vswr_90", 10 * math.log10(1 / (2 * 62.5) / 1e-3), 100 * 8 / 12),
])
def test_known_waveform(tmp_path, name, pout_dbm, de_pct):
    home = ngspice_home(tmp_path)
    deck = datasheet_rf.variant(RF, (CASES / "datasheet_rf_known.sp").read_text(), point(name))
    status, log = datasheet_rf.simulate(tmp_path, "known", deck, home)
    figures = datasheet_rf.point_figures(log, status, RF, point(name))

    assert figures["h2_dbc"] == pytest.approx(-20, abs=0.15)
    assert figures["h3_dbc"] == pytest.approx(-32, abs=0.2)
    assert figures["pout_dbm"] == pytest.approx(pout_dbm, abs=0.05)
    assert figures["de_pct"] == pytest.approx(de_pct, abs=0.5)
    assert figures["stress_ratio"] == pytest.approx(1.2 / 3.3, rel=1e-3)


def test_stopped_run_is_a_failed_row_although_it_printed(tmp_path):
    folder = tmp_path / "tt" / "spec" / "rf" / "tt"
    folder.mkdir(parents=True)
    ngspice_home(tmp_path / "tt" / "spice")
    row = datasheet_rf.run_point(folder, STOP_DECK, RF, "tt", point("carrier"))

    assert "pout_dbm = 5.0" in (folder / "rf_carrier.log").read_text()
    assert row["failure"].startswith("doAnalyses: TRAN: Timestep too small")
    assert not any(figure in row for figure in RF.figures)


# figures read from a log

def test_loaded_point_takes_the_load_figures():
    figures = datasheet_rf.point_figures((CASES / "datasheet_rf_loaded.log").read_text(), 0, RF, point("vswr_90"))
    assert figures == {"pout_dbm": 8.41, "de_pct": 38.01, "stress_ratio": 0.8125, "h2_dbc": -33.12, "h3_dbc": -27.45}


def test_matched_point_takes_the_bench_figures():
    figures = datasheet_rf.point_figures((CASES / "datasheet_rf_loaded.log").read_text(), 0, RF, point("band_low"))
    assert figures["pout_dbm"] == 11.042
    assert figures["de_pct"] == 69.87


def test_idle_figures():
    figures = datasheet_rf.point_figures((CASES / "datasheet_idle.log").read_text(), 0, IDLE, point("vswr_0", IDLE))
    assert figures == {"growth_db": -1.188, "out_dbm": -129.6504062}


@pytest.mark.parametrize("case, name, reason", [
    ("garbled", "vswr_270", "unread figure"),
    ("missing", "carrier", "printed no h3_dbc"),
    ("missing", "band_high", "printed no h3_dbc"),
])
def test_garbled_or_missing_figure_fails(case, name, reason):
    with pytest.raises(PointFailure, match=reason):
        datasheet_rf.point_figures((CASES / f"datasheet_rf_{case}.log").read_text(), 0, RF, point(name))


@pytest.mark.parametrize("edit, reason", [
    (("growth_db = -1.1880000000e+00", "growth_db = nan"), "growth_db = nan"),
    (("growth_db = -1.1880000000e+00\n", ""), "printed no growth_db"),
    (("p_late              =  7.245186e-18 from=  2.500000e-07", "p_late = 0 from=  nan"), "from= nan"),
    (("Note: Simulation", " meas tran p_late avg pinst from=250n to=300n failed!\nNote: Simulation"), "failed!"),
])
def test_bad_idle_reading_fails(edit, reason):
    log = (CASES / "datasheet_idle.log").read_text()
    assert edit[0] in log
    with pytest.raises(PointFailure, match=re.escape(reason)):
        datasheet_rf.point_figures(log.replace(*edit), 0, IDLE, point("vswr_0", IDLE))


def test_first_error_line_is_the_reason():
    log = (CASES / "datasheet_rf_loaded.log").read_text().replace(
        "Note:", "Error: no such vector ppa_w\nError: RHS \"load_pout_w\" invalid\nNote:")
    with pytest.raises(PointFailure, match="^Error: no such vector ppa_w$"):
        datasheet_rf.point_figures(log, 0, RF, point("vswr_0"))


def test_nonzero_exit_fails_a_clean_log():
    with pytest.raises(PointFailure, match="ngspice exited with 1"):
        datasheet_rf.point_figures((CASES / "datasheet_rf_loaded.log").read_text(), 1, RF, point("vswr_0"))


# the whole run with the kit's simulations replaced

def fake_figures(bench, point):
    names = datasheet_rf.printed_names(bench, point)
    return "".join(f"{name} = {-31.5 if name.startswith('h') else 9.5:.6e}\n" for name in names)


# corner decks from the cases, and ngspice replaced by a log given for a point, or by a real run of the stop case
def fake_run(monkeypatch, tmp_path, logs=None, broken_corner=None):
    logs = logs or {}
    calls = []

    def corner_deck(config, bench, corner, out):
        if corner == broken_corner:
            raise datasheet_rf.DeckError(f"{corner}: signoff sim failed: no deck")
        folder = out / corner / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        ngspice_home(out / corner / "spice")
        (folder / "cells.spice").write_text("* The cells of bench rf\n* pa_core, extracted by the project\n* pa_core\n")
        return folder, DECK if bench == "rf" else IDLE_DECK

    real_simulate = datasheet_rf.simulate

    def simulate(folder, name, text, home):
        calls.append((folder.name, name))
        bench = RF if name.startswith("rf_") else IDLE
        log = logs.get((folder.name, name))
        if log == "stop":
            return real_simulate(folder, name, STOP_DECK, home)
        if log is not None:
            return log
        return 0, fake_figures(bench, point(name.split("_", 1)[1], bench))

    monkeypatch.setattr(datasheet_rf, "corner_deck", corner_deck)
    monkeypatch.setattr(datasheet_rf, "simulate", simulate)
    return calls


def run(tmp_path, *options):
    tables = tmp_path / "rf.csv", tmp_path / "idle.csv"
    status = datasheet_rf.main(["--out", str(tmp_path / "out"), "--csv", str(tables[0]), "--idle-csv", str(tables[1]),
                                "--jobs", "2", *options])
    return status, *(list(csv.DictReader(line for line in table.read_text().splitlines() if not line.startswith("#")))
                     for table in tables)


def test_whole_run_writes_every_point(monkeypatch, tmp_path, capsys):
    calls = fake_run(monkeypatch, tmp_path)
    status, rf_rows, idle_rows = run(tmp_path)
    assert status == 0
    assert [(row["corner"], row["point"]) for row in rf_rows] == [
        (corner, point.name) for corner in ("tt", "ss_hot", "ff_cold") for point in RF.points]
    assert [(row["corner"], row["point"]) for row in idle_rows] == [
        (corner, point.name) for corner in ("tt", "ff_cold") for point in IDLE.points]
    assert len(calls) == 33 + 16
    for row in rf_rows:
        assert [row[name] for name in RF.figures] == ["9.5", "9.5", "9.5", "-31.5", "-31.5"]
        assert row["failure"] == ""
    assert [row["load_ohm"] for row in rf_rows[:4]] == ["50", "50", "50", "100"]
    assert [row["frequency_ghz"] for row in rf_rows[:4]] == ["2.4", "2.44", "2.4835", "2.44"]

    header = (tmp_path / "rf.csv").read_text().splitlines()[0]
    assert header.startswith("# written by scripts/datasheet_rf.py (make datasheet-rf), rf bench of signoff/pa.toml")
    assert header.endswith("pa_core extracted by the project, the other cells from their schematics")
    assert "49 of 49 points finished, 0 failed" in capsys.readouterr().out


def test_failed_points_are_rows_and_the_others_still_run(monkeypatch, tmp_path, capsys):
    garbled = (0, fake_figures(RF, point("vswr_0")).replace("9.500000e+00", "9.5.0e+00", 1))
    calls = fake_run(monkeypatch, tmp_path, logs={
        ("tt", "rf_vswr_180"): "stop",
        ("ss_hot", "rf_vswr_0"): garbled,
        ("ff_cold", "rf_band_low"): (0, "pout_dbm = 9.5\n"),
        ("ff_cold", "idle_vswr_45"): (139, "Segmentation fault\n"),
    })
    status, rf_rows, idle_rows = run(tmp_path)
    assert status == 1
    assert len(calls) == 33 + 16
    assert len(rf_rows) == 33 and len(idle_rows) == 16

    failed = {(row["corner"], row["point"]): row for row in rf_rows + idle_rows if row["failure"]}
    assert set(failed) == {("tt", "vswr_180"), ("ss_hot", "vswr_0"), ("ff_cold", "band_low"), ("ff_cold", "vswr_45")}
    assert failed["tt", "vswr_180"]["failure"].startswith("doAnalyses: TRAN: Timestep too small")
    assert failed["ss_hot", "vswr_0"]["failure"].startswith("unread figure")
    assert failed["ff_cold", "band_low"]["failure"] == "ngspice printed no de_pct, stress_ratio, h2_dbc, h3_dbc"
    assert failed["ff_cold", "vswr_45"]["failure"] == "ngspice exited with 139"
    for row in failed.values():
        assert all(row.get(name, "") == "" for name in RF.figures + IDLE.figures)
    assert all(row["pout_dbm"] == "9.5" for row in rf_rows if not row["failure"])

    out = capsys.readouterr().out
    assert "45 of 49 points finished, 4 failed" in out
    assert "rf tt vswr_180: doAnalyses: TRAN: Timestep too small" in out
    assert re.search(r"P_out into 2:1 VSWR .* not judged at 2 points", out)
    assert re.search(r"P_out across 2.400 to 2.4835 GHz .* not judged at 1 point", out)


def test_corner_without_a_deck_fails_its_points_only(monkeypatch, tmp_path, capsys):
    calls = fake_run(monkeypatch, tmp_path, broken_corner="ss_hot")
    status, rf_rows, idle_rows = run(tmp_path)
    assert status == 1
    assert len(calls) == 22 + 16
    for row in rf_rows:
        assert bool(row["failure"]) == (row["corner"] == "ss_hot")
        if row["corner"] == "ss_hot":
            assert row["failure"] == "signoff sim: ss_hot: signoff sim failed: no deck"
            assert row["pout_dbm"] == ""
    assert "38 of 49 points finished, 11 failed" in capsys.readouterr().out


def test_deck_that_does_not_fit_fails_its_points(monkeypatch, tmp_path):
    calls = fake_run(monkeypatch, tmp_path)
    variant = datasheet_rf.variant

    def without_load(bench, text, point):
        return variant(bench, text.replace("rload rfout 0 50\n", "") if point.name == "vswr_270" else text, point)
    monkeypatch.setattr(datasheet_rf, "variant", without_load)

    status, rf_rows, idle_rows = run(tmp_path)
    assert status == 1
    assert len(calls) == 33 + 16 - 5
    failed = [(row["corner"], row["point"], row["failure"]) for row in rf_rows + idle_rows if row["failure"]]
    assert failed == [(corner, "vswr_270", "the deck has 0 lines for the 50 ohm load, not exactly one")
                      for corner in ("tt", "ss_hot", "ff_cold", "tt", "ff_cold")]


def test_point_and_corner_filter(monkeypatch, tmp_path):
    calls = fake_run(monkeypatch, tmp_path)
    tables = tmp_path / "rf.csv", tmp_path / "idle.csv"
    status = datasheet_rf.main(["--out", str(tmp_path / "out"), "--csv", str(tables[0]), "--idle-csv", str(tables[1]),
                                "--corners", "tt", "--idle-corners", "", "--points", "vswr_90"])
    assert status == 0
    assert calls == [("tt", "rf_vswr_90")]
    assert not tables[1].exists()


def test_unknown_point_is_refused(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path)
    with pytest.raises(SystemExit):
        datasheet_rf.main(["--out", str(tmp_path), "--points", "vswr_30"])


def test_missed_budget_keeps_exit_status(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, logs={
        ("ss_hot", "rf_vswr_270"): (0, fake_figures(RF, point("vswr_270")).replace("9.500000e+00", "5.800000e+00", 1))})
    status, _, _ = run(tmp_path)
    assert status == 0
    assert re.search(r"P_out into 2:1 VSWR +at least 6 dBm +5\.8 dBm +ss_hot vswr_270 +missed", capsys.readouterr().out)


# budgets

def rows(values, figure="pout_dbm", names=("vswr_0", "vswr_90"), corner="tt"):
    return [{"corner": corner, "point": name, figure: value} for name, value in zip(names, values)]


def verdict(name, table):
    budget = next(budget for budget in datasheet_rf.BUDGETS if budget.name == name)
    return datasheet_rf.judge(budget, table)


@pytest.mark.parametrize("values, worst, status", [
    ((6.5, 5.9), ("vswr_90", 5.9), "missed"),
    ((5.9, 6.5), ("vswr_0", 5.9), "missed"),
    ((7.1, 6.2), ("vswr_90", 6.2), "met"),
    ((6.2, 7.1), ("vswr_0", 6.2), "met"),
])
def test_lowest_power_is_worst(values, worst, status):
    result = verdict("P_out into 2:1 VSWR", rows(values))
    assert (result.point, result.value, result.status) == (*worst, status)


@pytest.mark.parametrize("values, worst", [((-26.0, -24.0), "vswr_90"), ((-24.0, -26.0), "vswr_0")])
def test_highest_harmonic_is_worst(values, worst):
    result = verdict("H3 into 2:1 VSWR", rows(values, "h3_dbc"))
    assert (result.point, result.value, result.status) == (worst, -24.0, "missed")


def test_harmonics_at_fifty_ohm_skip_the_loads():
    table = rows((-31.0, -29.0, -35.0), "h2_dbc", ("carrier", "vswr_0", "band_high"))
    result = verdict("H2 of the load voltage, 50 ohm", table)
    assert (result.point, result.value, result.status, result.judged) == ("carrier", -31.0, "met", 2)
    result = verdict("H2 into 2:1 VSWR", table)
    assert (result.point, result.value, result.status, result.judged) == ("vswr_0", -29.0, "met", 1)


@pytest.mark.parametrize("low, high, worst, delta, status", [
    (9.2, 8.6, "band_high", -0.4, "missed"),
    (8.6, 9.2, "band_low", -0.4, "missed"),
    (9.25, 8.9, "band_low", 0.25, "met"),
    (8.9, 9.25, "band_high", 0.25, "met"),
])
def test_band_edge_furthest_from_its_own_carrier_is_worst(low, high, worst, delta, status):
    table = rows((low, 9.0, high), names=("band_low", "carrier", "band_high"))
    # a carrier 1 dB higher at another corner, so a reference taken across corners shows as a 1 dB step
    table += rows((10.0, 10.0, 10.0), names=("band_low", "carrier", "band_high"), corner="ff_cold")
    result = verdict("P_out across 2.400 to 2.4835 GHz", table)
    assert (result.corner, result.point, result.status) == ("tt", worst, status)
    assert result.value == pytest.approx(delta)


def test_band_edge_needs_its_carrier():
    table = rows((9.2, 8.6), names=("band_low", "band_high"))
    assert verdict("P_out across 2.400 to 2.4835 GHz", table).status == "not run"
    table += [{"corner": "tt", "point": "carrier", "failure": "ngspice exited with 1"}]
    assert verdict("P_out across 2.400 to 2.4835 GHz", table).status == "not judged at 2 points"


@pytest.mark.parametrize("values, worst", [((0.2, 1.5), "vswr_90"), ((1.5, 0.2), "vswr_0")])
def test_idle_growth_worst(values, worst):
    result = verdict("idle growth into 2:1 VSWR", rows(values, "growth_db"))
    assert (result.point, result.value, result.status) == (worst, 1.5, "missed")


def test_failed_point_leaves_a_budget_unjudged():
    table = rows((6.5, None)) + [{"corner": "tt", "point": "vswr_180", "failure": "ngspice exited with 1"}]
    table[1].pop("pout_dbm")
    result = verdict("P_out into 2:1 VSWR", table)
    assert (result.point, result.status) == ("vswr_0", "not judged at 2 points")
    assert verdict("idle growth into 2:1 VSWR", []).status == "not run"


# the benches as signoff/pa.toml names them, so a measure renamed in the rf or idle bench fails
# here and not only in make datasheet-rf, outside CI
BENCH_DECKS = Path(__file__).resolve().parents[1] / "benches"


@pytest.mark.parametrize("bench", [RF, IDLE], ids=lambda bench: bench.name)
def test_every_point_of_the_project_benches(bench):
    text = (BENCH_DECKS / f"{bench.name}.sp").read_text()
    for each in bench.points:
        moved = each.loaded or each.frequency != datasheet_rf.CARRIER
        assert (datasheet_rf.variant(bench, text, each) != text) == moved, each.name
