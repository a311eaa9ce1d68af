"""Running ngspice decks for the command benches, on the netlist and corner that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|too (few|many) parameters|"
                   r"already run and can not be reused|mismatched xspice", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    """A path that signoff hands over in SIGNOFF_<name>; a missing or empty one is an error."""
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value or not Path(value).is_file():
        raise SimulationError(f"SIGNOFF_{name} names no file ({value!r}); run this bench through signoff")
    return Path(value)


def corner():
    """The corner's supply, temperature and process, as signoff sets them."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "process": os.environ["SIGNOFF_PROCESS"], "name": os.environ.get("SIGNOFF_CORNER", "")}
    except (KeyError, ValueError) as missing:
        raise SimulationError(f"the corner is not set: {missing}") from None


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/run"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def includes(*hierarchy):
    """The kit header, the leaf cells and the hand-written levels above them."""
    lines = [f'.include "{environment_file("HEADER")}"', f'.include "{environment_file("NETLIST")}"']
    lines += [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in hierarchy]
    return "\n".join(lines)


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode. Returns the log, or raises on any ngspice error or a non-zero exit."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {where}; see {folder / (name + '.log')}")
    return log


def measures(log, names):
    """The values that .meas or print wrote, by name; a name that is missing or failed raises."""
    found = {}
    for match in VALUE.finditer(log):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)} in the log")
    return {name: found[name.lower()] for name in names}
