#!/usr/bin/env python3
import argparse
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

KIT = "ihp-sg13g2"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.20, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40},
    "ss_hot": {"process": "ss", "vdd": 1.14, "temp": 85},
    "ff_cold": {"process": "ff", "vdd": 1.26, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.26, "temp": 85},
}

# sweep settings per device
DEVICES = {
    "sg13_hv_nmos": {"l": 0.6, "finger": 5.0, "drain": 1.0, "overdrive": 0.8},
    "sg13_lv_nmos": {"l": 0.13, "finger": 5.0, "drain": 0.5, "overdrive": 0.0},
    "sg13_lv_pmos": {"l": 0.13, "finger": 5.0, "drain": 0.5, "overdrive": 0.0},
}

GMID_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
DELAY_CORNERS = ["tt", "ss_hot"]
FANOUTS = [1, 2, 3, 4, 6, 8]

# taper inverter cell, p/n as in the driver's stages
INVERTER_N = 4.0
INVERTER_P = 9.0
INVERTER_FINGERS = 2

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no {KIT} ngspice models under {path}")
    return path


def corner_header(corner):
    models = kit_root() / "models"
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {models}/cornerMOShv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
    ])


def mos(name, drain, gate, source, bulk, model, width, length, fingers):
    """Kit MOS line with the kit's own junction geometry for a schematic."""
    finger = width / fingers
    z1, z2 = 0.34, 0.38
    if fingers % 2:
        half = (fingers - 1) / 2
        area = finger * (z1 + half * z2)
        perimeter = 2 * (finger * (half + 1) + z1 + half * z2)
        source_area = drain_area = area
        source_perimeter = drain_perimeter = perimeter
    else:
        inner = max(0, (fingers - 2) / 2)
        source_area = finger * (2 * z1 + inner * z2)
        drain_area = finger * z2 / 2 * fingers
        source_perimeter = 2 * (finger * (2 + inner) + 2 * z1 + inner * z2)
        drain_perimeter = (finger + z2) * fingers
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng={fingers} "
            f"ad={drain_area:.6g}p as={source_area:.6g}p pd={drain_perimeter:.6g}u ps={source_perimeter:.6g}u")


def run_ngspice(deck, run_dir, expected=(), files=()):
    """Run one deck in its own folder and return the printed figures."""
    run_dir = pathlib.Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    spiceinit = (kit_root() / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (run_dir / "deck.sp").write_text(deck)

    # the kit's .spiceinit finds its OSDI models through $PDK
    environment = dict(os.environ, PDK=KIT)
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=environment,
                                 capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    (run_dir / "ngspice.log").write_text(process.stdout + process.stderr)

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} in {run_dir}")
    for line in (process.stdout + process.stderr).splitlines():
        if re.search(r"\berror\b|no such vector|failed", line, re.IGNORECASE):
            raise SimulationError(f"ngspice reported '{line.strip()}' in {run_dir}")

    figures = {}
    for line in process.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in expected:
        if name not in figures or not math.isfinite(figures[name]):
            raise SimulationError(f"ngspice printed no value for {name} in {run_dir}")
    for name in files:
        path = run_dir / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice wrote no {name} in {run_dir}")
    return figures


def read_columns(path, names):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"unexpected content in {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def sweep_gate(device, corner, run_dir, width, fingers, drain_voltage, gate_end, step=0.005):
    """Drain current against gate voltage, magnitudes, source and bulk at ground."""
    settings = DEVICES[device]
    sign = -1 if device.endswith("pmos") else 1
    deck = "\n".join([
        f"{device} gate sweep",
        corner_header(corner),
        f"vd d 0 {sign * drain_voltage:.6g}",
        "vg g 0 0",
        mos("dut", "d", "g", "0", "0", device, width, settings["l"], fingers),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * gate_end:.6g} {sign * step:.6g}",
        "let id = abs(i(vd))",
        "wrdata sweep.txt id",
        ".endc",
        ".end",
        "",
    ])
    run_ngspice(deck, run_dir, files=["sweep.txt"])
    columns = read_columns(pathlib.Path(run_dir) / "sweep.txt", ["vg", "id"])
    return np.abs(columns["vg"]), columns["id"]


def gmid_table(device, corner, run_dir):
    settings = DEVICES[device]
    vdd = CORNERS[corner]["vdd"]
    fingers = 2
    width = fingers * settings["finger"]
    drain_voltage = settings["drain"] * vdd
    vgs, current = sweep_gate(device, corner, run_dir, width, fingers, drain_voltage,
                              vdd + settings["overdrive"])
    gm = np.gradient(current, vgs)
    rows = []
    for gate, drain, transconductance in zip(vgs, current, gm):
        if gate <= 0 or drain <= 0:
            continue
        rows.append({
            "corner": corner, "vds_v": f"{drain_voltage:.3f}", "vgs_v": f"{gate:.3f}",
            "id_ua_per_um": f"{1e6 * drain / width:.6g}",
            "gm_us_per_um": f"{1e6 * transconductance / width:.6g}",
            "gm_over_id_per_v": f"{transconductance / drain:.5g}",
        })
    if not rows:
        raise SimulationError(f"empty sweep for {device} at {corner}")
    return rows


def inverter(name, output, input_node, supply, scale):
    fingers = INVERTER_FINGERS * scale
    return "\n".join([
        mos(name + "n", output, input_node, "0", "0", "sg13_lv_nmos", INVERTER_N * scale, 0.13, fingers),
        mos(name + "p", output, input_node, supply, supply, "sg13_lv_pmos", INVERTER_P * scale, 0.13, fingers),
    ])


def delay_row(corner, fanout, run_dir):
    vdd = CORNERS[corner]["vdd"]
    half = vdd / 2
    deck = "\n".join([
        f"taper inverter delay at fan-out {fanout}",
        corner_header(corner),
        f"vsup vdd 0 {vdd}",
        f"vsig src 0 pulse(0 {vdd} 0.1n 20p 20p 480p 1n)",
        "rsrc src a 100",
        inverter("shape", "b", "a", "vdd", 1),
        "vamm b in 0",
        inverter("dut", "out", "in", "vdd", 1),
        inverter("load", "next", "out", "vdd", fanout),
        ".control",
        "tran 0.5p 3n",
        f"meas tran tphl trig v(in) val={half} rise=2 targ v(out) val={half} fall=2",
        f"meas tran tplh trig v(in) val={half} fall=2 targ v(out) val={half} rise=2",
        "meas tran qrise integ i(vamm) from=1.6n to=2.1n",
        "meas tran qfall integ i(vamm) from=2.1n to=2.6n",
        "print tphl tplh qrise qfall",
        ".endc",
        ".end",
        "",
    ])
    figures = run_ngspice(deck, run_dir, expected=["tphl", "tplh", "qrise", "qfall"])
    if min(figures["tphl"], figures["tplh"]) <= 0:
        raise SimulationError(f"non-positive delay in {run_dir}")
    charge = (abs(figures["qrise"]) + abs(figures["qfall"])) / 2
    gate_width = INVERTER_N + INVERTER_P
    return {
        "corner": corner, "fanout": fanout,
        "tphl_ps": f"{1e12 * figures['tphl']:.2f}",
        "tplh_ps": f"{1e12 * figures['tplh']:.2f}",
        "tpd_ps": f"{1e12 * (figures['tphl'] + figures['tplh']) / 2:.2f}",
        "cin_ff_per_um": f"{1e15 * charge / vdd / gate_width:.4f}",
    }


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables from kit model sweeps")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        for device in DEVICES:
            rows = []
            for corner in GMID_CORNERS:
                rows += gmid_table(device, corner, out / "run" / f"gmid_{device}_{corner}")
            write_csv(out / f"gmid_{device}.csv", rows)
            print(f"{device}: {len(rows)} rows")

        rows = []
        for corner in DELAY_CORNERS:
            for fanout in FANOUTS:
                rows.append(delay_row(corner, fanout, out / "run" / f"delay_{corner}_fo{fanout}"))
        write_csv(out / "inverter_delay.csv", rows)
        print(f"{'corner':8} {'fanout':>6} {'tpd_ps':>8} {'cin_ff_per_um':>14}")
        for row in rows:
            print(f"{row['corner']:8} {row['fanout']:>6} {row['tpd_ps']:>8} {row['cin_ff_per_um']:>14}")
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
