"""Best-fit sine at a known coherent frequency, and the code error, SNDR and start-up count taken from it."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg

UNKNOWN = {"x", "X", "z", "Z"}
FULL_SCALE = 256
FEWEST_CODES = 4                       # one more than the fitted amplitudes and offset


@dataclass(frozen=True)
class SineFit:
    """y[n] = offset + amplitude * sin(2 pi f n + phase), n counted in conversions."""

    amplitude: float
    phase: float
    offset: float
    frequency: float

    def __call__(self, index):
        index = np.asarray(index, dtype=float)
        return self.offset + self.amplitude * np.sin(2 * np.pi * self.frequency * index + self.phase)


@dataclass(frozen=True)
class CodeRecord:
    time_s: np.ndarray
    valid: np.ndarray                  # DVALID high and the code known
    code: np.ndarray                   # NaN where unknown


def _samples(codes, least=FEWEST_CODES):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError(f"codes must be one-dimensional, not of shape {codes.shape}")
    if codes.size < least:
        raise ValueError(f"{codes.size} codes, at least {least} needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes hold unknown or non-finite values")
    return codes


def fit_sine(codes, cycles, first=0):
    """Least-squares sine with `cycles` periods over the record; codes[0] is conversion `first`."""
    codes = _samples(codes)
    count = codes.size
    frequency = cycles / count
    if not 0 < frequency < 0.5:
        raise ValueError(f"{cycles} cycles in {count} codes is not between DC and Nyquist")

    # y = c + a cos(wn) + b sin(wn), so A = hypot(a, b) and phase = atan2(a, b)
    angle = 2 * np.pi * frequency * (first + np.arange(count))
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    (cosine, sine, offset), _, rank, _ = linalg.lstsq(basis, codes)
    if rank < 3:
        raise ValueError(f"{cycles} cycles in {count} codes do not separate sine, cosine and offset")
    return SineFit(amplitude=float(np.hypot(cosine, sine)), phase=float(np.arctan2(cosine, sine)),
                   offset=float(offset), frequency=frequency)


def code_error(codes, cycles):
    """Each code minus the best-fit sine, in LSB."""
    codes = _samples(codes)
    return codes - fit_sine(codes, cycles)(np.arange(codes.size))


def max_error_lsb(codes, cycles):
    return float(np.max(np.abs(code_error(codes, cycles))))


def sndr_db(codes, cycles):
    """Power of the fitted sine over the mean square of what the fit leaves."""
    codes = _samples(codes)
    signal = fit_sine(codes, cycles).amplitude ** 2 / 2
    rest = np.mean(code_error(codes, cycles) ** 2)
    return float("inf") if rest == 0 else float(10 * np.log10(signal / rest))


def startup_conversions(codes, valid, cycles, window=100, tolerance=3.0):
    """Conversions from the start of the record until every later code is within `tolerance` of the fit.

    The sine is fitted to the last `window` codes, holding `cycles` periods, and extrapolated back to
    the first conversion. A code with DVALID low or an unknown value counts as wrong.
    """
    codes = np.asarray(codes, dtype=float)
    valid = np.asarray(valid, dtype=bool)
    if codes.ndim != 1 or valid.shape != codes.shape:
        raise ValueError(f"codes {codes.shape} and valid {valid.shape} must be one-dimensional and alike")
    if codes.size < window:
        raise ValueError(f"{codes.size} codes, at least the fit window of {window} needed")

    first = codes.size - window
    fit = fit_sine(codes[first:], cycles, first=first)
    with np.errstate(invalid="ignore"):
        wrong = ~valid | ~np.isfinite(codes) | (np.abs(codes - fit(np.arange(codes.size))) > tolerance)
    return int(np.flatnonzero(wrong)[-1] + 1) if wrong.any() else 0


def read_codes(path):
    """The lines `time_ns dvalid dout` that the co-simulation wrapper writes; x or z reads as unknown."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 3:
                raise ValueError(f"{len(fields)} fields")
            flag = None if fields[1] in UNKNOWN else int(fields[1])
            code = None if fields[2] in UNKNOWN else int(fields[2])
            rows.append((float(fields[0]) * 1e-9, flag, code))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: cannot read {line!r} ({error})") from None
    if not rows:
        raise ValueError(f"{path} holds no codes")
    return as_record(rows)


def as_record(rows):
    """A CodeRecord from rows of (time in s, DVALID, code), where None or NaN marks an unknown value."""
    if isinstance(rows, CodeRecord):
        return rows
    times, valid, codes = [], [], []
    for time, flag, code in rows:
        known = code is not None and np.isfinite(code)
        if not np.isfinite(time) or flag not in (None, 0, 1) or (known and not 0 <= code < FULL_SCALE):
            raise ValueError(f"row ({time}, {flag}, {code}) is out of range")
        times.append(float(time))
        valid.append(flag == 1 and known)
        codes.append(float(code) if known else np.nan)
    if not times:
        raise ValueError("no codes")
    time_s = np.array(times)
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("code times do not increase")
    return CodeRecord(time_s=time_s, valid=np.array(valid), code=np.array(codes))


def record_figures(rows, conversions, cycles, period, ramp):
    """Code error, SNDR and start-up count of a record that begins with the supply ramp at time 0.

    The last `conversions` codes hold `cycles` periods of the input. The start-up count is in
    clock periods from time 0, so the record must have one code per period from the end of the ramp.
    """
    record = as_record(rows)
    if record.code.size < conversions:
        raise ValueError(f"{record.code.size} codes, at least {conversions} needed")
    if record.time_s[0] > ramp + period:
        raise ValueError(f"the first code comes at {record.time_s[0]:.4g} s, after the ramp of {ramp:.4g} s")
    steps = np.diff(record.time_s) / period
    if np.any(np.abs(steps - 1) > 0.1):
        raise ValueError(f"codes are not one a clock period apart (steps of {steps.min():.3g} to {steps.max():.3g})")

    window = slice(record.code.size - conversions, None)
    if not record.valid[window].all():
        late = np.flatnonzero(~record.valid)[-1]
        raise ValueError(f"code {late} at {record.time_s[late]:.4g} s lies in the fitted record and is not valid")

    # clock periods that passed before the first code was written count as conversions too
    unwritten = int(np.floor(record.time_s[0] / period + 1e-6))
    return {
        "max_error_lsb": max_error_lsb(record.code[window], cycles),
        "sndr_db": sndr_db(record.code[window], cycles),
        "startup_conversions": unwritten + startup_conversions(record.code, record.valid, cycles, conversions),
    }
