import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# route metrics

def test_route_counts_known():
    assert flow.route_violations(case("flow_route.json")) == (3, 2)


def test_route_missing_count_fails():
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(case("flow_route_missing.json"))


def test_route_garbled_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.route_violations(case("flow_route_garbled.json"))


# klayout drc

def test_drc_counts_rules_and_sets_density_apart():
    counted, density = flow.drc_violations(case("flow_drc.lyrdb"))
    assert sorted(counted) == ["Act.b", "M1.b", "M1.b"]
    assert sorted(density) == ["M2.j/k", "M2Fil.h/k"]


def test_drc_garbled_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.drc_violations(case("flow_drc_garbled.lyrdb"))


def test_drc_without_items_fails():
    text = case("flow_drc.lyrdb")
    start = text.index(" <items>")
    stop = text.index("</items>") + len("</items>")
    with pytest.raises(flow.FlowError, match="items"):
        flow.drc_violations(text[:start] + text[stop:])


# slack

def test_setup_worse_is_picked():
    setup, hold = flow.worst_slacks(case("flow_sta_setup_worse.log"))
    assert (setup, hold) == (0.25, 0.41)
    assert flow.corner_slack(setup, hold) == 0.25


def test_hold_worse_is_picked():
    setup, hold = flow.worst_slacks(case("flow_sta_hold_worse.log"))
    assert (setup, hold) == (1.2, -0.031)
    assert flow.corner_slack(setup, hold) == -0.031


def test_level_path_reports_are_not_read_as_worst():
    # a slow-corner log of the flow with the pwr and slice_on path reports after the two worst paths
    setup, hold = flow.worst_slacks(case("flow_sta_level_paths.log"))
    assert (setup, hold) == (0.6012, 0.382)
    assert flow.corner_slack(setup, hold) == 0.382


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.worst_slacks(case("flow_sta_garbled.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="nothing is constrained"):
        flow.worst_slacks(case("flow_sta_unconstrained.log"))


def test_timing_error_fails():
    with pytest.raises(flow.FlowError, match="STA-0164"):
        flow.worst_slacks(case("flow_sta_error.log"))


def test_missing_slack_line_fails():
    text = case("flow_sta_hold_worse.log").replace("worst slack min -0.0310\n", "")
    with pytest.raises(flow.FlowError, match="min"):
        flow.worst_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "6_drc.lyrdb")


# clock gate

def test_clock_drives_only_the_gate():
    assert flow.clock_loads(case("flow_final.v")) == [flow.CLOCK_GATE]


def test_buffered_clock_is_seen():
    assert flow.clock_loads(case("flow_final_clock_buffered.v")) == [("sg13g2_buf_4", "A")]


# whole script

def test_missing_tool_fails_without_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(Path(flow.__file__))], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert " = " not in result.stdout
