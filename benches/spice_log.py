"""Decks that a command bench builds from a plain bench, and the figures that ngspice prints."""

import math
import os
import re
import subprocess
from pathlib import Path

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
STOPPED = re.compile(r"timestep too small|\baborted\b", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SpiceLogError(RuntimeError):
    pass


def spice_value(text):
    """A number as a deck writes it, with its scale suffix and an optional unit of seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?", text.strip().lower())
    if not match:
        raise SpiceLogError(f"unread value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def bench_deck(deck, header, cells, root):
    """The bench with signoff's header and netlist included after its title, and $ROOT made absolute."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise SpiceLogError("the bench has no title line")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n"


def extracted_cells(netlist, cells):
    """The cells whose subcircuit in the netlist instantiates no other subcircuit of it, as an extraction is."""
    bodies, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            models = [word.lower() for word in words[1:] if "=" not in word]
            if models:
                bodies[name].append(models[-1])
    missing = [cell for cell in cells if cell.lower() not in bodies]
    if missing:
        raise SpiceLogError(f"the netlist defines no {', '.join(missing)}")
    return [cell for cell in cells if not any(model in bodies for model in bodies[cell.lower()])]


def flat_probes(deck, cells):
    """Nodes such as xcore.xdrv.x1 become xcore.xdrv_x1 for every instance of a cell that is a flat extraction."""
    for cell in cells:
        pattern = rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$"
        instances = re.findall(pattern, deck)
        if not instances:
            raise SpiceLogError(f"the bench has no instance of {cell}")
        for instance in instances:
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def read_figures(log, names):
    """The first value printed as 'name = value' for each name; an error line, a run that stopped
    or a missing name fails."""
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SpiceLogError(f"ngspice: {line.strip()}")
        # ngspice reports a stopped transient as 'timestep too small' and 'simulation(s) aborted'
        if STOPPED.search(line):
            raise SpiceLogError(f"ngspice stopped: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SpiceLogError(f"unread figure in {line.strip()!r}") from error
        if not math.isfinite(value):
            raise SpiceLogError(f"unread figure in {line.strip()!r}")
        figures.setdefault(match.group(1), value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceLogError(f"ngspice printed no {', '.join(missing)}")
    return figures


def run_ngspice(name, deck, run_dir, home=None):
    """Write the deck as name.sp in the run folder, run ngspice in batch there and return its log.
    home, where given, is the folder whose .spiceinit loads the kit's compact models."""
    (run_dir / f"{name}.sp").write_text(deck)
    environment = None if home is None else dict(os.environ, HOME=str(home))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True,
                         errors="replace", env=environment)
    log = run.stdout + run.stderr
    (run_dir / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise SpiceLogError(f"ngspice exited with {run.returncode} on {name}, see {run_dir / (name + '.log')}")
    return log


def signoff_paths(environment=None):
    """Header, netlist and run folder that signoff gives a command bench."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
    if missing:
        raise SpiceLogError(f"{', '.join(missing)} not set")
    return tuple(Path(environment[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


def signoff_corner_deck(config, bench, corner, out):
    """The deck and cells that `signoff sim` writes for one bench at one corner, in out/corner."""
    folder = Path(out) / corner
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)],
                         capture_output=True, text=True)
    # signoff sim exits non-zero on a missed row too, so only a missing deck stops the caller
    deck = folder / "spec" / bench / corner / "run.sp"
    if not deck.is_file() or not (deck.parent / "cells.spice").is_file():
        raise SpiceLogError(f"{corner}: signoff sim failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    if not (folder / "spice" / ".spiceinit").is_file():
        raise SpiceLogError(f"{corner}: signoff sim left no spice/.spiceinit, which loads the kit's compact models")
    return deck.parent, deck.read_text()
