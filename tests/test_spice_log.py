import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice_log  # noqa: E402
from spice_log import SpiceLogError, spice_value  # noqa: E402


@pytest.mark.parametrize("text, value", [
    ("141.803n", 141.803e-9), ("150ns", 150e-9), ("2.44e9", 2.44e9), ("1meg", 1e6), ("1m", 1e-3),
    ("20p", 20e-12), ("-4", -4.0), (".5u", 0.5e-6), ("2T", 2e12),
])
def test_spice_value_scales(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1x", "1.2.3n", "nan", "12 n"])
def test_spice_value_refuses_garbled_text(text):
    with pytest.raises(SpiceLogError):
        spice_value(text)


def test_run_ngspice_writes_deck_and_log(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice_log.run_ngspice("divider", deck, tmp_path)
    assert (tmp_path / "divider.sp").read_text() == deck
    assert (tmp_path / "divider.log").read_text() == log
    assert "1.5" in log


def test_run_ngspice_failure_raises(tmp_path):
    with pytest.raises(spice_log.SpiceLogError, match="ngspice exited"):
        spice_log.run_ngspice("broken", "broken\n.include /nonexistent/nokit.lib\n.control\nquit 3\n.endc\n.end\n", tmp_path)


# ngspice's own wording for a transient that stops, typed in from its messages
STOPPED_LINES = [
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node "drain"',
    "tran simulation(s) aborted",
]


def test_read_figures_takes_a_whole_run():
    assert spice_log.read_figures("pout_dbm = 9.3\nde_pct = 46.7\n", ["pout_dbm", "de_pct"]) == {
        "pout_dbm": 9.3, "de_pct": 46.7}


@pytest.mark.parametrize("line", STOPPED_LINES)
def test_read_figures_refuses_a_run_that_stopped(line):
    with pytest.raises(SpiceLogError, match="stopped"):
        spice_log.read_figures(f"pout_dbm = 9.3\n{line}\nde_pct = 46.7\n", ["pout_dbm", "de_pct"])


def test_run_ngspice_reads_the_spiceinit_of_home(tmp_path):
    home = tmp_path / "spice"
    home.mkdir()
    (home / ".spiceinit").write_text("* init of the run's home\necho home-spiceinit-read\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    deck = "divider\nv1 a 0 2\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert "home-spiceinit-read" in spice_log.run_ngspice("divider", deck, run_dir, home=home)
    assert "home-spiceinit-read" not in spice_log.run_ngspice("divider", deck, run_dir, home=tmp_path)
