import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONVERTER = ROOT / "scripts" / "verilog_to_spice.py"
BUFFERS = ["--buffer", "sg13g2_buf_2", "--buffer", "q=sg13g2_buf_4"]


@pytest.fixture(scope="module")
def cells():
    # a missing kit is a failure, never a skip
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert path.is_file(), f"missing {path}"
    return path


def run(netlist, cells, output, extra=()):
    command = [sys.executable, str(CONVERTER), str(netlist), "--cells", str(cells),
               "-o", str(output), *BUFFERS, *extra]
    return subprocess.run(command, capture_output=True, text=True)


def mutate(tmp_path, old, new):
    text = (CASES / "v2s_known.v").read_text()
    assert old in text
    path = tmp_path / "v2s_known.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_answer(cells, tmp_path):
    output = tmp_path / "toggle.spice"
    result = run(CASES / "v2s_known.v", cells, output, ["--wire-cap", "2f"])
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "v2s_known.spice").read_text()


def test_pin_order_follows_kit(cells, tmp_path):
    output = tmp_path / "toggle.spice"
    assert run(CASES / "v2s_known.v", cells, output).returncode == 0
    flop = next(line for line in output.read_text().splitlines() if line.startswith("xfirst "))
    assert flop.split() == ["xfirst", "stage_0", "clk", "inner_n", "rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("v2s_garbled.v", "line 20: expected ',' or ')'"),
        ("v2s_unknown_cell.v", "line 14: unknown cell sg13g2_inv_7"),
        ("v2s_unconnected_pin.v", "pin RESET_B of first is unconnected"),
    ],
)
def test_bad_case_fails(cells, tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, cells, output)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("  assign d_copy = d;\n", "  assign d_copy = d;\n  # stray\n", "cannot parse"),
        ("endmodule\n", "", "unexpected end of netlist"),
        ("    .A(d),\n    .Y", "    .A(1'b1),\n    .Y", "constant 1'b1"),
        (".B(rst_n)", ".B(rst)", "net rst is not declared"),
        (".A(stage[0])", ".A(stage[2])", "stage[2] is out of range"),
        (".B(rst_n)", ".C(rst_n)", "sg13g2_nand2_1 has no pin C"),
        ("  assign q = stage[1];\n", "", "output q is not connected"),
        ("  assign d_copy = d;\n", "  assign d_copy = d;\n  assign clk = d;\n", "shorted"),
    ],
)
def test_bad_netlist_fails(cells, tmp_path, old, new, message):
    output = tmp_path / "out.spice"
    result = run(mutate(tmp_path, old, new), cells, output)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_output_without_buffer_fails(cells, tmp_path):
    command = [sys.executable, str(CONVERTER), str(CASES / "v2s_known.v"), "--cells", str(cells),
               "-o", str(tmp_path / "out.spice"), "--buffer", "q=sg13g2_buf_4"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no output buffer given for d_copy" in result.stderr


def test_buffer_must_be_a_buffer(cells, tmp_path):
    result = run(CASES / "v2s_known.v", cells, tmp_path / "out.spice", ["--buffer", "q=sg13g2_nand2_1"])
    assert result.returncode == 1
    assert "not a buffer" in result.stderr


def test_missing_cell_library_fails(tmp_path):
    result = run(CASES / "v2s_known.v", tmp_path / "nokit.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "nokit.spice" in result.stderr
