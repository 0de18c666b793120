import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import overlap_bound  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_extracted_devices_get_their_overlap_back():
    cells, count = overlap_bound.restore_overlap((CASES / "bound_cells.spice").read_text())
    assert count == 2
    assert "pre_layout=0 m=140" not in cells
    assert "w=5u l=0.6u pre_layout=1 m=140" in cells
    assert "w=5u l=0.6u pre_layout=1 m=10" in cells
    assert "* pre_layout=0 in a comment stays as it is" in cells
    assert "X105 vgb gate vss rppd l=3.6u w=1u b=0" in cells
    assert "xmp3 rep pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4" in cells


def test_schematic_netlist_is_refused():
    schematic = "\n".join(line for line in (CASES / "bound_cells.spice").read_text().splitlines()
                          if "pre_layout=0 m=" not in line)
    with pytest.raises(overlap_bound.BoundError, match="no extracted device"):
        overlap_bound.restore_overlap(schematic)


def test_deck_keeps_title_and_includes_first():
    deck = "rf bench title\n.include $ROOT/circuits/pa_core.spice\nvsup vdd 0 1.2\n"
    text = overlap_bound.bench_deck(deck, Path("/run/header.spice"), Path("/run/cells_bound.spice"), Path("/project"))
    assert text.splitlines() == ["rf bench title", ".include /run/header.spice", ".include /run/cells_bound.spice",
                                 ".include /project/circuits/pa_core.spice", "vsup vdd 0 1.2"]


def test_deck_without_title_is_refused():
    with pytest.raises(overlap_bound.BoundError, match="title"):
        overlap_bound.bench_deck(".include x.spice\n", Path("h"), Path("c"), Path("r"))


def test_known_log():
    figures = overlap_bound.read_figures((CASES / "bound_run.log").read_text(), overlap_bound.FIGURES)
    assert figures == {"pout_dbm": pytest.approx(6.1017), "gain_db": pytest.approx(10.1017),
                       "de_pct": pytest.approx(27.911), "pdc_mw": pytest.approx(22.541)}


def test_garbled_figure_fails():
    with pytest.raises(overlap_bound.BoundError, match="de_pct"):
        overlap_bound.read_figures((CASES / "bound_garbled.log").read_text(), overlap_bound.FIGURES)


def test_nan_figure_fails():
    log = (CASES / "bound_run.log").read_text().replace("pout_dbm = 6.1017000000e+00", "pout_dbm = nan")
    with pytest.raises(overlap_bound.BoundError, match="pout_dbm"):
        overlap_bound.read_figures(log, overlap_bound.FIGURES)


def test_missing_figure_fails():
    log = "\n".join(line for line in (CASES / "bound_run.log").read_text().splitlines()
                    if not line.startswith("pdc_mw"))
    with pytest.raises(overlap_bound.BoundError, match="pdc_mw"):
        overlap_bound.read_figures(log, overlap_bound.FIGURES)


def test_ngspice_error_fails():
    log = (CASES / "bound_run.log").read_text() + "Error: unknown subckt: pa_core\n"
    with pytest.raises(overlap_bound.BoundError, match="unknown subckt"):
        overlap_bound.read_figures(log, overlap_bound.FIGURES)


def test_missing_signoff_variable_fails():
    with pytest.raises(overlap_bound.BoundError, match="SIGNOFF_NETLIST not set"):
        overlap_bound.signoff_paths({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d"})
    assert overlap_bound.signoff_paths({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"}) == \
        (Path("h"), Path("n"), Path("d"))
