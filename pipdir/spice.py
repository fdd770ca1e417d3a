"""Running ngspice on the decks that a command bench writes."""

import os
import subprocess
from pathlib import Path

from pipdir import waves

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "include"


class SimulationFailed(Exception):
    """An ngspice run that stopped, reported an error or wrote nothing."""


def corner():
    """Header and cell netlist of the corner that signoff names, and the run folder."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise waves.BadData(f"{', '.join(missing)} not set: run this as a command bench of signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise waves.BadData(f"{path}: no such file")
    return header, netlist, folder


def deck(title, header, netlist, body, control, osdi=None):
    """A deck around the corner's header and cells, with the bench includes at hand."""
    lines = [title]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f".include {header}", f".include {netlist}"]
    lines += [f".include {INCLUDE / name}" for name in ("supply.spice", "bias_currents.spice", "sense.spice")]
    lines += [body.strip(), ".control", "set num_threads=1", "set numdgt=11", "set wr_singlescale", "set wr_vecnames"]
    lines += [control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder, name):
    """Run one deck in folder as NAME.sp; fail unless ngspice ends cleanly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    words = log.read_text(errors="replace").lower()
    if result.returncode != 0:
        raise SimulationFailed(f"{path}: ngspice exited with {result.returncode} (log {log})")
    for trouble in ("error", "simulation interrupted", "aborted", "timestep too small"):
        if trouble in words:
            raise SimulationFailed(f"{path}: the log reports '{trouble}' (log {log})")
    return log
