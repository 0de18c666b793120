import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power_model  # noqa: E402

DRIVE = {"gate_dc": 1.0, "gate_swing": 0.6, "gate_max": 1.6}
NETWORK = {"iq": 0.010, "vsupply": 1.2, "vdrain_dc": 1.15, "zr": 60.0, "pload": 48.0}


def sweep_text(threshold=0.5, gain=0.08, ron=6.0, step=0.002):
    lines = []
    for gate in np.arange(0, 1.8 + step / 2, step):
        i_sat = gain * max(gate - threshold, 0.0) ** 2
        i_on = 0.05 / ron * (gate / 1.8)
        lines.append(f" {gate:.6e} {i_sat:.6e} {gate:.6e} {i_on:.6e}")
    return "\n".join(lines) + "\n"


# ngspice output

def test_printed_figures_are_read():
    log = "vgb_op = 1.05e+00\ngate_dc             =  1.06e+00 from=  9.1e-08 to=  1.0e-07\ngate_dc = 1.0600e+00\n"
    figures = power_model.read_figures(log, ("vgb_op", "gate_dc"))
    assert figures == {"vgb_op": 1.05, "gate_dc": 1.06}


def test_missing_figure_fails():
    with pytest.raises(power_model.ModelBenchError, match="printed no gate_swing"):
        power_model.read_figures("gate_dc = 1.0\n", ("gate_dc", "gate_swing"))


def test_garbled_figure_fails():
    with pytest.raises(power_model.ModelBenchError, match="unread figure"):
        power_model.read_figures("gate_dc = 1.0e+0x\n", ("gate_dc",))
    with pytest.raises(power_model.ModelBenchError, match="unread figure"):
        power_model.read_figures("gate_dc = nan\n", ("gate_dc",))


def test_ngspice_error_fails():
    with pytest.raises(power_model.ModelBenchError, match="ngspice"):
        power_model.read_figures("Error: no such vector gate\ngate_dc = 1.0\n", ("gate_dc",))


# device sweep

def test_square_law_threshold_is_found():
    gate, i_sat, _ = power_model.read_sweep(sweep_text(threshold=0.5))
    assert power_model.threshold(gate, i_sat) == pytest.approx(0.5, abs=0.005)
    gate, i_sat, _ = power_model.read_sweep(sweep_text(threshold=0.7))
    assert power_model.threshold(gate, i_sat) == pytest.approx(0.7, abs=0.005)


def test_garbled_sweep_fails():
    text = sweep_text()
    with pytest.raises(power_model.ModelBenchError, match="not numeric"):
        power_model.read_sweep(text.replace(text.splitlines()[10], " 2.0e-02 x 2.0e-02 1.0e-3"))
    with pytest.raises(power_model.ModelBenchError, match="garbled"):
        power_model.read_sweep(text.replace(text.splitlines()[10], " 2.0e-02 1.0e-3 2.0e-02"))
    with pytest.raises(power_model.ModelBenchError, match="points"):
        power_model.read_sweep("\n".join(text.splitlines()[:20]))
    with pytest.raises(power_model.ModelBenchError, match="points"):
        power_model.read_sweep("")


# model inputs

def test_inputs_come_from_the_blocks():
    sweep = power_model.read_sweep(sweep_text(threshold=0.5, gain=0.08, ron=6.0))
    inputs, efficiency = power_model.model_inputs(sweep, DRIVE, NETWORK)
    assert inputs["v_gb"] == 1.0 and inputs["v_swing"] == 0.6 and inputs["v_supply"] == 1.2
    assert inputs["r_choke"] == pytest.approx(5.0)
    assert inputs["i_sat"] == pytest.approx(0.08 * 1.1 ** 2, rel=1e-3)
    assert inputs["r_on"] == pytest.approx(6.0 * 1.8 / 1.6, rel=1e-3)
    assert inputs["r_load"] == 60.0
    assert efficiency == pytest.approx(0.8)


def test_gate_beyond_the_sweep_fails():
    sweep = power_model.read_sweep(sweep_text())
    with pytest.raises(power_model.ModelBenchError, match="outside"):
        power_model.model_inputs(sweep, {"gate_dc": 1.5, "gate_swing": 0.6, "gate_max": 2.1}, NETWORK)


def test_active_network_fails():
    sweep = power_model.read_sweep(sweep_text())
    with pytest.raises(power_model.ModelBenchError, match="passive"):
        power_model.model_inputs(sweep, DRIVE, dict(NETWORK, pload=70.0))
    with pytest.raises(power_model.ModelBenchError, match="not positive"):
        power_model.model_inputs(sweep, DRIVE, dict(NETWORK, iq=-1e-3))


# comparison

def test_error_is_the_magnitude_both_ways():
    sweep = power_model.read_sweep(sweep_text(ron=6.0))
    inputs, efficiency = power_model.model_inputs(sweep, DRIVE, NETWORK)
    model_dbm = power_model.compare(inputs, efficiency, 0.0)["pout_dbm"]
    above = power_model.compare(inputs, efficiency, model_dbm + 1.0)
    below = power_model.compare(inputs, efficiency, model_dbm - 1.0)
    assert above["pout_error_db"] == pytest.approx(1.0)
    assert below["pout_error_db"] == pytest.approx(1.0)
    assert above["loss_db"] == pytest.approx(-10 * math.log10(0.8))


def test_textbook_ignores_on_resistance():
    sweep = power_model.read_sweep(sweep_text(ron=6.0))
    inputs, efficiency = power_model.model_inputs(sweep, DRIVE, NETWORK)
    result = power_model.compare(inputs, efficiency, 0.0)
    assert result["textbook_pout_dbm"] > result["pout_dbm"] + 0.1

    sweep = power_model.read_sweep(sweep_text(ron=12.0))
    slower, _ = power_model.model_inputs(sweep, DRIVE, NETWORK)
    worse = power_model.compare(slower, efficiency, 0.0)
    assert worse["pout_dbm"] < result["pout_dbm"]
    assert worse["textbook_pout_dbm"] == pytest.approx(result["textbook_pout_dbm"])


# slices and square drive

def test_square_gate_clips_the_current():
    sweep = power_model.read_sweep(sweep_text(threshold=0.5, gain=0.08, ron=6.0))
    sine, _ = power_model.model_inputs(sweep, DRIVE, NETWORK)
    square, _ = power_model.model_inputs(sweep, dict(DRIVE, gate_max=1.4), NETWORK)
    assert sine["i_clip"] == pytest.approx(sine["i_sat"])
    assert square["i_clip"] == pytest.approx(0.08 * 0.9 ** 2, rel=1e-3)
    assert square["i_sat"] == pytest.approx(sine["i_sat"])


def test_gate_peak_above_the_sine_does_not_raise_the_clip():
    sweep = power_model.read_sweep(sweep_text(threshold=0.5, gain=0.08, ron=6.0))
    inputs, _ = power_model.model_inputs(sweep, dict(DRIVE, gate_max=1.7), NETWORK)
    assert inputs["i_clip"] == pytest.approx(inputs["i_sat"])


def test_fraction_scales_width():
    sweep = power_model.read_sweep(sweep_text(threshold=0.5, gain=0.08, ron=6.0))
    full, _ = power_model.model_inputs(sweep, DRIVE, NETWORK)
    quarter, _ = power_model.model_inputs(sweep, DRIVE, NETWORK, 0.25)
    assert quarter["i_sat"] == pytest.approx(full["i_sat"] / 4)
    assert quarter["i_clip"] == pytest.approx(full["i_clip"] / 4)
    assert quarter["r_on"] == pytest.approx(full["r_on"] * 4)
    assert quarter["v_swing"] == full["v_swing"] and quarter["r_load"] == full["r_load"]


def test_drive_deck_at_a_lower_level_reads_slice_a():
    text = (ROOT / "benches" / "model" / "drive.sp").read_text()
    deck = power_model.level_text("drive", text, 0)
    assert "v(gate)" not in deck and "v(xcore.gate_a)" in deck
    assert "xbufs3 slice_on3 low_in" in deck and "xbufs0 slice_on0 en_in" in deck
    assert power_model.level_text("drive", text, 3) == text


def test_deck_without_level_block_fails():
    with pytest.raises(power_model.LevelError, match="no power level 3 block"):
        power_model.level_text("network", "title\nxcore a b pa_core\n", 1)
