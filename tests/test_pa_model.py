import math

import numpy as np
import pytest

from model import pa_model

SAMPLES = 8192

NOMINAL = {
    "v_supply": 1.14, "r_choke": 1.5, "r_on": 9.0, "i_sat": 0.03,
    "v_gb": 0.95, "v_th": 0.70, "v_swing": 0.55, "r_load": 70.0,
}


def fft_terms(waveform):
    theta = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    spectrum = np.fft.rfft(waveform(theta))
    return spectrum[0].real / SAMPLES, 2 * spectrum[1].real / SAMPLES


# closed forms against the fft

@pytest.mark.parametrize("alpha, beta", [
    (math.pi, 0.0),
    (math.pi, 0.8),
    (0.7 * math.pi, 0.3),
    (1.3 * math.pi, 1.9),
    (1.8 * math.pi, 0.6 * math.pi),
    (2 * math.pi, 1.2),
])
def test_fourier_terms_match_fft(alpha, beta):
    i_d, v_min, v_max = 0.021, 0.18, 2.1
    i_dc, i_1, v_dc, v_1 = pa_model.fourier_terms(alpha, beta, i_d, v_min, v_max)

    fft_i_dc, fft_i_1 = fft_terms(lambda t: pa_model.drain_current(t, alpha, beta, i_d))
    fft_v_dc, fft_v_1 = fft_terms(lambda t: pa_model.drain_voltage(t, alpha, beta, v_min, v_max))

    assert i_dc == pytest.approx(fft_i_dc, rel=1e-4)
    assert i_1 == pytest.approx(fft_i_1, rel=1e-4)
    assert v_dc == pytest.approx(fft_v_dc, rel=1e-4)
    assert v_1 == pytest.approx(fft_v_1, rel=1e-4)
    assert i_1 > 0 > v_1


def test_waveforms_are_continuous():
    alpha, beta, i_d = 1.3 * math.pi, 1.1, 0.02
    edges = np.array([alpha / 2, beta / 2])
    for offset in (-1e-9, 1e-9):
        current = pa_model.drain_current(edges + offset, alpha, beta, i_d)
        voltage = pa_model.drain_voltage(edges + offset, alpha, beta, 0.2, 2.0)
        assert current == pytest.approx([0.0, i_d * (math.cos(beta / 2) - math.cos(alpha / 2))], abs=1e-9)
        assert voltage == pytest.approx([2.0, 0.2], abs=1e-7)


# textbook limit

def test_zero_ron_class_b_efficiency():
    result = pa_model.textbook(math.pi, 1.2, 0.04)
    assert result["efficiency"] == pytest.approx(math.pi / 4, rel=1e-9)
    assert result["i_1"] == pytest.approx(0.02, rel=1e-9)
    assert result["v_1"] == pytest.approx(-1.2, rel=1e-9)
    assert result["r_load"] == pytest.approx(60.0, rel=1e-9)


def test_full_model_reduces_to_textbook_at_zero_ron():
    inputs = dict(NOMINAL, r_choke=0.0, r_on=0.0, v_gb=0.7, r_load=2 * 1.14 / 0.03)
    result = pa_model.evaluate(inputs)
    assert result["alpha"] == pytest.approx(math.pi)
    assert result["v_min"] == pytest.approx(0.0, abs=1e-12)
    assert result["efficiency"] == pytest.approx(math.pi / 4, rel=1e-9)


# knee

def test_voltage_limited_knee():
    result = pa_model.evaluate(NOMINAL)
    expected = 2 * result["v_dq"] / (NOMINAL["r_load"] + 2 * NOMINAL["r_on"])
    assert not result["current_limited"]
    assert result["i_knee"] == pytest.approx(expected, rel=1e-9)
    assert result["v_min"] == pytest.approx(expected * NOMINAL["r_on"], rel=1e-9)
    assert result["beta"] > 0
    assert result["r_load"] == pytest.approx(NOMINAL["r_load"], rel=1e-9)


def test_current_limited_knee():
    inputs = dict(NOMINAL, i_sat=0.018)
    result = pa_model.evaluate(inputs)
    assert result["current_limited"]
    assert result["i_knee"] == pytest.approx(0.018, rel=1e-12)
    assert result["beta"] == 0.0
    assert result["v_min"] > result["i_knee"] * inputs["r_on"]
    assert result["r_load"] == pytest.approx(inputs["r_load"], rel=1e-9)

    # a model that clips only on the on-resistance line reads high
    unlimited = pa_model.evaluate(dict(inputs, i_sat=1.0))
    assert unlimited["i_knee"] > result["i_knee"]
    assert result["p_out"] < unlimited["p_out"]


def test_choke_drop_lowers_drain_voltage():
    result = pa_model.evaluate(NOMINAL)
    assert result["v_dq"] == pytest.approx(NOMINAL["v_supply"] - NOMINAL["r_choke"] * result["i_dc"], rel=1e-9)
    assert result["p_out"] < pa_model.evaluate(dict(NOMINAL, r_choke=0.0))["p_out"]


def test_conduction_angle_from_gate():
    assert pa_model.conduction_angle(0.7, 0.7, 0.5) == pytest.approx(math.pi)
    assert pa_model.conduction_angle(0.95, 0.7, 0.5) == pytest.approx(2 * math.acos(-0.5))
    assert pa_model.conduction_angle(0.45, 0.7, 0.5) == pytest.approx(2 * math.acos(0.5))


# malformed inputs

@pytest.mark.parametrize("field, value, message", [
    ("r_on", -1.0, "r_on must not be negative"),
    ("r_on", float("nan"), "r_on must be finite"),
    ("i_sat", float("nan"), "i_sat must be finite"),
    ("r_load", 0.0, "r_load must be positive"),
    ("v_gb", "0.9", "v_gb must be a number"),
    ("v_gb", 0.1, "never conducts"),
])
def test_bad_field_raises(field, value, message):
    with pytest.raises(ValueError, match=message):
        pa_model.evaluate(dict(NOMINAL, **{field: value}))


def test_missing_field_raises():
    inputs = dict(NOMINAL)
    del inputs["i_sat"]
    with pytest.raises(ValueError, match="missing input field.*i_sat"):
        pa_model.evaluate(inputs)


def test_unknown_field_raises():
    with pytest.raises(ValueError, match="unknown input field.*r_gate"):
        pa_model.evaluate(dict(NOMINAL, r_gate=2.0))


@pytest.mark.parametrize("alpha, beta", [
    (0.0, 0.0),
    (-1.0, 0.0),
    (2 * math.pi + 0.1, 0.0),
    (math.pi, math.pi),
    (math.pi, -0.1),
    (float("nan"), 0.0),
])
def test_angle_out_of_range_raises(alpha, beta):
    with pytest.raises(ValueError, match="alpha|beta"):
        pa_model.fourier_terms(alpha, beta, 0.02, 0.1, 2.0)


# square drive and conducting width

def test_clip_below_saturation_lowers_power():
    free = pa_model.evaluate(dict(NOMINAL, i_sat=0.018))
    clipped = pa_model.evaluate(dict(NOMINAL, i_sat=0.018, i_clip=0.012))
    assert clipped["current_limited"]
    assert clipped["i_knee"] == pytest.approx(0.012)
    assert 0 < clipped["p_out"] < free["p_out"]


def test_clip_above_saturation_fails():
    with pytest.raises(ValueError, match="i_clip .* exceeds i_sat"):
        pa_model.evaluate(dict(NOMINAL, i_clip=2 * NOMINAL["i_sat"]))


def test_conducting_fraction():
    half = pa_model.conducting(NOMINAL, 0.5)
    assert half.i_sat == pytest.approx(NOMINAL["i_sat"] / 2)
    assert half.i_clip == pytest.approx(NOMINAL["i_sat"] / 2)
    assert half.r_on == pytest.approx(NOMINAL["r_on"] * 2)
    for fraction in (0, 1.5, True, "half"):
        with pytest.raises(ValueError, match="conducting fraction"):
            pa_model.conducting(NOMINAL, fraction)
