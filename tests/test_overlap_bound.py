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


def test_probes_into_a_flat_core():
    deck = ("rf\nxcore in gate drain on on kick vdd 0 pa_core\nxmatch rfin in gate drain rfout vdd_pa 0 pa_match\n"
            "save v(gate) v(xcore.xdrv.x1) v(xcore.vgb) v(xmatch.nch)\n"
            "meas tran lv max v(xcore.xdrv.x3) from=1n to=2n\n")
    text = overlap_bound.flat_probes(deck, ["pa_core"])
    assert "v(xcore.xdrv_x1)" in text
    assert "v(xcore.xdrv_x3)" in text
    assert "v(xcore.vgb)" in text
    assert "v(xmatch.nch)" in text
    assert "v(gate)" in text


def test_probes_of_two_instances_and_deeper_nodes():
    deck = ("rf\nxcore_a a b c d e f g 0 pa_core\nxcore_b a b c d e f g 0 pa_core\n"
            "save v(xcore_a.xbias.nr) v(xcore_b.xbias.x1.n) v(xcore_ab.xbias.nr)\n")
    text = overlap_bound.flat_probes(deck, ["pa_core"])
    assert "v(xcore_a.xbias_nr)" in text
    assert "v(xcore_b.xbias_x1_n)" in text
    assert "v(xcore_ab.xbias.nr)" in text


def test_flat_cell_missing_from_the_deck_fails():
    with pytest.raises(overlap_bound.BoundError, match="pa_core"):
        overlap_bound.flat_probes("rf\nxout d g r k v 0 pa_out\nsave v(xout.x1.n)\n", ["pa_core"])


FLAT_AND_HIERARCHICAL = """* cells
.subckt pa_core in gate drain bias_on drv_on kick vdd vss
X0 vss gate drain vss sg13_hv_nmos w=5u l=0.6u pre_layout=0 m=140
Cw0 drain gate 3.2e-14
.ends pa_core
.subckt pa_match rfin in gate drain rfout vdd_pa vss
xcd drain vss cap_cmim w=14u l=14u
.ends
.subckt pa_top rfin rfout vss
xcore in gate drain on on kick vdd vss pa_core
xmatch rfin in gate drain rfout vdd_pa vss pa_match
.ends
"""


def test_extracted_cell_is_told_from_a_hierarchy():
    assert overlap_bound.extracted_cells(FLAT_AND_HIERARCHICAL, ["pa_core", "pa_top"]) == ["pa_core"]
    assert overlap_bound.extracted_cells(FLAT_AND_HIERARCHICAL, ["pa_top", "pa_match"]) == ["pa_match"]


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(overlap_bound.BoundError, match="pa_bias"):
        overlap_bound.extracted_cells(FLAT_AND_HIERARCHICAL, ["pa_bias"])
