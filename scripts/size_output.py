#!/usr/bin/env python3
import argparse
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import pa_model  # noqa: E402
from device_tables import CORNERS, SimulationError, corner_header, mos, run_ngspice, sweep_gate  # noqa: E402

DEVICE = "sg13_hv_nmos"
LENGTH = 0.6
FINGER = 5.0
PROBE_FINGERS = 140
QUIESCENT_DENSITY = 4e-3 / 700
GATE_SWING = 0.55
RON_DRAIN = 0.05

FREQUENCY = 2.44e9
CHOKE_Q = 12
LOAD = 50.0
NETWORK_LOSS_DB = 0.6
TARGET_DBM = 7.2

FINGER_COUNTS = range(40, 402, 2)
LOADS = np.arange(52.0, 150.01, 0.25)
DESIGN_CORNER = "ss_hot"
CORNERS_REPORTED = ["tt", "ss_hot"]


def threshold(vgs, current):
    """Saturation threshold, square root of the drain current extrapolated from its steepest point."""
    root = np.sqrt(current)
    slope = np.gradient(root, vgs)
    steepest = int(np.argmax(slope))
    return vgs[steepest] - root[steepest] / slope[steepest]


def quasi_static_terms(vgs, current, v_gb):
    """Unclipped I_DC and I_1 of the simulated device under the sine gate drive."""
    theta = np.linspace(-math.pi, math.pi, 2048, endpoint=False)
    drive = np.interp(v_gb + GATE_SWING * np.cos(theta), vgs, current)
    return float(np.mean(drive)), float(2 * np.mean(drive * np.cos(theta)))


def characterise(corner, run_root):
    vdd = CORNERS[corner]["vdd"]
    width = PROBE_FINGERS * FINGER
    vgs, current = sweep_gate(DEVICE, corner, run_root / f"sweep_{corner}", width, PROBE_FINGERS,
                              vdd, 2.0, step=0.002)

    quiescent = QUIESCENT_DENSITY * width
    if not current[0] < quiescent < current[-1] or np.any(np.diff(current) <= 0):
        raise SimulationError(f"gate sweep at {corner} does not bracket {quiescent:.3g} A monotonically")
    v_gb = float(np.interp(quiescent, current, vgs))
    v_th = float(threshold(vgs, current))
    v_peak = v_gb + GATE_SWING

    deck = "\n".join([
        f"{DEVICE} at the peak gate voltage",
        corner_header(corner),
        f"vg g 0 {v_peak:.6f}",
        f"vsat dsat 0 {vdd}",
        f"von don 0 {RON_DRAIN}",
        mos("sat", "dsat", "g", "0", "0", DEVICE, width, LENGTH, PROBE_FINGERS),
        mos("on", "don", "g", "0", "0", DEVICE, width, LENGTH, PROBE_FINGERS),
        ".control",
        "op",
        "let isat = -i(vsat)",
        "let ion = -i(von)",
        "print isat ion",
        ".endc",
        ".end",
        "",
    ])
    figures = run_ngspice(deck, run_root / f"peak_{corner}", expected=["isat", "ion"])
    if figures["isat"] <= 0 or figures["ion"] <= 0:
        raise SimulationError(f"no drain current at the peak gate voltage at {corner}")

    # unclipped current, simulated device against the linear model
    i_dc, i_1 = quasi_static_terms(vgs, current, v_gb)
    alpha = pa_model.conduction_angle(v_gb, v_th, GATE_SWING)
    linear = pa_model.textbook(alpha, vdd, figures["isat"])
    return {
        "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
        "probe_fingers": PROBE_FINGERS, "v_gb": v_gb, "v_th": v_th, "v_peak": v_peak,
        "i_sat": figures["isat"], "r_on": RON_DRAIN / figures["ion"],
        "i_quiescent": quiescent, "alpha": alpha,
        "unclipped_i_dc_device": i_dc, "unclipped_i_1_device": i_1,
        "unclipped_i_dc_model": linear["i_dc"], "unclipped_i_1_model": linear["i_1"],
    }


def choke(r_load):
    """Shunt inductor of the high-pass L match from 50 ohm up to r_load."""
    reactance = r_load / math.sqrt(r_load / LOAD - 1)
    return reactance / (2 * math.pi * FREQUENCY), reactance / CHOKE_Q


def predict(device, fingers, r_load, r_on_zero=False):
    scale = fingers / device["probe_fingers"]
    inductance, r_choke = choke(r_load)
    result = pa_model.evaluate({
        "v_supply": device["vdd"], "r_choke": r_choke,
        "r_on": 0.0 if r_on_zero else device["r_on"] / scale,
        "i_sat": device["i_sat"] * scale, "v_gb": device["v_gb"], "v_th": device["v_th"],
        "v_swing": GATE_SWING, "r_load": r_load,
    })
    result["p_drain_dbm"] = pa_model.dbm(result["p_out"])
    result["p_out_dbm"] = result["p_drain_dbm"] - NETWORK_LOSS_DB
    result["choke_nh"] = 1e9 * inductance
    result["r_choke"] = r_choke
    result["choke_loss_db"] = -10 * math.log10(1 - r_load / (r_choke * (1 + CHOKE_Q ** 2)))
    return result


def best_load(device, fingers, r_on_zero=False):
    results = [predict(device, fingers, r_load, r_on_zero) for r_load in LOADS]
    return max(zip(LOADS, results), key=lambda pair: pair[1]["p_out_dbm"])


def smallest_device(device, r_on_zero=False):
    for fingers in FINGER_COUNTS:
        r_load, result = best_load(device, fingers, r_on_zero)
        if result["p_out_dbm"] >= TARGET_DBM:
            return fingers, float(r_load)
    raise SimulationError(f"no device up to {FINGER_COUNTS[-1]} fingers reaches {TARGET_DBM} dBm")


def summary(result):
    keys = ["p_out_dbm", "p_drain_dbm", "efficiency", "v_dq", "i_dc", "i_knee", "v_min",
            "alpha", "beta", "current_limited", "choke_nh", "r_choke", "choke_loss_db"]
    return {key: (bool(result[key]) if key == "current_limited" else float(result[key])) for key in keys}


def main(argv=None):
    parser = argparse.ArgumentParser(description="output device width and drain load from the power model")
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        devices = {corner: characterise(corner, out / "run") for corner in CORNERS_REPORTED}
        design = devices[DESIGN_CORNER]
        fingers, r_load = smallest_device(design)
        book_fingers, book_load = smallest_device(design, r_on_zero=True)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    chosen = {corner: summary(predict(devices[corner], fingers, r_load)) for corner in CORNERS_REPORTED}
    textbook = {
        "fingers": book_fingers, "width_um": book_fingers * FINGER, "r_load": book_load,
        "textbook_p_out_dbm": predict(design, book_fingers, book_load, r_on_zero=True)["p_out_dbm"],
        "model": {corner: summary(predict(devices[corner], book_fingers, book_load))
                  for corner in CORNERS_REPORTED},
    }
    plan = {corner: summary(predict(devices[corner], 140, best_load(design, 140)[0]))
            for corner in CORNERS_REPORTED}

    report = {
        "device": {"model": DEVICE, "l_um": LENGTH, "finger_um": FINGER,
                   "quiescent_ua_per_um": 1e6 * QUIESCENT_DENSITY, "gate_swing_v": GATE_SWING},
        "network": {"frequency_hz": FREQUENCY, "choke_q": CHOKE_Q, "loss_db": NETWORK_LOSS_DB,
                    "target_dbm": TARGET_DBM, "design_corner": DESIGN_CORNER},
        "simulated": devices,
        "chosen": {"fingers": fingers, "width_um": fingers * FINGER, "r_load": r_load,
                   "predicted": chosen},
        "plan_140_fingers": {"r_load": float(best_load(design, 140)[0]), "predicted": plan},
        "textbook": textbook,
    }
    (out / "sizing.json").write_text(json.dumps(report, indent=2) + "\n")

    print("simulated device, 700 um probe")
    print(f"{'corner':8} {'vgb_v':>7} {'vth_v':>7} {'vpeak_v':>8} {'ron_ohm':>8} {'isat_ma':>8}")
    for corner, device in devices.items():
        print(f"{corner:8} {device['v_gb']:7.3f} {device['v_th']:7.3f} {device['v_peak']:8.3f} "
              f"{device['r_on']:8.3f} {1e3 * device['i_sat']:8.2f}")

    print()
    print(f"best drain load by width at {DESIGN_CORNER}")
    print(f"{'fingers':>7} {'width_um':>8} {'rl_ohm':>7} {'pout_dbm':>8} {'limited':>7}")
    for count in range(max(40, fingers - 40), fingers + 42, 10):
        load, result = best_load(design, count)
        print(f"{count:7d} {count * FINGER:8.0f} {load:7.2f} {result['p_out_dbm']:8.2f} "
              f"{int(result['current_limited']):7d}")

    print()
    print(f"{'design':10} {'fingers':>7} {'rl_ohm':>7} " +
          " ".join(f"{'pout_' + corner:>12}" for corner in CORNERS_REPORTED))
    rows = [("model", fingers, r_load, chosen), ("textbook", book_fingers, book_load, textbook["model"])]
    for name, count, load, predicted in rows:
        print(f"{name:10} {count:7d} {load:7.2f} " +
              " ".join(f"{predicted[corner]['p_out_dbm']:12.2f}" for corner in CORNERS_REPORTED))
    print(f"textbook design, its own prediction at {DESIGN_CORNER}: {textbook['textbook_p_out_dbm']:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
