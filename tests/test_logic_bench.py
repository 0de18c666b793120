import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MODEL = logic.ROOT / "benches" / "logic" / "pa_ctrl_model.sv"
FAULTS = logic.ROOT / "tests" / "faults"


def test_known_bench_log():
    assert logic.read_figure((CASES / "logic_bench_fault.log").read_text(), "failures") == 1413


def test_known_reset_log():
    log = (CASES / "logic_reset_unknown.log").read_text()
    assert logic.read_figure(log, "unknown_outputs") == 9


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_figure((CASES / "logic_bench_garbled.log").read_text(), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 0.5", "failures: 0",
                                  "failures = 0 of 12", "failures = x"])
def test_malformed_value_fails(line):
    log = (CASES / "logic_bench_fault.log").read_text().replace("failures = 1413", line)
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_figure(log, "failures")


def test_missing_line_fails():
    lines = (CASES / "logic_bench_fault.log").read_text().splitlines()
    log = "\n".join(line for line in lines if not line.startswith("failures"))
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.read_figure(log, "failures")


def test_empty_log_fails():
    with pytest.raises(logic.LogicError, match="no 'unknown_outputs = N' line"):
        logic.read_figure("", "unknown_outputs")


def test_repeated_line_fails():
    log = (CASES / "logic_bench_fault.log").read_text() + "failures = 0\n"
    with pytest.raises(logic.LogicError, match="2 'failures = N' lines"):
        logic.read_figure(log, "failures")


def test_other_figure_is_not_read():
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.read_figure((CASES / "logic_reset_unknown.log").read_text(), "failures")


def test_hung_process_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="did not end"):
        logic.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "hung.log", 0.5)


def test_failed_process_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with code 3"):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "failed.log", 30)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing benches/logic/nothing.sv"):
        logic.simulate("bench", "failures", logic.RTL + ["benches/logic/nothing.sv"], tmp_path)


# the reference model against the slice table, written out here as numbers
@pytest.fixture(scope="module")
def model_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    image = folder / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(CASES / "logic_model_levels_tb.sv")],
                   check=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                          timeout=60).stdout


@pytest.mark.parametrize("name, slices", [("level_3", 0b1000), ("level_2", 0b0111), ("level_1", 0b0011),
                                          ("level_0", 0b0001), ("off_3", 0), ("off_0", 0)])
def test_model_level(model_log, name, slices):
    assert logic.read_figure(model_log, name) == slices


def test_model_holds_level_in_burst(model_log):
    assert logic.read_figure(model_log, "held") == 0b0011
    assert logic.read_figure(model_log, "next") == 0b1000


def test_model_reset_loads_level(model_log):
    assert logic.read_figure(model_log, "reset") == 0b0001
    assert logic.read_figure(model_log, "after_reset") == 0b0001


# planted faults, each on its own copy of the RTL and the benches
@pytest.mark.parametrize("fault", ["ctrl_kick_early", "ctrl_slice_swap"])
def test_planted_fault_is_caught(tmp_path, fault):
    copy = tmp_path / "main"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    shutil.copytree(logic.ROOT / "benches" / "logic", copy / "benches" / "logic")
    shutil.copy(logic.ROOT / "benches" / "logic.py", copy / "benches")

    # an offset hunk still applies, but it means the patch has drifted from the RTL
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic.py"), str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert logic.read_figure(result.stdout, "failures") > 0
    assert logic.read_figure(result.stdout, "unknown_outputs") == 0
