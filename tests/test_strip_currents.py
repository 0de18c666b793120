import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import strip_currents as sc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# a one-finger device: strips 0.21 wide at x = 0.15 and 0.66, ten contacts each, 5 um long
STRIPS = (0.15, 0.66)
CONTACTS = [0.25 + 0.5 * index for index in range(10)]


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def device_gds(path, vias, layers=(sc.VIA[1],)):
    """One placed device with Via1 at (strip, y) positions, written to path."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    device = library.new_cell("dev")
    box(device, sc.ACTIV, 0, 0, 0.81, 5)
    box(device, sc.POLY, 0.34, -0.2, 0.47, 5.2)
    for x in STRIPS:
        box(device, sc.METAL[1], x - 0.105, 0, x + 0.105, 5)
        for y in CONTACTS:
            box(device, sc.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top = library.new_cell("top")
    top.add(gdstk.Reference(device, (10, 20)))
    box(top, sc.METAL[2], 9, 19, 12, 26)
    for strip, y in vias:
        x = 10 + STRIPS[strip]
        for layer in layers:
            box(top, layer, x - 0.095, 20 + y - 0.095, x + 0.095, 20 + y + 0.095)
    library.write_gds(str(path))
    return sc.Layout(path, "top")


def metal_fractions(layout):
    found = {}
    for element in sc.strip_elements(layout, "dev", "m3n"):
        if element.kind == "metal" and element.level == 1:
            found[element.name.split("x = ")[1]] = element.fraction
    return found


def test_line_with_exits_at_both_ends_splits_evenly():
    fed = [(0.05 + 0.1 * index, 0.1) for index in range(10)]
    stretches, through = sc.profile(fed, [(0.0, 1.0), (1.0, 1.0)], sc.uniform(1, 0.21))
    assert max(abs(current) for *_, current in stretches) == pytest.approx(0.5, rel=0.01)
    assert sorted(through.values()) == pytest.approx([0.5, 0.5], rel=0.01)


def test_line_with_one_exit_carries_everything():
    fed = [(0.05 + 0.1 * index, 0.1) for index in range(10)]
    stretches, through = sc.profile(fed, [(0.0, 1.0)], sc.uniform(1, 0.21))
    assert max(abs(current) for *_, current in stretches) == pytest.approx(1.0, rel=1e-6)
    assert list(through.values()) == pytest.approx([1.0])


def test_current_flows_toward_the_nearer_exit():
    stretches, _ = sc.profile([(0.25, 1.0)], [(0.0, 1e6), (1.0, 1e6)], sc.uniform(1, 0.21))
    currents = {round(a, 2): current for a, _, current in stretches}
    assert currents[0.0] == pytest.approx(-0.75, rel=1e-3)
    assert currents[0.25] == pytest.approx(0.25, rel=1e-3)


def test_line_without_exit_fails():
    with pytest.raises(sc.CheckError, match="no exit"):
        sc.profile([(0.5, 1.0)], [], sc.uniform(1, 0.21))


def test_strip_drained_at_both_ends_carries_half(tmp_path):
    layout = device_gds(tmp_path / "both.gds", [(0, 0.1), (0, 4.9), (1, 0.1), (1, 4.9)])
    assert list(metal_fractions(layout).values()) == pytest.approx([0.5, 0.5], rel=0.01)


def test_strip_drained_at_one_end_carries_all(tmp_path):
    layout = device_gds(tmp_path / "one.gds", [(0, 4.9), (1, 4.9)])
    assert list(metal_fractions(layout).values()) == pytest.approx([1.0, 1.0], rel=1e-6)


@pytest.mark.parametrize("one_end", [0, 1])
def test_worst_strip_is_picked_in_either_order(tmp_path, one_end):
    other = 1 - one_end
    layout = device_gds(tmp_path / "mixed.gds", [(other, 0.1), (other, 4.9), (one_end, 4.9)])
    fractions = metal_fractions(layout)
    assert fractions[f"{10 + STRIPS[one_end]:.2f}"] == pytest.approx(1.0, rel=1e-6)
    currents = {"m3n_mean": (0.3, "ff_hot"), "m3n_peak": (1.0, "ff_cold")}
    rows = sc.judge(sc.strip_elements(layout, "dev", "m3n"), currents)
    metal = [row for row in rows if row["kind"] == "metal"]
    assert len(metal) == 1
    assert metal[0]["mean"] == pytest.approx(0.3, rel=1e-6)
    assert metal[0]["peak"] == pytest.approx(1.0, rel=1e-6)


def test_twice_the_current_breaks_the_limit(tmp_path):
    layout = device_gds(tmp_path / "one.gds", [(0, 4.9), (1, 4.9)])
    elements = sc.strip_elements(layout, "dev", "m3n")
    for peak, over in ((0.3, False), (0.6, True)):
        rows = sc.judge(elements, {"m3n_mean": (0.1, "tt"), "m3n_peak": (peak, "tt")})
        metal = [row for row in rows if row["kind"] == "metal"]
        assert (metal[0] in sc.over_at_peak(rows)) is over


def test_peak_over_the_limit_fails_though_the_mean_holds(tmp_path):
    layout = device_gds(tmp_path / "one.gds", [(0, 4.9), (1, 4.9)])
    rows = sc.judge(sc.strip_elements(layout, "dev", "m3n"), {"m3n_mean": (0.2, "ff_hot"), "m3n_peak": (0.5, "ff_cold")})
    assert all(row["mean"] <= row["limit"] for row in rows)
    over = sc.over_at_peak(rows)
    assert {(row["kind"], row["level"]) for row in over} == {("metal", 1), ("via", 1)}


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_element_of_a_name_is_kept_in_either_order(order):
    elements = [sc.Element("strap", "metal", 0.21, fraction, "m3n", level=2) for fraction in order]
    rows = sc.judge(elements, {"m3n_mean": (0.5, "ff_hot"), "m3n_peak": (1.0, "ff_cold")})
    assert len(rows) == 1
    assert rows[0]["peak"] == pytest.approx(0.9)
    assert rows[0]["mean"] == pytest.approx(0.45)
    assert sc.over_at_peak(rows) == rows


def test_nothing_to_judge_fails():
    with pytest.raises(sc.CheckError, match="no element"):
        sc.over_at_peak([])


def currents_file(path, mean, peak):
    lines = ["corner = ff_cold"]
    for probe in sc.PROBES:
        values = {"mean": mean, "peak": peak, "rms": peak / 2} if probe == "m3n_d" else \
            {"mean": 0.01, "peak": 0.02, "rms": 0.01}
        lines += [f"{probe}_{statistic} = {value}" for statistic, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("peak, status", [(0.3, 0), (0.5, 1)])
def test_check_exits_on_a_peak_over_the_limit(tmp_path, monkeypatch, capsys, peak, status):
    device_gds(tmp_path / "one.gds", [(0, 4.9), (1, 4.9)])
    monkeypatch.setattr(sc, "core_elements", lambda layout: sc.strip_elements(layout, "dev", "m3n"))
    currents = currents_file(tmp_path / "currents.txt", 0.2, peak)
    assert sc.main(["check", str(tmp_path / "one.gds"), "--top", "top", "--currents", str(currents)]) == status
    out, err = capsys.readouterr()
    assert "elements_over_on_mean = 0" in out
    assert "worst_mean_margin = 1.8000" in out
    if status:
        assert "over the kit's limit at the peak: dev, Metal1, 0.500 mA against 0.36 mA" in err
    else:
        assert err == ""


def test_check_without_its_currents_fails(tmp_path, capsys):
    device_gds(tmp_path / "one.gds", [(0, 4.9), (1, 4.9)])
    status = sc.main(["check", str(tmp_path / "one.gds"), "--top", "top", "--currents", str(tmp_path / "none.txt")])
    assert status == 2
    assert "missing" in capsys.readouterr().err


def test_missing_via_layer_fails(tmp_path):
    layout = device_gds(tmp_path / "bare.gds", [(0, 4.9), (1, 4.9)], layers=(sc.VIA[2],))
    with pytest.raises(sc.CheckError, match="no Via1"):
        sc.strip_elements(layout, "dev", "m3n")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(sc.CheckError, match="missing"):
        sc.Layout(tmp_path / "none.gds", "top")


def test_limits_follow_the_width():
    assert sc.metal_limit(1, 0.21) == 0.36
    assert sc.metal_limit(1, 2.8) == pytest.approx(2.8)
    assert sc.metal_limit(2, 0.25) == 0.6
    assert sc.metal_limit(3, 4.05) == pytest.approx(8.1)
    with pytest.raises(sc.CheckError):
        sc.metal_limit(1, 0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_corner_wins_in_either_order(order):
    files = [CASES / "strip_currents_ff_cold.txt", CASES / "strip_currents_ff_hot.txt"]
    worst = sc.worst_currents([files[index] for index in order])
    assert worst["m3n_d_peak"] == (pytest.approx(20.8254), "ff_cold")
    assert worst["hdr2_mean"] == (pytest.approx(1.89053), "ff_hot")

    # a strip takes the larger of its device's drain and source figures
    assert worst["m3p_peak"][0] == pytest.approx(20.9209)


def test_missing_probe_figure_fails():
    with pytest.raises(sc.CheckError, match="m3n_s_peak"):
        sc.read_currents(CASES / "strip_currents_missing.txt")


def test_garbled_probe_figure_fails():
    with pytest.raises(sc.CheckError, match="unread"):
        sc.read_currents(CASES / "strip_currents_garbled.txt")


def test_probes_go_in_series_with_each_terminal():
    cells = sc.insert_probes((CASES / "strip_currents_cells.spice").read_text())
    assert "X5 probe_m3n_d xdrv_x2 probe_m3n_s vss sg13_lv_nmos" in cells
    assert "X1 probe_out_s probe_out_g probe_out_d vss sg13_hv_nmos" in cells
    assert "X2 probe_hdr xdrv_drv_off xdrv_vdrv vdd sg13_lv_pmos" in cells
    assert "X35 probe_m3p_s xdrv_x2 probe_m3p_d vdd sg13_lv_pmos" in cells
    assert "vprobe_m3n_d xdrv_x3 probe_m3n_d 0" in cells
    assert cells.index("vprobe_m3n_d") < cells.index(".ends pa_core")
    assert "lg in gate 2n" in cells


def test_probe_without_its_device_fails():
    text = (CASES / "strip_currents_cells.spice").read_text().replace("X5 xdrv_x3", "X5 xdrv_x4")
    with pytest.raises(sc.CheckError, match="m3n_d found 0"):
        sc.insert_probes(text)


def test_measurements_keep_the_bench_transient_and_window():
    deck = "title\nvsup vdd 0 1.2\n.control\ntran 10p 150n 0 10p\nmeas tran q integ v(a) from=141.803n to=150n\n.endc\n"
    block = sc.probe_control(deck)
    assert "tran 10p 150n 0 10p" in block
    assert "meas tran m3n_d_avg_a avg i(v.xcore.vprobe_m3n_d) from=141.803n to=150n" in block
    assert "set num_threads=1" in block
