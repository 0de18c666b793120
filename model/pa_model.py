"""Equation numbers follow section II of "Analytical Model for RF Power
Performance of Deeply Scaled CMOS Devices" (Gogineni, del Alamo and
Valdes-Garcia, IEEE RFIC 2011)."""

import argparse
import dataclasses
import math
import sys

import numpy as np

CHOKE_ITERATIONS = 50


@dataclasses.dataclass(frozen=True)
class StageInputs:
    v_supply: float
    r_choke: float
    r_on: float
    i_sat: float
    v_gb: float
    v_th: float
    v_swing: float
    r_load: float
    i_clip: float = None

    def __post_init__(self):
        # a sinusoidal gate reaches v_gb + v_swing, so its current is not clipped below i_sat
        if self.i_clip is None:
            object.__setattr__(self, "i_clip", self.i_sat)
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} must be finite, got {value!r}")
        for name in ("r_choke", "r_on"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)!r}")
        for name in ("v_supply", "i_sat", "v_swing", "r_load", "i_clip"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if self.i_clip > self.i_sat:
            raise ValueError(f"i_clip {self.i_clip!r} exceeds i_sat {self.i_sat!r}")
        if self.v_gb + self.v_swing <= self.v_th:
            raise ValueError(
                f"peak gate voltage {self.v_gb + self.v_swing:.3f} V does not reach "
                f"the threshold {self.v_th:.3f} V, so the stage never conducts")

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values and name != "i_clip"]
        if missing:
            raise ValueError(f"missing input field(s): {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ValueError(f"unknown input field(s): {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names if name in values})


def conducting(inputs, fraction):
    """The stage with a fraction of the swept width conducting: the saturation current scales
    with the width and the on-resistance with its inverse, at the same gate voltage."""
    if isinstance(inputs, dict):
        inputs = StageInputs.from_dict(inputs)
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 < fraction <= 1:
        raise ValueError(f"conducting fraction must be in (0, 1], got {fraction!r}")
    return dataclasses.replace(inputs, i_sat=inputs.i_sat * fraction, i_clip=inputs.i_clip * fraction,
                               r_on=inputs.r_on / fraction)


def check_angles(alpha, beta):
    for name, value in (("alpha", alpha), ("beta", beta)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if not 0 < alpha <= 2 * math.pi:
        raise ValueError(f"conduction angle alpha must be in (0, 2 pi], got {alpha!r}")
    if not 0 <= beta < alpha:
        raise ValueError(f"clipping angle beta must be in [0, alpha), got {beta!r}")


# gate drive and knee

def conduction_angle(v_gb, v_th, v_swing):
    cos_half = (v_th - v_gb) / v_swing
    return 2 * math.acos(min(1.0, max(-1.0, cos_half)))


def current_amplitude(alpha, i_peak):
    return i_peak / (1 - math.cos(alpha / 2))


def knee_current(v_dq, r_load, r_on, i_clip):
    return min(2 * v_dq / (r_load + 2 * r_on), i_clip)


def clipping_angle(alpha, i_d, i_knee):
    cos_half = math.cos(alpha / 2) + i_knee / i_d
    return 2 * math.acos(min(1.0, max(-1.0, cos_half)))


# waveforms (1) and (2)

def drain_current(theta, alpha, beta, i_d):
    theta = np.abs(np.angle(np.exp(1j * np.asarray(theta, dtype=float))))
    i_dq = -i_d * math.cos(alpha / 2)
    i_knee = i_dq + i_d * math.cos(beta / 2)
    current = np.where(theta <= alpha / 2, i_dq + i_d * np.cos(theta), 0.0)
    return np.where(theta <= beta / 2, i_knee, current)


def drain_voltage(theta, alpha, beta, v_min, v_max):
    theta = np.abs(np.angle(np.exp(1j * np.asarray(theta, dtype=float))))
    v_d = (v_max - v_min) / (math.cos(alpha / 2) - math.cos(beta / 2))
    v_o = v_max - v_d * math.cos(alpha / 2)
    voltage = np.where(theta <= alpha / 2, v_o + v_d * np.cos(theta), v_max)
    return np.where(theta <= beta / 2, v_min, voltage)


# fourier terms (5) to (8)

def fourier_terms(alpha, beta, i_d, v_min, v_max):
    """I_DC, I_1, V_DC, V_1 as cosine coefficients.

    Equations 5 and 6 are written with I_d = -I_DQ / cos(alpha / 2), so that
    class B, where both vanish, stays finite. V_1 comes out negative because
    the drain voltage is in antiphase with the current.
    """
    check_angles(alpha, beta)
    ca, cb = math.cos(alpha / 2), math.cos(beta / 2)
    sa, sb = math.sin(alpha / 2), math.sin(beta / 2)
    span = alpha - beta

    i_dc = -i_d / math.pi * (beta / 2 * (ca - cb) + span / 2 * ca - (sa - sb))
    i_1 = -2 * i_d / math.pi * (
        sb * (ca - cb) - (math.sin(alpha) - math.sin(beta)) / 4 + ca * (sa - sb) - span / 4)

    v_dc = (v_min * beta / 2
            + (v_min * ca - v_max * cb) * span / (2 * (ca - cb))
            + (v_max - v_min) * (sa - sb) / (ca - cb)
            + v_max * (math.pi - alpha / 2)) / math.pi
    v_1 = 2 / math.pi * (
        v_min * sb
        + (v_max - v_min) * span / (4 * (ca - cb))
        + (v_min * ca - v_max * cb) * (sa - sb) / (ca - cb)
        + (v_max - v_min) * (math.sin(alpha) - math.sin(beta)) / (4 * (ca - cb))
        - v_max * sa)
    return i_dc, i_1, v_dc, v_1


# power, efficiency and load (9) to (12)

def performance(alpha, beta, i_d, v_dq, v_min, v_max):
    i_dc, i_1, v_dc, v_1 = fourier_terms(alpha, beta, i_d, v_min, v_max)
    i_knee = i_d * (math.cos(beta / 2) - math.cos(alpha / 2))
    p_dc = v_dq * i_dc
    p_out = -i_1 * v_1 / 2
    return {
        "alpha": alpha, "beta": beta, "i_d": i_d, "i_knee": i_knee,
        "v_dq": v_dq, "v_min": v_min, "v_max": v_max,
        "i_dc": i_dc, "i_1": i_1, "v_dc": v_dc, "v_1": v_1,
        "p_dc": p_dc, "p_out": p_out, "efficiency": p_out / p_dc,
        "r_load": (v_max - v_min) / i_knee,
    }


def stage_at(inputs, v_dq):
    alpha = conduction_angle(inputs.v_gb, inputs.v_th, inputs.v_swing)
    i_d = current_amplitude(alpha, inputs.i_sat)
    # a gate that clips below v_gb + v_swing, as a square drive does, clips the current at
    # i_clip, the saturation current at the gate's own peak
    i_knee = knee_current(v_dq, inputs.r_load, inputs.r_on, inputs.i_clip)
    if i_knee >= inputs.i_sat:
        beta = 0.0
    else:
        beta = clipping_angle(alpha, i_d, i_knee)

    # A current-limited stage stops short of the on-resistance line, so the
    # swing is set by the load and V_min sits above I_knee * Ron.
    v_min = v_dq - i_knee * inputs.r_load / 2
    v_max = 2 * v_dq - v_min
    return performance(alpha, beta, i_d, v_dq, v_min, v_max)


def evaluate(inputs):
    if isinstance(inputs, dict):
        inputs = StageInputs.from_dict(inputs)

    # choke drop, fixed point
    v_dq = inputs.v_supply
    for _ in range(CHOKE_ITERATIONS):
        result = stage_at(inputs, v_dq)
        next_v_dq = inputs.v_supply - result["i_dc"] * inputs.r_choke
        if next_v_dq <= 0:
            raise ValueError("choke drop leaves no drain voltage")
        if abs(next_v_dq - v_dq) < 1e-9:
            break
        v_dq = next_v_dq
    else:
        raise ValueError("choke drop did not converge")

    result = stage_at(inputs, v_dq)
    result["current_limited"] = result["i_knee"] >= inputs.i_clip
    result["voltage_limited_knee"] = 2 * v_dq / (inputs.r_load + 2 * inputs.r_on)
    return result


def textbook(alpha, v_dq, i_peak):
    """Zero on-resistance, zero V_DSsat: full swing from 0 V to 2 V_DQ, no clipping."""
    if not (math.isfinite(v_dq) and v_dq > 0):
        raise ValueError(f"v_dq must be positive, got {v_dq!r}")
    if not (math.isfinite(i_peak) and i_peak > 0):
        raise ValueError(f"i_peak must be positive, got {i_peak!r}")
    i_d = current_amplitude(alpha, i_peak)
    return performance(alpha, 0.0, i_d, v_dq, 0.0, 2 * v_dq)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output stage power from the on-resistance-aware model")
    names = [field.name for field in dataclasses.fields(StageInputs)]
    for name in names:
        parser.add_argument("--" + name.replace("_", "-"), type=float,
                            default=0.0 if name == "r_choke" else None,
                            required=name not in ("r_choke", "i_clip"))
    args = parser.parse_args(argv)

    try:
        result = evaluate({name: getattr(args, name) for name in names})
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    book = textbook(result["alpha"], result["v_dq"], args.i_sat)
    print(f"p_out_dbm = {dbm(result['p_out']):.3f}")
    print(f"efficiency_pct = {100 * result['efficiency']:.2f}")
    print(f"r_load_ohm = {result['r_load']:.2f}")
    print(f"i_knee_ma = {1e3 * result['i_knee']:.3f}")
    print(f"current_limited = {int(result['current_limited'])}")
    print(f"textbook_p_out_dbm = {dbm(book['p_out']):.3f}")
    print(f"textbook_r_load_ohm = {book['r_load']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
