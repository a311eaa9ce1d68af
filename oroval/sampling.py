"""Stage 1's residue in a record against the ideal residue of its own sine, at a fitted sampling instant."""

import argparse
import sys

import numpy as np

from . import record, residue, sinefit

VREF = 0.6                 # V, VREFP - VREFN
LSB = residue.LSB
LEADS = np.arange(-1.0e-9, 3.0e-9, 5e-12)   # sampling instant before the rising CLK edge
GAIN_RANGE = (1.9, 2.1)    # stage gain that a residue must show to be stage 1's


def sampled_input(instants, frequency, lead):
    amplitude = record.FULL_SCALE / 2 * 10 ** (record.LEVEL_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * frequency * (instants - lead))


def fit(rises, values, frequency, leads=LEADS):
    """Lead, gain, DAC step, offset and the error left, for residue = gain x - step D + offset, with D
    the decision that brings each residue nearest to that line. The lead with the least error wins."""
    best = None
    for lead in leads:
        x = sampled_input(rises, frequency, lead)
        decision = np.round((2 * x - values) / VREF)
        basis = np.column_stack([x, decision, np.ones_like(x)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = values - basis @ coefficients
        rms = float(np.sqrt(np.mean(error ** 2)))
        if best is None or rms < best[0]:
            best = (rms, lead, coefficients, error)
    rms, lead, (gain, step, offset), error = best
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise ValueError(f"the residue follows the input with a gain of {gain:.3g}, not stage 1's 2")
    return {"lead": float(lead), "gain": float(gain), "step": float(-step), "offset": float(offset),
            "error": error, "rms": rms}


def conversions(path, count):
    """Rising CLK edge (the start of the gain phase) and the residue at the end of that gain phase,
    for the last `count` conversions of a record."""
    time, clk, values = residue.read(path)
    ends, at_ends = residue.gain_phase_ends(time, clk, values)
    level = (np.max(clk) + np.min(clk)) / 2
    below = np.flatnonzero((clk[:-1] <= level) & (clk[1:] > level))
    rises = time[below] + (level - clk[below]) / (clk[below + 1] - clk[below]) * (time[below + 1] - time[below])
    if ends.size < count:
        raise ValueError(f"{path}: {ends.size} gain phases, {count} needed")
    ends, at_ends = ends[-count:], at_ends[-count:]
    starts = np.array([rises[rises < end].max() if np.any(rises < end) else np.nan for end in ends])
    if np.any(np.isnan(starts)) or np.any(ends - starts > record.PERIOD):
        raise ValueError(f"{path}: a gain phase has no rising CLK edge in the period before it")
    return starts, at_ends


def ideal_sndr_db(starts, frequency, lead, fit_cycles):
    """An ideal 8-bit quantiser on the same sine at the same instants. Over 100 conversions its SNDR
    moves by up to about 1 dB with where the samples fall on the code grid, which changes with the
    input frequency and the instant, so a record is judged against this figure."""
    x = sampled_input(starts, frequency, lead)
    codes = np.clip(np.floor((x + record.FULL_SCALE / 2) / LSB), 0, 255)
    return sinefit.sndr_db(codes, fit_cycles)


def loss_db(rms_lsb):
    """SNDR lost by an error of this rms on top of the quantisation noise of an ideal converter."""
    return float(10 * np.log10(1 + 12 * rms_lsb ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("residue", help="residue.txt of an adc_record run")
    parser.add_argument("--frequency", type=float, required=True, help="the record's input frequency in Hz")
    parser.add_argument("--conversions", type=int, default=100)
    args = parser.parse_args(argv)

    fit_cycles = record.alias_cycles(record.input_cycles(args.frequency, args.conversions), args.conversions)
    starts, values = conversions(args.residue, args.conversions)
    found = fit(starts, values, args.frequency)
    print(f"sampling_lead_ns = {found['lead'] * 1e9:.3f}")
    print(f"residue_gain = {found['gain']:.4f}")
    print(f"sampling_error_lsb = {found['rms'] / 2 / LSB:.4f}")
    print(f"sampling_error_max_lsb = {np.max(np.abs(found['error'])) / 2 / LSB:.4f}")
    print(f"sampling_loss_db = {loss_db(found['rms'] / 2 / LSB):.3f}")
    print(f"ideal_sndr_db = {ideal_sndr_db(starts, args.frequency, found['lead'], fit_cycles):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
