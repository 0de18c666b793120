"""Kit PCells as flattened GDS cells, one PCell a process."""

import argparse
import os
import subprocess
import sys
from pathlib import Path


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    python = Path(root) / "ihp-sg13g2/libs.tech/klayout/python"
    if not python.is_dir():
        raise SystemExit(f"missing kit PCell library: {python}")
    return [str(python), str(python / "pycell4klayout-api/source/python")]


def write_pcell(pcell, name, params, out):
    sys.path[:0] = kit_paths()
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    for index in list(layout.each_top_cell()):
        if index != top.cell_index():
            layout.delete_cell(index)
    if top.bbox().empty():
        raise SystemExit(f"PCell {pcell} {params} drew nothing")
    layout.write(str(out))


def make(pcell, name, out_dir, **params):
    """Draw one PCell in its own process and return it as a gdstk cell."""
    import gdstk

    out = Path(out_dir) / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    args = [sys.executable, __file__, pcell, name, str(out)]
    args += [f"{key}={value}" for key, value in params.items()]
    run = subprocess.run(args, capture_output=True, text=True)
    # the kit's PCells can draw a broken device and still exit 0
    if run.returncode != 0 or "ERROR" in run.stdout + run.stderr:
        raise SystemExit(f"PCell {pcell} {params} failed:\n{run.stdout}{run.stderr}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
    if name not in cells:
        raise SystemExit(f"{out} holds no cell {name}")
    return cells[name]


class Cache:
    """Each kit PCell drawn once, named after its block, and added to the block's library."""

    def __init__(self, out_dir, library, prefix):
        self.out_dir = out_dir
        self.library = library
        self.prefix = prefix
        self.cells = {}

    def get(self, name, kind, **params):
        name = f"{self.prefix}_{name}".replace(".", "p")
        if name not in self.cells:
            cell = make(kind, name, self.out_dir, **params)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def mos(self, kind, finger_w, fingers, length):
        return self.get(f"{kind}_{finger_w:g}x{fingers}_l{length:g}", kind,
                        w=f"{round(finger_w * fingers, 4)}e-6", l=f"{length}e-6", ng=str(fingers))

    def mim(self, side):
        return self.get(f"cmim_{side:g}", "cmim", w=f"{side}e-6", l=f"{side}e-6")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pcell")
    parser.add_argument("name")
    parser.add_argument("out")
    parser.add_argument("params", nargs="*", help="key=value, values as the PCell takes them")
    args = parser.parse_args()
    params = {}
    for item in args.params:
        key, sep, value = item.partition("=")
        if not sep or not key:
            raise SystemExit(f"parameter is not key=value: {item}")
        params[key] = value
    write_pcell(args.pcell, args.name, params, args.out)


if __name__ == "__main__":
    main()
