import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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
