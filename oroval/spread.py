"""Least and greatest delayed phase of each process corner, trimmed and untrimmed, from delay_trim's point logs."""

import math
import re
import sys
from pathlib import Path

from .ngspice import SimulationError, measures

FIGURES = {"trimmed": "delay_pct", "untrimmed": "untrimmed_pct"}
POINT_KEY = re.compile(r"_(?:temp|vdd)_")


def corner_of(folder_name):
    """The corner of a point folder such as ss_cold_temp_-40_vdd_1.62."""
    return POINT_KEY.split(folder_name, maxsplit=1)[0]


def summary(bench_folder):
    """{corner: {"trimmed": (least, greatest), "untrimmed": (least, greatest), "points": count, "codes": [...]}}."""
    folders = sorted(path for path in Path(bench_folder).glob("*") if path.is_dir())
    if not folders:
        raise FileNotFoundError(f"{bench_folder} holds no point folders")
    groups = {}
    for folder in folders:
        log = folder / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        values = measures(log.read_text(errors="replace"), [*FIGURES.values(), "code"])
        for name, value in values.items():
            if not math.isfinite(value):
                raise SimulationError(f"{log}: {name} is {value}")
        group = groups.setdefault(corner_of(folder.name), {kind: [] for kind in FIGURES} | {"codes": set()})
        for kind, name in FIGURES.items():
            group[kind].append(values[name])
        group["codes"].add(int(values["code"]))
    return {corner: {kind: (min(group[kind]), max(group[kind])) for kind in FIGURES}
            | {"points": len(group["trimmed"]), "codes": sorted(group["codes"])}
            for corner, group in groups.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m oroval.spread DELAY_TRIM_FOLDER")
    for corner, found in summary(argv[0]).items():
        codes = ", ".join(str(code) for code in found["codes"])
        print(f"delay_trim {corner}: trimmed {found['trimmed'][0]:.2f} to {found['trimmed'][1]:.2f} %, "
              f"untrimmed {found['untrimmed'][0]:.2f} to {found['untrimmed'][1]:.2f} % "
              f"over {found['points']} points (code {codes})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
