"""The logic's own benches in Icarus: the self-checking bench against the model, and the reset test."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import ngspice, vectors

RTL = ("adc_digital.sv", "error_correct.sv", "stage_align.sv")
FIGURES = {"bench": ("vectors", "failures"), "reset": ("unknown_outputs", "valid_during_reset")}
LINE = re.compile(r"^([a-z_]+) = (-?\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def figures(text, names):
    """The named integer figures that a bench printed; each must be there exactly once."""
    found = {}
    for name, value in LINE.findall(text):
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def simulate(kind, folder, root=ngspice.ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "bench":
        vectors.write(vectors.build(), folder / "vectors.txt")
    image = folder / f"logic_{kind}.vvp"
    sources = [str(root / "rtl" / name) for name in RTL] + [str(root / "tb" / f"logic_{kind}.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    # A bounded run: the bench finishes itself well inside this.
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    (folder / f"logic_{kind}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(ERROR|FATAL)", text, re.M | re.I):
        raise LogicError(f"vvp failed with exit code {done.returncode}:\n{text[-2000:]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(FIGURES))
    args = parser.parse_args(argv)
    text = simulate(args.kind, ngspice.work_folder())
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name, value in figures(text, FIGURES[args.kind]).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
