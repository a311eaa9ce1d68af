"""Stage 1's parameters for the converter model, from block simulations at the corner that signoff hands over."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import blocks, coupling, ngspice, trim

BENCHES = ngspice.ROOT / "benches"
PERIOD = 100e-9

# STAIRCASE
# Both sides of each threshold, mid-range in each region and near full scale, so that the residue
# reaches about 0.56 V of either sign. The levels alternate in sign, so every track phase takes a
# large step. The first sample only checks the start from the presets, against the last one at
# the same level.
FIRST_RISE = 40e-9
LEVELS = (0.0, -0.58, 0.13, -0.40, 0.40, -0.17, 0.17, -0.13, 0.58, 0.0)
STEP_AFTER_FALL = 2e-9     # input steps this long after CLK falls
START_LIMIT = 1e-3         # V, first against last sample
COMMON_MODE_LIMIT = 25e-3  # V from VCM at the end of each gain phase
DECISION_MARGIN = 5e-3     # V from a threshold, inside which a decision is not checked
RESIDUE_RMS_LIMIT = 1e-3
RESIDUE_PEAK_LIMIT = 3e-3
HELD_SPREAD = 0.01         # held/sampled within 1 % of the median
HELD_MIN_INPUT = 0.05

# SAMPLING NETWORK
BOOT_FREQUENCY = 49 / 100 / PERIOD  # coherent, 49 cycles in 100 conversions
BOOT_AMPLITUDE = 0.566     # V peak differential, -0.5 dBFS of 1.2 V peak-to-peak
BOOT_FIRST_FALL = 20e-9
BOOT_SKIP = 1
BOOT_SAMPLES = 12
BOOT_STEP = 1e-9

# THRESHOLDS
THRESHOLD_IDEAL = 0.150    # V differential, +-Vref/4
VOID_MV = 1e4              # what subadc_threshold.sp prints for a search without a bracket


# DECK TEMPLATES
TOKEN = re.compile(r"@([A-Z0-9_]+)@")


def fill(template, values):
    """A deck template with every @NAME@ replaced; a token without a value, or a value without a token, raises."""
    tokens = set(TOKEN.findall(template))
    missing = tokens - set(values)
    unused = set(values) - tokens
    if missing or unused:
        raise ngspice.SimulationError(f"template tokens without values {sorted(missing)}, values without tokens {sorted(unused)}")
    return TOKEN.sub(lambda found: str(values[found.group(1)]), template)


def subcircuit(netlist, name):
    """The body of one .subckt in a netlist text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.I | re.M | re.S)
    if not found:
        raise ngspice.SimulationError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def stage1_net(netlist, path):
    """An inner net of stage 1 by its schematic path (xota.vcmfb), as the netlist in hand names it.

    Magic flattens the extracted stage 1 and joins the path with underscores; the schematic keeps
    the hierarchy."""
    body = subcircuit(netlist, "stage1")
    instance, net = path.split(".")
    if re.search(rf"^{instance}\s", body, re.I | re.M):
        return f"xs1.{instance}.{net}"
    flat = f"{instance}_{net}"
    if re.search(rf"\s{flat}\s", body, re.I):
        return f"xs1.{flat}"
    raise ngspice.SimulationError(f"stage 1 in the netlist has neither instance {instance} nor net {flat}")


def stage1_is_extracted(netlist):
    return not re.search(r"^xota\s", subcircuit(netlist, "stage1"), re.I | re.M)


def trim_sources(code, vdd):
    if code not in trim.CODES:
        raise ngspice.SimulationError(f"trim code {code!r} is not one of {trim.CODES[0]} to {trim.CODES[-1]}")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(4))


def staircase(levels, first_rise=FIRST_RISE, period=PERIOD, after=STEP_AFTER_FALL, edge=1e-9):
    """PWL points of both input sides: level k is sampled at first_rise + k periods and is applied
    shortly after the CLK fall before it."""
    points_p, points_n = [f"0 {0.8 + levels[0] / 2:g}"], [f"0 {0.8 - levels[0] / 2:g}"]
    for k in range(1, len(levels)):
        start = first_rise + (k - 1) * period + period / 2 + after
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append(f"{start:g} {0.8 + sign * levels[k - 1] / 2:g}")
            points.append(f"{start + edge:g} {0.8 + sign * levels[k] / 2:g}")
    return " ".join(points_p), " ".join(points_n)


# RUNS
def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(deck, folder, name, account, minutes=20):
    """One ngspice run; its CPU seconds, header load included, are added to account under its name."""
    before = cpu_seconds()
    log = ngspice.run(deck, folder, name, minutes=minutes)
    account[name] = cpu_seconds() - before
    # ngspice only warns of a preset on a net that the netlist does not have, and runs on without it.
    missing = re.search(r"IC on non-existent node.*", log, re.I)
    if missing:
        raise ngspice.SimulationError(f"{name}: {missing.group(0).strip()}")
    return log


def read_table(path, count):
    """The columns of a wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    with path.open() as table:
        names = table.readline().split()
    if len(names) != count + 1 or names[0] != "time":
        raise ngspice.SimulationError(f"{path}: expected a header of time and {count} vectors, got {names[:count + 2]}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as garbled:
        raise ngspice.SimulationError(f"{path}: {garbled}") from None
    if data.shape[1] != count + 1 or data.shape[0] < 10:
        raise ngspice.SimulationError(f"{path}: expected time and {count} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ngspice.SimulationError(f"{path}: time does not rise or a value is not finite")
    return data[:, 0], [data[:, column] for column in range(1, count + 1)]


# EDGES
def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if not inside.size:
        raise ngspice.SimulationError(f"no {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(inside[0])


def stage1_samples(time, columns, vdd, count, period=PERIOD):
    """Per sample, as stage1_settle.sp reads them: the input at CLK's rise, the held output where P2D
    starts to rise (a fifth of the supply), the residue and both decisions at CLK's fall; and the
    P2 and P2D edges and the comparators' valid outputs, each at half the supply."""
    clk, p2, p2d, vin, residue, common, d1h, d1l, vh, vl = columns
    half = vdd / 2
    clk_rises = crossings(time, clk, half)
    if clk_rises.size < count:
        raise ngspice.SimulationError(f"{clk_rises.size} CLK rises, {count} samples expected")
    rows = []
    for start in clk_rises[:count]:
        stop = start + period
        end = first_after(crossings(time, clk, half, rising=False), start, stop, "CLK fall")
        p2_rise = first_after(crossings(time, p2, half), start - period / 4, stop, "P2 rise")
        p2_fall = first_after(crossings(time, p2, half, rising=False), p2_rise, stop, "P2 fall")
        p2d_start = first_after(crossings(time, p2d, 0.2 * vdd), p2_rise, p2_fall, "P2D start")
        p2d_rise = first_after(crossings(time, p2d, half), p2_rise, p2_fall, "P2D rise")
        valid_high = first_after(crossings(time, vh, half), p2d_start, p2_fall, "valid output of the upper comparator")
        valid_low = first_after(crossings(time, vl, half), p2d_start, p2_fall, "valid output of the lower comparator")
        high, low = (float(np.interp(end, time, signal)) for signal in (d1h, d1l))
        for name, level in (("D1H", high), ("D1L", low)):
            if abs(level - half) < 0.8 * half:
                raise ngspice.SimulationError(f"{name} is {level:.3f} V at the end of the gain phase at {end * 1e9:.1f} ns")
        high, low = high > half, low > half
        if high and not low:
            raise ngspice.SimulationError(f"D1H is high and D1L low at {end * 1e9:.1f} ns")
        rows.append({
            "input": float(np.interp(start, time, vin)),
            "held": float(np.interp(p2d_start, time, residue)),
            "residue": float(np.interp(end, time, residue)),
            "common": float(np.interp(end, time, common)),
            "decision": int(high) + int(low) - 1,
            "p2_rise": p2_rise, "p2_fall": p2_fall, "p2d_rise": p2d_rise,
            "decided": max(valid_high, valid_low),
        })
    return rows


def check_start(first, last, limit=START_LIMIT):
    """The first and last samples take one level, so their residues must agree.

    The held outputs are not compared, because each one still carries the kick of the sample before
    it, through stage 2's capacitors, at the slow corners."""
    if abs(first["input"] - last["input"]) > limit:
        raise ngspice.SimulationError("the first and last samples do not take the same level")
    moved = abs(first["residue"] - last["residue"])
    if moved > limit:
        raise ngspice.SimulationError(f"the residue moved {moved * 1e3:.2f} mV between the first and last "
                                      "samples of one level: the start has not settled")


def check_common_mode(rows, vcm=0.8, limit=COMMON_MODE_LIMIT):
    """The output common mode at the end of every gain phase, against VCM."""
    worst = max(rows, key=lambda row: abs(row["common"] - vcm))
    if abs(worst["common"] - vcm) > limit:
        raise ngspice.SimulationError(f"stage 1's output common mode is {(worst['common'] - vcm) * 1e3:.1f} mV "
                                      "from VCM at the end of a gain phase")


def check_decisions(sampled, decision, upper, lower, margin=DECISION_MARGIN):
    """Each decision against the thresholds, for the inputs clear of them by more than margin."""
    for v, d in zip(sampled, decision):
        if v > upper + margin:
            expected = 1
        elif v < lower - margin:
            expected = -1
        elif lower + margin < v < upper - margin:
            expected = 0
        else:
            continue
        if d != expected:
            raise ngspice.SimulationError(f"D = {d} at {v * 1e3:.1f} mV against thresholds at "
                                          f"{lower * 1e3:.1f} and {upper * 1e3:.1f} mV")


# FITS
def fit_residue(sampled, decision, residue, rms_limit=RESIDUE_RMS_LIMIT, peak_limit=RESIDUE_PEAK_LIMIT):
    """Gain, DAC step and cubic compression k of r = r_lin - k r_lin^3, r_lin = gain v - step D.

    Returns (gain, step, k, rms of the fit's residual). Fewer than two points in a region of D, or a
    residual above the limits, raises."""
    v, d, r = (np.asarray(values, float) for values in (sampled, decision, residue))
    if not (v.shape == d.shape == r.shape) or v.ndim != 1 or not np.all(np.isfinite(np.concatenate([v, d, r]))):
        raise ngspice.SimulationError("the residue fit needs three finite vectors of one length")
    if not np.all(np.isin(d, (-1, 0, 1))):
        raise ngspice.SimulationError(f"decisions must be -1, 0 or +1, got {sorted(set(d.tolist()))}")
    counts = {region: int(np.sum(d == region)) for region in (-1, 0, 1)}
    if min(counts.values()) < 2:
        raise ngspice.SimulationError(f"the residue fit needs two points in each region of D, got {counts}")

    (gain, step), *_ = np.linalg.lstsq(np.column_stack([v, -d]), r, rcond=None)

    def error(p):
        linear = p[0] * v - p[1] * d
        return linear - p[2] * linear ** 3 - r

    fit = optimize.least_squares(error, [gain, step, 0.0], method="lm", xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ngspice.SimulationError(f"the residue fit did not converge: {fit.message}")
    left = error(fit.x)
    rms = float(np.sqrt(np.mean(left ** 2)))
    if rms > rms_limit or np.max(np.abs(left)) > peak_limit:
        raise ngspice.SimulationError(f"the residue fit leaves {rms * 1e3:.2f} mV rms, {np.max(np.abs(left)) * 1e3:.2f} mV peak")
    return float(fit.x[0]), float(fit.x[1]), float(fit.x[2]), rms


def held_gain(sampled, held, spread=HELD_SPREAD, minimum=HELD_MIN_INPUT):
    """Held output over sampled input, through zero. Returns (gain, samples used).

    A held output that still carries the kick of the sample before it, through stage 2's
    capacitors, stands apart from the others, so only the samples whose ratio lies within spread of
    the median ratio are used. Inputs below minimum give no ratio."""
    v, h = np.asarray(sampled, float), np.asarray(held, float)
    if v.shape != h.shape or v.ndim != 1 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(h)):
        raise ngspice.SimulationError("the held gain needs two finite vectors of one length")
    usable = np.abs(v) >= minimum
    if np.sum(usable) < 3:
        raise ngspice.SimulationError(f"{int(np.sum(usable))} samples of at least {minimum} V, three needed")
    v, h = v[usable], h[usable]
    ratio = h / v
    middle = np.median(ratio)
    kept = np.abs(ratio - middle) <= spread * abs(middle)
    if np.sum(kept) < 3 or np.sum(kept) < len(v) / 2:
        raise ngspice.SimulationError(f"only {int(np.sum(kept))} of {len(v)} held outputs agree within {spread:.0%}")
    gain = float(np.dot(v[kept], h[kept]) / np.dot(v[kept], v[kept]))
    return gain, int(np.sum(kept))


def phase_timing(rows):
    """Mean delayed-phase fraction, P2 high time and decision time over the samples."""
    if not rows:
        raise ngspice.SimulationError("no samples to time")
    fraction = [(row["p2d_rise"] - row["p2_rise"]) / (row["p2_fall"] - row["p2_rise"]) for row in rows]
    high = [row["p2_fall"] - row["p2_rise"] for row in rows]
    decision = [row["decided"] - row["p2d_rise"] for row in rows]
    if min(high) <= 0 or not all(0 < value < 1 for value in fraction) or min(decision) <= 0:
        raise ngspice.SimulationError("P2, P2D and the valid outputs are out of order")
    return float(np.mean(fraction)), float(np.mean(high)), float(np.mean(decision))


def sine_fit(time, values, frequency):
    """Least-squares a, b, c of a sin(wt) + b cos(wt) + c at a known frequency."""
    w = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(w * time), np.cos(w * time), np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, values - basis @ coefficients


def fit_sampling(instants, source, captured, frequency, iterations=4):
    """Gain error g, delay tau and cubic a3 of captured = (1 + g) x(t - tau) + a3 x(t - tau)^3, with x the
    source sine, fitted at its known frequency through the source samples. Returns (g, tau, a3, rms of
    captured - source before the fit, rms left by the fit)."""
    t, x, v = (np.asarray(values, float) for values in (instants, source, captured))
    if not (t.shape == x.shape == v.shape) or t.ndim != 1 or t.size < 6:
        raise ngspice.SimulationError("the sampling fit needs three vectors of one length, six samples or more")
    if not np.all(np.isfinite(np.concatenate([t, x, v]))):
        raise ngspice.SimulationError("a sample is not finite")
    (a, b, c), left = sine_fit(t, x, frequency)
    amplitude = math.hypot(a, b)
    if amplitude <= 0 or np.max(np.abs(left)) > 1e-4 * amplitude:
        raise ngspice.SimulationError(f"the source samples are no sine at {frequency:g} Hz")
    w = 2 * math.pi * frequency

    def sine(at):
        return a * np.sin(w * at) + b * np.cos(w * at) + c

    def slope(at):
        return w * (a * np.cos(w * at) - b * np.sin(w * at))

    tau = 0.0
    for _ in range(iterations):
        shifted = sine(t - tau)
        basis = np.column_stack([shifted, -slope(t - tau), shifted ** 3])
        (scale, shift, cubic), *_ = np.linalg.lstsq(basis, v, rcond=None)
        tau += shift / scale
    shifted = sine(t - tau)
    (scale, cubic), *_ = np.linalg.lstsq(np.column_stack([shifted, shifted ** 3]), v, rcond=None)
    fit_rms = float(np.sqrt(np.mean((v - scale * shifted - cubic * shifted ** 3) ** 2)))
    error_rms = float(np.sqrt(np.mean((v - x) ** 2)))
    return float(scale - 1), float(tau), float(cubic), error_rms, fit_rms


# TRIM
def bisect_trim(delay_of, codes=trim.CODES, target=trim.TARGET_PCT):
    """The code whose delay is nearest the target, for a delay that falls as the code rises.

    delay_of(code) gives a delay in percent. The search keeps the target between two codes, the
    ends standing for codes that would lie beyond the range, so it needs five runs at most. The
    delays it ran must fall with the code. Returns (code, {code: delay})."""
    table = {}
    low, high = -1, len(codes)
    while high - low > 1:
        middle = (low + high) // 2
        table[codes[middle]] = delay_of(codes[middle])
        if table[codes[middle]] >= target:
            low = middle
        else:
            high = middle
    ordered = [table[code] for code in sorted(table)]
    if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ngspice.SimulationError(f"the delay does not fall as the code rises: {dict(sorted(table.items()))}")
    candidates = [codes[index] for index in (low, high) if 0 <= index < len(codes)]
    code = min(candidates, key=lambda candidate: (abs(table[candidate] - target), candidate))
    return code, table


# THRESHOLDS
def thresholds(log):
    """Upper and lower stage-1 thresholds in V of differential input, from the log of subadc_threshold.sp.

    The deck prints each error as the middle of its last bracket less the ideal threshold, so a
    positive error is a threshold above its ideal level."""
    errors = ngspice.measures(log, ["upper_error_mv", "lower_error_mv"])
    for name, value in errors.items():
        if not math.isfinite(value) or abs(value) >= VOID_MV:
            raise ngspice.SimulationError(f"{name} = {value:g}: the search closed no bracket")
    return THRESHOLD_IDEAL + errors["upper_error_mv"] / 1000, -THRESHOLD_IDEAL + errors["lower_error_mv"] / 1000


def threshold_deck(netlist, vdd, code):
    """subadc_threshold.sp through bench_deck, with its inner stage-1 nets named as the netlist names
    them, the part's trim code in place of the deck's, and the corner's supply."""
    deck = blocks.bench_deck(BENCHES / "subadc_threshold.sp", ("flash2",))
    deck, found = re.subn(r"^vtrim[0-3]\s+trim[0-3]\s+0\s+\S+\s*\n", "", deck, flags=re.I | re.M)
    if found != 4:
        raise ngspice.SimulationError(f"subadc_threshold.sp sets {found} trim sources, not 4")
    if deck.count("* CLOCK\n") != 1:
        raise ngspice.SimulationError("subadc_threshold.sp has no single CLOCK section for the trim sources")
    deck = deck.replace("* CLOCK\n", trim_sources(code, vdd) + "\n\n* CLOCK\n", 1)
    for path in ("xota.vcmfb", "xbootp.top", "xbootp.gate", "xbootn.top", "xbootn.gate"):
        old = f"xs1.{path}"
        if old not in deck:
            raise ngspice.SimulationError(f"subadc_threshold.sp no longer presets {old}")
        deck = deck.replace(old, stage1_net(netlist, path))
    body, end = re.subn(r"^\.end\s*$", f".param vdd={vdd:g}\n.end", deck.rstrip(), flags=re.M)
    if end != 1:
        raise ngspice.SimulationError("subadc_threshold.sp has no single .end line")
    return body + "\n"


# SAMPLING CAPACITORS
def sampling_units(netlist):
    """mdac1's MIM units of C1 and C2 on each side, as (w, l, count) lists by (side, capacitor)."""
    body = subcircuit(netlist, "mdac1")
    plates = {("P", "C1"): ("VGP", "T1P"), ("P", "C2"): ("VGP", "TPP"),
              ("N", "C1"): ("VGN", "T1N"), ("N", "C2"): ("VGN", "TPN")}
    units = {key: [] for key in plates}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        size = {name.lower(): value for name, value in (field.split("=", 1) for field in fields[4:] if "=" in field)}
        try:
            w, l = float(size["w"]), float(size["l"])
            count = int(float(size.get("mf", 1))) * int(float(size.get("m", 1)))
        except (KeyError, ValueError):
            raise ngspice.SimulationError(f"mdac1 MIM without a usable W and L: {line}") from None
        for key, pair in plates.items():
            if (fields[1].upper(), fields[2].upper()) == pair:
                units[key].append((w, l, count))
    empty = [f"{side} {name}" for (side, name), found in units.items() if not found]
    if empty:
        raise ngspice.SimulationError(f"no MIM units of {', '.join(empty)} in mdac1")
    return units


def capacitance(units):
    return sum((w + coupling.UNIT_DW) * (l + coupling.UNIT_DW) * count for w, l, count in units)


def load_lines(units):
    nodes = {("P", "C1"): "t1p", ("P", "C2"): "tpp", ("N", "C1"): "t1n", ("N", "C2"): "tpn"}
    lines = []
    for (side, name), found in units.items():
        for index, (w, l, count) in enumerate(found):
            lines.append(f"x{name.lower()}{side.lower()}{index} vcm {nodes[side, name]} "
                         f"sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF={count} m=1")
    return "\n".join(lines)


def boot_samples(time, columns, vdd, weights, skip=BOOT_SKIP, count=BOOT_SAMPLES):
    """Source and captured voltage at each P1E fall: the captured voltage is the capacitance-weighted
    mean of the two switch outputs, which is what C1 and C2 hand on together."""
    p1e, source, main, second = columns
    instants = crossings(time, p1e, vdd / 2, rising=False)
    if instants.size < skip + count:
        raise ngspice.SimulationError(f"{instants.size} P1E falls, {skip + count} needed")
    instants = instants[skip:skip + count]
    c1, c2 = weights
    captured = (c2 * np.interp(instants, time, main) + c1 * np.interp(instants, time, second)) / (c1 + c2)
    return instants, np.interp(instants, time, source), captured


# SIMULATIONS
def find_trim(folder, account):
    def delay_of(code):
        name = f"s1_trim_code{code}"
        before = cpu_seconds()
        delays = trim.simulate((code,), trim.SEARCH_VDD, trim.SEARCH_TEMP, folder, name)
        account[name] = cpu_seconds() - before
        return delays[code]
    return bisect_trim(delay_of)


def residue_run(folder, vdd, code, netlist, account):
    table = Path(folder) / "s1_residue.txt"
    table.unlink(missing_ok=True)
    inp, inn = staircase(LEVELS)
    stop = FIRST_RISE + (len(LEVELS) - 1) * PERIOD + PERIOD / 2 + 5e-9
    deck = fill((BENCHES / "s1_residue.sp").read_text(), {
        "INCLUDES": ngspice.includes("stage_backend"), "VDD": f"{vdd:g}", "TRIM": trim_sources(code, vdd),
        "FIRST_RISE": f"{FIRST_RISE:g}", "HIGH": f"{PERIOD / 2 - 150e-12:g}", "PERIOD": f"{PERIOD:g}",
        "INP": inp, "INN": inn, "FIRST_LEVEL": f"{LEVELS[0]:g}", "STOP": f"{stop:g}", "TABLE": table.name,
        "CMFB": stage1_net(netlist, "xota.vcmfb"),
        "BOOTP_TOP": stage1_net(netlist, "xbootp.top"), "BOOTP_GATE": stage1_net(netlist, "xbootp.gate"),
        "BOOTN_TOP": stage1_net(netlist, "xbootn.top"), "BOOTN_GATE": stage1_net(netlist, "xbootn.gate"),
    })
    run(deck, folder, "s1_residue", account, minutes=30)
    time, columns = read_table(table, 10)
    return stage1_samples(time, columns, vdd, len(LEVELS))


def boot_run(folder, vdd, netlist, account):
    table = Path(folder) / "s1_boot.txt"
    table.unlink(missing_ok=True)
    units = sampling_units(netlist)
    for name in ("C1", "C2"):
        if capacitance(units["P", name]) != capacitance(units["N", name]):
            raise ngspice.SimulationError(f"mdac1's {name} differs between its two sides")
    stop = BOOT_FIRST_FALL + (BOOT_SKIP + BOOT_SAMPLES) * PERIOD + 10e-9
    deck = fill((BENCHES / "s1_boot.sp").read_text(), {
        "INCLUDES": ngspice.includes(), "VDD": f"{vdd:g}", "FIRST_FALL": f"{BOOT_FIRST_FALL:g}",
        "LOW": f"{PERIOD / 2 - 150e-12:g}", "PERIOD": f"{PERIOD:g}", "AMPLITUDE": f"{BOOT_AMPLITUDE / 2:g}",
        "FREQUENCY": f"{BOOT_FREQUENCY:g}", "LOADS": load_lines(units), "STEP": f"{BOOT_STEP:g}",
        "STOP": f"{stop:g}", "TABLE": table.name,
    })
    run(deck, folder, "s1_boot", account, minutes=10)
    time, columns = read_table(table, 4)
    weights = (capacitance(units["P", "C1"]), capacitance(units["P", "C2"]))
    instants, source, captured = boot_samples(time, columns, vdd, weights)
    return fit_sampling(instants, source, captured, BOOT_FREQUENCY)


def simulate(folder, corner, trim_code=None, account=None):
    folder = Path(folder)
    account = {} if account is None else account
    netlist = ngspice.environment_file("NETLIST").read_text()
    vdd = corner["vdd"]
    kind = "extracted stage 1" if stage1_is_extracted(netlist) else "schematic stage 1"
    parameters = {}

    if trim_code is None:
        trim_code, searched = find_trim(folder, account)
        runs = ", ".join(f"{code}: {value:.2f} %" for code, value in sorted(searched.items()))
        parameters["trim_code"] = blocks.Parameter(
            trim_code, "code", f"delay-cell bisection at {trim.SEARCH_VDD:g} V and {trim.SEARCH_TEMP:g} C, "
            f"process {corner['process']} ({runs})")

    rows = residue_run(folder, vdd, trim_code, netlist, account)
    check_start(rows[0], rows[-1])
    check_common_mode(rows)
    measured = rows[1:]
    sampled = [row["input"] for row in measured]
    decisions = [row["decision"] for row in measured]
    gain, step, compression, rms = fit_residue(sampled, decisions, [row["residue"] for row in measured])
    held, used = held_gain(sampled, [row["held"] for row in measured])
    fraction, high, decision = phase_timing(measured)
    source = f"stage-1 transient, {kind}, stage 2 schematic as load, trim code {trim_code}"
    parameters |= {
        "s1_gain": blocks.Parameter(gain, "V/V", f"{source}, {len(measured)} levels, fit {rms * 1e3:.2f} mV rms"),
        "s1_dac_step": blocks.Parameter(step, "V", f"{source}, same fit"),
        "s1_compression": blocks.Parameter(compression, "1/V^2", f"{source}, same fit"),
        "s1_held_gain": blocks.Parameter(held, "V/V", f"{source}, {used} held outputs where P2D starts"),
        "delay_fraction": blocks.Parameter(fraction, "1", source),
        "s1_decision_s": blocks.Parameter(decision, "s", f"{source}, P2D to the later valid output"),
        "gain_phase_s": blocks.Parameter(high, "s", source),
    }

    deck = threshold_deck(netlist, vdd, trim_code)
    log = run(deck, folder, "s1_threshold", account, minutes=20)
    upper, lower = thresholds(log)
    check_decisions(sampled, decisions, upper, lower)
    source = f"subadc_threshold.sp, {kind}, trim code {trim_code}, no mismatch"
    parameters["s1_threshold_upper"] = blocks.Parameter(upper, "V", source)
    parameters["s1_threshold_lower"] = blocks.Parameter(lower, "V", source)

    g, tau, cubic, error_rms, fit_rms = boot_run(folder, vdd, netlist, account)
    source = (f"boot-switch transient, schematic, mdac1's C1 and C2, {BOOT_SAMPLES} samples "
              f"at {BOOT_FREQUENCY / 1e6:g} MHz, fit {fit_rms * 1e6:.1f} uV rms")
    parameters |= {
        "boot_gain_error": blocks.Parameter(g, "1", source),
        "boot_delay_s": blocks.Parameter(tau, "s", source),
        "boot_cubic": blocks.Parameter(cubic, "1/V^2", source),
        "boot_error_rms_v": blocks.Parameter(error_rms, "V", source),
    }
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-code", type=int, help="run at this code instead of searching for it")
    args = parser.parse_args(argv)
    account = {}
    parameters = simulate(ngspice.work_folder(), ngspice.corner(), trim_code=args.trim_code, account=account)
    blocks.print_parameters(parameters, account)
    return 0


if __name__ == "__main__":
    sys.exit(main())
