import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_rf  # noqa: E402
from spice_log import SpiceLogError, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = (CASES / "datasheet_rf_deck.sp").read_text()
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def points(name):
    return next(point for point in datasheet_rf.POINTS if point.name == name)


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


# deck substitutions

@pytest.mark.parametrize("name, frequency", [("band_low", 2.4e9), ("band_high", 2.4835e9)])
def test_band_edge_moves_source_fourier_terms_and_window(name, frequency):
    deck = datasheet_rf.variant(DECK, points(name))
    lines = control_lines(deck)

    assert f".param f0={frequency / 1e9:g}e9 pav_dbm=-4" in lines
    assert f"let vcos = v(rfout)*cos(2*pi*{frequency / 1e9:g}e9*time)" in lines
    assert f"let vsin = v(rfout)*sin(2*pi*{frequency / 1e9:g}e9*time)" in lines
    assert f"let t1 = 150n - 20/{frequency / 1e9:g}e9" in lines
    assert not any("2.44e9" in line or "141.803n" in line for line in lines)

    windows = [re.search(r"from=(\S+) to=(\S+)", line) for line in lines if line.startswith("meas tran")]
    assert len(windows) == len(datasheet_rf.WINDOW_MEASURES)
    for window in windows:
        assert window.group(2) == "150n"
        assert (150e-9 - value(window.group(1))) * frequency == pytest.approx(20, abs=1e-4)

    # the comment keeps its carrier, and nothing outside the control lines moves
    assert "* the last 20 cycles at 2.44e9, from 141.803n" in deck
    assert "vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)" in lines
    assert "rload rfout 0 50" in lines


def test_carrier_point_keeps_the_deck_and_adds_harmonics():
    deck = datasheet_rf.variant(DECK, points("carrier"))
    assert deck.startswith(DECK.split(".endc")[0])
    assert "rload rfout 0 50" in deck
    assert "let h3_cos = v(rfout)*cos(2*pi*7.32e9*time)" in deck
    assert "meas tran h2_qsin integ h2_sin from=141.803n to=150n" in deck
    assert deck.rstrip().endswith("print h2_dbc h3_dbc\n.endc\n.end")


@pytest.mark.parametrize("phase, impedance", [(0, 100), (90, 40 + 30j), (180, 25), (270, 40 - 30j)])
def test_mismatched_load_has_its_impedance_at_the_carrier(phase, impedance):
    deck = datasheet_rf.variant(DECK, points(f"vswr_{phase}"))
    assert abs(load_impedance(deck, 2.44e9) - impedance) < 0.005 * abs(impedance)
    reflection = (impedance - 50) / (impedance + 50)
    assert abs(reflection) == pytest.approx(1 / 3)
    assert math.degrees(math.atan2(reflection.imag, reflection.real)) % 360 == pytest.approx(phase, abs=1e-6)

    lines = control_lines(deck)
    assert "rload rfout 0 50" not in lines
    assert [line.split()[-1] for line in lines if line.startswith(("save ", "linearize "))] == ["i(vload)"] * 2
    resistor = next(line.split()[-1] for line in lines if line.startswith("rload "))
    assert f"let load_pout_w = load_current^2*{resistor}/2" in lines
    assert "meas tran load_qcos integ load_cos from=141.803n to=150n" in lines


@pytest.mark.parametrize("name, line", [
    ("band_low", "meas tran gate_min min v(xpa.gate) from=141.803n to=150n"),
    ("band_high", "let vsin = v(rfout)*sin(2*pi*2.44e9*time)"),
    ("band_low", ".param f0=2.44e9 pav_dbm=-4"),
    ("vswr_90", "rload rfout 0 50"),
    ("vswr_0", "linearize v(rfout) v(xpa.drain) v(xpa.gate) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)"),
    ("carrier", ".endc"),
    ("carrier", "meas tran qcos integ vcos from=141.803n to=150n"),
])
def test_missing_line_fails(name, line):
    assert DECK.count(line + "\n") == 1
    with pytest.raises(datasheet_rf.DeckError, match="not exactly one"):
        datasheet_rf.variant(DECK.replace(line + "\n", ""), points(name))


def test_doubled_line_fails():
    deck = DECK.replace("rload rfout 0 50\n", "rload rfout 0 50\nrload rfout 0 50\n")
    with pytest.raises(datasheet_rf.DeckError, match="2 lines for the 50 ohm load"):
        datasheet_rf.variant(deck, points("vswr_180"))


def test_carrier_term_left_behind_fails():
    deck = DECK.replace(".endc", "meas tran spare max v(rfout) from=141.803n to=150n\n.endc")
    with pytest.raises(datasheet_rf.DeckError, match="left after retuning"):
        datasheet_rf.variant(deck, points("band_high"))


def test_window_of_no_whole_cycles_fails():
    deck = DECK.replace("from=141.803n", "from=141.9n")
    with pytest.raises(datasheet_rf.DeckError, match="whole number"):
        datasheet_rf.variant(deck, points("band_low"))


# the readings in ngspice, on one small deck with a known answer

def test_harmonics_and_load_power_of_a_known_waveform(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    point = datasheet_rf.Point("known", 2.44e9, 40 + 30j, harmonics=True)
    deck = datasheet_rf.variant((CASES / "datasheet_rf_known.sp").read_text(), point)
    log = datasheet_rf.simulate(tmp_path, "known", deck, tmp_path)
    figures = read_figures(log, ["h2_dbc", "h3_dbc", "load_pout_dbm", "load_de_pct"])

    assert figures["h2_dbc"] == pytest.approx(-20, abs=0.15)
    assert figures["h3_dbc"] == pytest.approx(-32, abs=0.2)

    # 1 V across 62.5 ohm in parallel with the inductor, against 12 mW of supply
    assert figures["load_pout_dbm"] == pytest.approx(10 * math.log10(1 / (2 * 62.5) / 1e-3), abs=0.05)
    assert figures["load_de_pct"] == pytest.approx(100 * 8 / 12, abs=0.5)


# figures read from the log

def test_loaded_point_takes_the_load_figures():
    figures = datasheet_rf.point_figures((CASES / "datasheet_rf_loaded.log").read_text(), points("vswr_90"))
    assert figures == {"pout_dbm": 8.41, "de_pct": 38.01, "stress_ratio": 0.8125}


@pytest.mark.parametrize("case, name", [("garbled", "vswr_270"), ("missing", "carrier"), ("loaded", "carrier")])
def test_garbled_or_missing_figure_fails(case, name):
    with pytest.raises(SpiceLogError):
        datasheet_rf.point_figures((CASES / f"datasheet_rf_{case}.log").read_text(), points(name))


def test_error_line_fails():
    log = (CASES / "datasheet_rf_loaded.log").read_text().replace("Note:", "Error: no such vector ppa_w\nNote:")
    with pytest.raises(SpiceLogError, match="no such vector"):
        datasheet_rf.point_figures(log, points("vswr_0"))


# the whole run with the simulations replaced

def fake_log(figures):
    return "\n".join(f"{name} = {figure:.6e}" for name, figure in figures.items()) + "\n"


def fake_run(monkeypatch, tmp_path, failing=None):
    folder = tmp_path / "tt" / "spec" / "rf" / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setattr(datasheet_rf, "corner_deck", lambda config, corner, out: (folder, DECK))

    def simulate(folder, name, text, home):
        if name == f"datasheet_{failing}":
            raise datasheet_rf.DeckError("ngspice exited with 1")
        point = points(name.removeprefix("datasheet_"))
        return fake_log({figure: -31.5 if figure.startswith("h") else 9.5 for figure in datasheet_rf.figure_names(point)})
    monkeypatch.setattr(datasheet_rf, "simulate", simulate)


def test_failed_point_names_corner_and_point(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, failing="vswr_180")
    table = tmp_path / "datasheet_rf.csv"
    status = datasheet_rf.main(["--corners", "tt", "--out", str(tmp_path), "--csv", str(table), "--jobs", "1"])
    assert status == 1
    assert "tt, vswr_180: ngspice exited with 1" in capsys.readouterr().err
    assert not table.exists()


def test_table_leaves_harmonics_empty_off_the_carrier(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path)
    table = tmp_path / "datasheet_rf.csv"
    assert datasheet_rf.main(["--corners", "tt", "--out", str(tmp_path), "--csv", str(table), "--jobs", "2"]) == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# written by scripts/datasheet_rf.py (make datasheet-rf)")
    assert "signoff/pa.toml" in lines[0]
    rows = [line.split(",") for line in lines if not line.startswith("#")]
    assert rows[0] == list(datasheet_rf.COLUMNS)
    assert [row[1] for row in rows[1:]] == [point.name for point in datasheet_rf.POINTS]
    for row in rows[1:]:
        assert row[4:7] == ["9.5"] * 3
        assert row[7:] == (["-31.5"] * 2 if row[1] == "carrier" else ["", ""])
    assert [row[3] for row in rows[1:]] == ["50", "50", "50", "100", "40+j30", "25", "40-j30"]
    assert [row[2] for row in rows[1:4]] == ["2.4", "2.44", "2.4835"]
