#!/usr/bin/env python3
"""Power model fed from block simulations at one corner, against the transistors' rf bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import pa_model  # noqa: E402
from power_levels import MAIN_FINGERS, LevelError, fingers, level_gate, set_level  # noqa: E402
from spice_log import (SpiceLogError, bench_deck, extracted_cells, flat_probes, read_figures,  # noqa: E402
                       run_ngspice, signoff_paths)

RON_DRAIN = 0.05

DECKS = {
    "device": ("benches/model/device.sp", ()),
    "drive": ("benches/model/drive.sp", ("vgb_op", "iq_op", "gate_swing", "gate_dc", "gate_max", "gate_min")),
    "network": ("benches/model/network.sp", ("vsupply", "iq", "vdrain_dc", "zr", "pload", "zr_h2", "zr_h3", "zm_h2", "zm_h3")),
    "rf": ("benches/rf.sp", ("pout_dbm", "de_pct", "pdc_mw")),
}


def level_text(name, text, level):
    """A deck of the model set to a power level: its slice buffers, and the drive deck's gate."""
    if level == 3 or name in ("device", "rf"):
        return text
    text = set_level(text, level)
    if name == "drive":
        if "v(gate)" not in text:
            raise LevelError("the drive deck measures no v(gate)")
        text = text.replace("v(gate)", f"v({level_gate(level)})")
    return text


ModelBenchError = SpiceLogError


def read_sweep(text):
    """Gate sweep written by wrdata: gate, saturation current, gate, on current."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise ModelBenchError(f"device sweep line {number} is not numeric: {line.strip()!r}") from error
        if len(values) != 4 or values[0] != values[2] or not all(map(math.isfinite, values)):
            raise ModelBenchError(f"device sweep line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 50:
        raise ModelBenchError(f"device sweep has {len(rows)} points")
    table = np.array(rows)
    gate, i_sat, i_on = table[:, 0], table[:, 1], table[:, 3]
    if np.any(np.diff(gate) <= 0):
        raise ModelBenchError("device sweep gate voltage is not increasing")
    return gate, i_sat, i_on


def threshold(gate, current):
    """Square root of the saturation current, extrapolated to zero from its steepest point."""
    root = np.sqrt(np.clip(current, 0, None))
    slope = np.gradient(root, gate)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise ModelBenchError("device sweep never turns on")
    return float(gate[steepest] - root[steepest] / slope[steepest])


def at_gate(gate, current, voltage, name):
    if not gate[0] <= voltage <= gate[-1]:
        raise ModelBenchError(f"{name} at {voltage:.3f} V is outside the device sweep")
    value = float(np.interp(voltage, gate, current))
    if value <= 0:
        raise ModelBenchError(f"{name} at {voltage:.3f} V is not positive")
    return value


def model_inputs(sweep, drive, network, fraction=1.0):
    gate, i_sat, i_on = sweep
    v_gb = drive["gate_dc"]
    v_swing = drive["gate_swing"]
    v_peak = v_gb + v_swing
    iq, v_supply = network["iq"], network["vsupply"]
    if iq <= 0:
        raise ModelBenchError(f"quiescent current {iq:.3g} A is not positive")
    r_load, p_load = network["zr"], network["pload"]
    if r_load <= 0 or not 0 < p_load <= r_load:
        raise ModelBenchError(f"drain load {r_load:.3g} ohm with {p_load:.3g} in the load is not passive")
    swept = {
        "v_supply": v_supply,
        "r_choke": max(0.0, (v_supply - network["vdrain_dc"]) / iq),
        "r_on": RON_DRAIN / at_gate(gate, i_on, v_peak, "on current"),
        "i_sat": at_gate(gate, i_sat, v_peak, "saturation current"),
        "i_clip": min(at_gate(gate, i_sat, drive["gate_max"], "saturation current at the gate's peak"),
                      at_gate(gate, i_sat, v_peak, "saturation current")),
        "v_gb": v_gb,
        "v_th": threshold(gate, i_sat),
        "v_swing": v_swing,
        "r_load": r_load,
    }
    inputs = pa_model.conducting(swept, fraction)
    return {name: getattr(inputs, name) for name in swept}, p_load / r_load


def compare(inputs, efficiency, rf_pout_dbm):
    """Model and zero-Ron textbook P_out in the 50 ohm load, and their errors against the rf bench."""
    loss_db = -10 * math.log10(efficiency)
    model = pa_model.evaluate(inputs)
    drain_supply = inputs["v_supply"] * model["i_dc"]
    book = pa_model.evaluate(dict(inputs, r_on=0.0))
    pout = pa_model.dbm(model["p_out"]) - loss_db
    book_pout = pa_model.dbm(book["p_out"]) - loss_db
    return {
        "pout_dbm": pout,
        "pout_error_db": abs(pout - rf_pout_dbm),
        "textbook_pout_dbm": book_pout,
        "textbook_error_db": abs(book_pout - rf_pout_dbm),
        "rf_pout_dbm": rf_pout_dbm,
        "loss_db": loss_db,
        "model_de_pct": 100 * model["p_out"] * efficiency / drain_supply,
        "model_drain_mw": 1e3 * drain_supply,
        "current_limited": int(model["current_limited"]),
        "alpha_deg": math.degrees(model["alpha"]),
        "beta_deg": math.degrees(model["beta"]),
        "v_min": model["v_min"],
    }


def run_deck(name, path, header, cells, run_dir, root, flat=(), level=3):
    deck = bench_deck(flat_probes(level_text(name, (root / path).read_text(), level), flat), header, cells, root)
    return run_ngspice(name, deck, run_dir)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flat", action="append", default=[], metavar="CELL",
                        help="a cell simulated from its flat extraction, whose inner nodes the decks probe")
    parser.add_argument("--level", type=int, default=3, choices=(0, 1, 2, 3),
                        help="power level, 3 is the main slice alone")
    args = parser.parse_args()
    decks = dict(DECKS)
    if args.level != 3:
        decks["rf"] = (f"benches/rf_l{args.level}.sp", DECKS["rf"][1])
    try:
        header, cells, run_dir = signoff_paths()
    except SpiceLogError as error:
        raise SystemExit(f"model: {error}")

    try:
        flat = extracted_cells(cells.read_text(), args.flat)
        logs = {name: run_deck(name, path, header, cells, run_dir, ROOT, flat, args.level)
                for name, (path, _) in decks.items()}
        figures = {name: read_figures(logs[name], names) for name, (_, names) in decks.items()}
        sweep = read_sweep((run_dir / "device.txt").read_text())
        fraction = fingers(args.level) / MAIN_FINGERS
        inputs, efficiency = model_inputs(sweep, figures["drive"], figures["network"], fraction)
        result = compare(inputs, efficiency, figures["rf"]["pout_dbm"])
    except (OSError, ValueError, ModelBenchError, LevelError) as error:
        raise SystemExit(f"model: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, value in inputs.items():
        print(f"{name} = {value:.6g}")
    print(f"iq_ma = {1e3 * figures['network']['iq']:.6g}")
    print(f"fingers = {fingers(args.level)}")
    print(f"rf_de_pct = {figures['rf']['de_pct']:.6g}")
    print(f"rf_pdc_mw = {figures['rf']['pdc_mw']:.6g}")
    print(f"zr_h2 = {figures['network']['zr_h2']:.6g}")
    print(f"zr_h3 = {figures['network']['zr_h3']:.6g}")
    print(f"zm_h2 = {figures['network']['zm_h2']:.6g}")
    print(f"zm_h3 = {figures['network']['zm_h3']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
