"""Stage 1's residue at the end of each gain phase, compared between two records of the same input."""

import argparse
import sys
from pathlib import Path

import numpy as np

LSB = 1.2 / 256            # V at the input
FLIP = 0.3                 # V; a residue that moves by more has taken the other sub-ADC decision


def read(path):
    """Time, CLK and residue from the wrdata file of a record (columns t, clk, t, residue)."""
    path = Path(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected rows of time, CLK, time and residue, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise or a value is not finite")
    return data[:, 0], data[:, 1], data[:, 3]


def gain_phase_ends(time, clk, residue):
    """Residue where CLK falls through half its swing, which ends stage 1's gain phase."""
    level = (np.max(clk) + np.min(clk)) / 2
    falls = np.flatnonzero((clk[:-1] > level) & (clk[1:] <= level))
    fraction = (clk[falls] - level) / (clk[falls] - clk[falls + 1])
    at = time[falls] + fraction * (time[falls + 1] - time[falls])
    return at, np.interp(at, time, residue)


def compare(reference, other, skip=4):
    """Largest residue difference where both records took the same decision, and the count that did not."""
    ends = min(len(reference), len(other))
    if ends <= skip:
        raise ValueError(f"{ends} gain phases, more than {skip} needed")
    difference = np.abs(np.asarray(other[skip:ends]) - np.asarray(reference[skip:ends]))
    same = difference < FLIP
    return (float(np.max(difference[same])) if same.any() else float("nan")), int(np.sum(~same)), ends - skip


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="residue.txt of the reltol = 1e-4 record")
    parser.add_argument("other", type=Path, help="residue.txt of the record as CI runs it")
    args = parser.parse_args(argv)
    _, reference = gain_phase_ends(*read(args.reference))
    _, other = gain_phase_ends(*read(args.other))
    largest, flips, count = compare(reference, other)
    print(f"gain phases compared: {count}")
    print(f"largest residue difference: {largest * 1e3:.3f} mV, {largest / 2 / LSB:.3f} LSB at the input")
    print(f"sub-ADC decisions that differ: {flips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
