"""Mean and sigma of each figure over the mismatch samples of a sign-off run, read from the run logs."""

import statistics
import sys
from pathlib import Path

from .ngspice import measures


def summary(bench_folder, names):
    """{(corner, name): (count, mean, sigma)} over the folders CORNER_sample_N of one bench."""
    groups = {}
    for folder in sorted(Path(bench_folder).glob("*_sample_*")):
        corner = folder.name.split("_sample_")[0]
        values = measures((folder / "run.log").read_text(errors="replace"), names)
        for name, value in values.items():
            groups.setdefault((corner, name), []).append(value)
    if not groups:
        raise FileNotFoundError(f"{bench_folder} holds no sample folders")
    return {key: (len(values), statistics.mean(values), statistics.stdev(values)) for key, values in groups.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m oroval.samples BENCH_FOLDER FIGURE [FIGURE ...]")
    for (corner, name), (count, mean, sigma) in summary(argv[0], argv[1:]).items():
        print(f"{Path(argv[0]).name} {corner} {name}: {count} samples, mean {mean:.2f}, sigma {sigma:.2f}, "
              f"3 sigma {mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
