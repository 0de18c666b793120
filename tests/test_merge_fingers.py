import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad"}


def run(netlist, output):
    command = [sys.executable, str(SCRIPT), str(netlist), "-o", str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def instances(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        tokens = line.split()
        params = dict(token.split("=") for token in tokens if "=" in token)
        nets = [token for token in tokens[1:] if "=" not in token]
        devices[tokens[0]] = (nets[:-1], nets[-1], params)
    return devices


def junction_totals(path):
    # area and perimeter by model and terminal net, and w times m by model
    totals = defaultdict(float)
    for nets, model, params in instances(path).values():
        if model not in MOS:
            continue
        m = int(params.get("m", "1"))
        drain, _, source, _ = nets
        totals[model, "w"] += m * value(params["w"])
        for kind, drain_key, source_key in (("area", "ad", "as"), ("perimeter", "pd", "ps")):
            totals[model, kind, drain] += m * value(params[drain_key])
            totals[model, kind, source] += m * value(params[source_key])
    return totals


def other_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith(("X", "+"))]


def mutate(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


def merged(tmp_path, netlist):
    output = tmp_path / "merged.spice"
    result = run(netlist, output)
    assert result.returncode == 0, result.stderr
    return output, result


def test_pa_out_array(tmp_path):
    case = CASES / "merge_pa_out.spice"
    output, result = merged(tmp_path, case)
    devices = instances(output)
    assert sorted(devices) == ["X0", "X11", "X2", "X4", "X6"]
    assert {name: params.get("m") for name, (_, _, params) in devices.items()} == {
        "X0": "6", "X2": "2", "X4": "3", "X6": None, "X11": None}
    assert devices["X0"][0] == ["drain", "gate", "vss", "vss"]
    assert devices["X0"][2]["pre_layout"] == "0"
    assert "13 devices in, 5 out" in result.stderr

    # six output fingers: three drain strips shared, two source strips at the array's ends
    totals = junction_totals(output)
    assert totals["sg13_hv_nmos", "area", "drain"] == pytest.approx(5.7e-12, rel=1e-6)
    assert totals["sg13_hv_nmos", "perimeter", "drain"] == pytest.approx(32.28e-6, rel=1e-6)
    assert 6 * value(devices["X0"][2]["as"]) == pytest.approx(7.2e-12, rel=1e-6)
    assert 6 * value(devices["X0"][2]["ps"]) == pytest.approx(42.88e-6, rel=1e-6)
    assert totals["sg13_hv_nmos", "w"] == pytest.approx(12 * 5e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["merge_pa_out.spice", "merge_driver.spice", "merge_pair.spice", "merge_slices.spice"])
def test_totals_and_parasitics_kept(tmp_path, case):
    output, _ = merged(tmp_path, CASES / case)
    before = junction_totals(CASES / case)
    after = junction_totals(output)
    assert after.keys() == before.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-6), key
    assert other_lines(output) == other_lines(CASES / case)


def test_slices_stay_apart(tmp_path):
    output, result = merged(tmp_path, CASES / "merge_slices.spice")
    devices = instances(output)
    assert {name: (nets[1], params.get("m")) for name, (nets, _, params) in devices.items()} == {
        "X0": ("vss", None), "X1": ("gate", "4"), "X5": ("gate_c", "2"), "X7": ("gate_b", "2"),
        "X9": ("gate_a", "2"), "X11": ("main_off", "2"), "X13": ("xdrv_off_a", "2"), "X15": ("xdrv_ya", "2")}
    assert "17 devices in, 8 out" in result.stderr

    # slice a ends on the island's outer source strip, slice c lies inside it
    for name, source_area in (("X9", 0.95e-12 + 1.7e-12), ("X5", 2 * 0.95e-12)):
        nets, _, params = devices[name]
        source = "ad" if nets[0] == "vss" else "as"
        drain = SWAPPED[source]
        assert 2 * value(params[source]) == pytest.approx(source_area, rel=1e-6)
        assert 2 * value(params[drain]) == pytest.approx(2 * 0.95e-12, rel=1e-6)


def test_driver_with_m_and_continuation(tmp_path):
    output, result = merged(tmp_path, CASES / "merge_driver.spice")
    devices = instances(output)
    assert {name: params.get("m") for name, (_, _, params) in devices.items()} == {
        "X0": "2", "X1": "3", "X4": None, "X5": "2"}
    assert devices["X1"][0] == ["vdrv", "in", "out", "vdd"]
    assert value(devices["X1"][2]["ad"]) == pytest.approx(0.58e-12, rel=1e-6)
    assert "7 devices in, 4 out" in result.stderr


def test_equal_values_in_other_units_merge(tmp_path):
    netlist = mutate(tmp_path, "merge_pair.spice", "w=1u l=0.13u", "w=1e-6 l=130n")
    output, _ = merged(tmp_path, netlist)
    assert [params["m"] for _, _, params in instances(output).values()] == ["2"]


@pytest.mark.parametrize("finger", [0, 1])
@pytest.mark.parametrize(
    "old, new",
    [
        ("w=1u", "w=1.5u"),
        ("l=0.13u", "l=0.2u"),
        ("out in vss vss", "rep in vss vss"),
        ("out in vss vss", "out in_b vss vss"),
        ("in vss vss", "in vss vdd"),
        ("pre_layout=0", "pre_layout=1"),
        ("pre_layout=0", "pre_layout=0 rfmode=1"),
        ("sg13_lv_nmos", "sg13_hv_nmos"),
    ],
)
def test_unequal_fingers_stay_apart(tmp_path, finger, old, new):
    text = (CASES / "merge_pair.spice").read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith(f"X{finger} "))
    assert old in text[index]
    text[index] = text[index].replace(old, new, 1)
    netlist = tmp_path / "pair.spice"
    netlist.write_text("\n".join(text) + "\n")
    output, result = merged(tmp_path, netlist)
    assert output.read_text() == netlist.read_text()
    assert "2 devices in, 2 out" in result.stderr


@pytest.mark.parametrize(
    "old, new, message",
    [
        (None, None, "merge_garbled.spice:4: cannot parse 'as'"),
        (".subckt pair out in vss\n", "", "no .subckt"),
        (".ends pair\n", "", "no .ends"),
        ("ps=2.68u w=1u", "ps=2.68u", "X1 (sg13_lv_nmos) has no w"),
        (" l=0.13u", "", "X0 (sg13_lv_nmos) has no l"),
        ("X1 out in vss vss", "X1 out in vss", "X1 (sg13_lv_nmos) has 3 nets, not 4"),
        ("Cw0 in out 2.2e-17", "Cw0 in out", "cannot parse 'Cw0 in out'"),
        ("Cw0 in out 2.2e-17", "Q0 in out vss npn13G2", "unexpected element Q0"),
        ("w=1u", "w=wide", "w=wide of X0 is not a number"),
        ("ad=0.34p", "ad=", "cannot parse 'ad='"),
        (".ends pair", ".ends pair\nX9 out in vss vss sg13_lv_nmos w=1u l=0.13u", "X9 after .ends"),
        ("Cw0 in out 2.2e-17", "\n+ m=2\nCw0 in out 2.2e-17", "merge_pair.spice:6: continuation with no line"),
        ("Cw0 in out 2.2e-17", "* wiring\n+ m=2\nCw0 in out 2.2e-17", "continuation after a comment line"),
        ("Cw0 in out 2.2e-17", ".include other.spice", "unexpected card .include"),
    ],
)
def test_garbled_netlist_fails(tmp_path, old, new, message):
    if old is None:
        netlist = CASES / "merge_garbled.spice"
    else:
        netlist = mutate(tmp_path, "merge_pair.spice", old, new)
    output = tmp_path / "merged.spice"
    result = run(netlist, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
    assert not list(tmp_path.glob(".merged.spice.*"))


def test_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("\n")
    output = tmp_path / "merged.spice"
    output.write_text("earlier\n")
    result = run(netlist, output)
    assert result.returncode != 0
    assert "empty netlist" in result.stderr
    assert output.read_text() == "earlier\n"
