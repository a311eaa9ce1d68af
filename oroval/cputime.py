"""CPU time of each bench at each point of a sign-off run, from ngspice's own account in the logs."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def seconds(folder):
    """ngspice's analysis time summed over the logs of one run folder; None where no log gives it."""
    found = [float(value) for log in sorted(Path(folder).glob("*.log")) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    return sum(found) if found else None


def table(spec_folder):
    rows = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            rows.append((bench.name, point.name, seconds(point)))
    if not rows:
        raise FileNotFoundError(f"{spec_folder} holds no run folders")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec_folder = Path(argv[0] if argv else "build/signoff/adc/spec")
    rows = table(spec_folder)
    samples = {}
    print(f"{'bench':<20} {'point':<28} {'CPU s':>8}")
    for bench, point, value in rows:
        if "_sample_" in point:
            samples.setdefault((bench, point.split("_sample_")[0]), []).append(value)
            continue
        print(f"{bench:<20} {point:<28} {'no figure' if value is None else f'{value:8.1f}'}")
    for (bench, corner), values in samples.items():
        known = [value for value in values if value is not None]
        total = f"{sum(known):8.1f}" if len(known) == len(values) else "no figure"
        print(f"{bench:<20} {corner + f' ({len(values)} samples)':<28} {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
