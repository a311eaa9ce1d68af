"""OTA, noise, mismatch and back-end parameters for the converter model, from block simulations at the corner that signoff hands over."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, ngspice
from .stage1_blocks import (check_decisions, crossings, fill, first_after, fit_residue,
                            read_table, run, subcircuit)

BENCHES = ngspice.ROOT / "benches"
PERIOD = 100e-9
BOLTZMANN = 1.380649e-23
VREF = 0.6
THRESHOLD = VREF / 4        # V differential, the back-end sub-ADC's nominal thresholds
FLASH_THRESHOLD = VREF / 2

# LOOPS
OTA_NOISE_START = 1e4       # Hz, where the loop benches' AC sweep starts
OTA_NOISE_SPAN = 10         # the band ends this many times above the loop's crossing

# BACK-END RESIDUE
# Both sides of each threshold, mid-range in each region and near full scale, so that the residue
# reaches about 0.56 V of either sign. The last level repeats the first to show that the start
# has settled.
RESIDUE_FIRST_RISE = 300e-9
RESIDUE_LEVELS = (0.0, -0.58, 0.40, -0.22, 0.22, -0.40, 0.58, -0.10, 0.10, 0.0)
START_LIMIT = 1e-3          # V, first against last residue of one level
COMMON_MODE_LIMIT = 75e-3   # V from VCM at the end of the last amplify phase
DECISION_MARGIN = 30e-3     # V from a nominal threshold, inside which a decision is not checked
BOOT_READ = 3               # the boot switch's gate is read at the end of this tracking phase

# MISMATCH
SEED = 7                    # the comparator draws take the next seed
CAPACITOR_DRAWS = 100
LADDER_DRAWS = 30
COMPARATOR_DRAWS = 30
OFFSET_FIRST_RISE = 50e-9
OFFSET_SPAN = 30e-3         # V each side of the nominal threshold
OFFSET_STEPS = 9
AC_POINT = 1e6              # Hz

# THRESHOLDS
# A lead period, then one window of a staircase around each threshold: the lower and upper
# thresholds of the back-end stages, and the flash's low, middle and high ones, all at once.
THRESHOLD_FIRST_RISE = 50e-9
# The comparators' kick on the ladder taps as they latch moves every threshold towards zero, by
# 41 to 47 mV in the stages and 25 to 37 mV in the flash over the corners, so the windows are
# centred that much inside the nominal thresholds.
WINDOW_STEP = 6e-3          # V differential per period
STAGE_SHIFT = 44e-3
FLASH_SHIFT = 31e-3
STAGE_WINDOWS = ((-THRESHOLD, 7), (THRESHOLD, 7))
FLASH_WINDOWS = ((-FLASH_THRESHOLD, 7), (0.0, 4), (FLASH_THRESHOLD, 7))
LEVEL_LEAD = 2e-9           # inputs are read this long before each latch, ahead of its kick
STAGES = (2, 4, 6)
MDAC_PLATES = {             # capacitor: the nets of its plates on the P and N sides
    "mdac1": {"c1": (("VGP", "T1P"), ("VGN", "T1N")), "c2": (("VGP", "TPP"), ("VGN", "TPN"))},
    "mdac2": {"c1": (("VGP", "T1P"), ("VGN", "T1N")), "c2": (("VGP", "T2P"), ("VGN", "T2N"))},
}


# NETLIST
def cell_kinds(netlist):
    """Each subcircuit of a handed-over netlist, as "extracted" or "schematic", from the comment above it."""
    kinds, comment = {}, ""
    for line in netlist.splitlines():
        if line.startswith("*"):
            comment = line
        elif line.lower().startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise ngspice.SimulationError(f"a .subckt line without a name: {line}")
            kinds[fields[1].lower()] = "extracted" if "extracted" in comment.lower() else "schematic"
            comment = ""
    return kinds


def kind_of(kinds, cell):
    if cell not in kinds:
        raise ngspice.SimulationError(f"the netlist holds no {cell}; add it to the bench's cells")
    return kinds[cell]


def device_text(netlist, cell, nodes):
    """Model and parameters of the one device in cell whose first terminals are nodes."""
    wanted = [node.upper() for node in nodes]
    found = []
    for line in subcircuit(netlist, cell).splitlines()[1:]:
        fields = line.split()
        if [field.upper() for field in fields[1:1 + len(wanted)]] == wanted and len(fields) > 5:
            found.append(" ".join(fields[5:]))
    if len(found) != 1:
        raise ngspice.SimulationError(f"{len(found)} devices of {cell} on {' '.join(nodes)}, one expected")
    return found[0]


def mim_units(netlist, cell):
    """The MIM units of a cell as (plate, plate, parameters), the plates in upper case."""
    units = []
    for line in subcircuit(netlist, cell).splitlines()[1:]:
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            units.append((fields[1].upper(), fields[2].upper(), " ".join(fields[4:])))
    return units


def capacitor_units(netlist, cell):
    """MIM parameters of C1 and C2 on each side of an MDAC, by (capacitor, side)."""
    units = mim_units(netlist, cell)
    table = {}
    for capacitor, sides in MDAC_PLATES[cell].items():
        for side, plates in zip("pn", sides):
            found = [text for top, bottom, text in units if {top, bottom} == set(plates)]
            if not found:
                raise ngspice.SimulationError(f"no MIM unit of {capacitor.upper()} on {plates[0]} in {cell}")
            table[capacitor, side] = found
    return table


# DECKS
def replace_control(deck, control):
    """A deck with its own .control block replaced by another."""
    block = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*", re.I | re.M | re.S)
    if len(block.findall(deck)) != 1:
        raise ngspice.SimulationError("the deck has no single .control block")
    return block.sub(lambda _: control.strip(), deck)


def control_block(path):
    found = re.search(r"^\.control\b.*?^\.endc\b", Path(path).read_text(), re.I | re.M | re.S)
    if not found:
        raise ngspice.SimulationError(f"{path} has no .control block")
    return found.group(0)


def staircase(levels, steps, edge=1e-9):
    """PWL points of both input sides around VCM: levels[0] from the start, levels[k] from steps[k - 1]."""
    if len(steps) != len(levels) - 1 or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise ngspice.SimulationError("a staircase needs one rising step time for each level after the first")
    sides = []
    for sign in (1, -1):
        points = [f"0 {0.8 + sign * levels[0] / 2:.7g}"]
        for before, level, at in zip(levels, levels[1:], steps):
            points.append(f"{at:.7g} {0.8 + sign * before / 2:.7g}")
            points.append(f"{at + edge:.7g} {0.8 + sign * level / 2:.7g}")
        sides.append(" ".join(points))
    return tuple(sides)


def mismatch_header(header, seed=SEED):
    """The kit header with the local mismatch on and a fixed seed."""
    text, switched = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", header, flags=re.I | re.M)
    text, seeded = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", text, flags=re.I)
    if switched != 1 or seeded != 1:
        raise ngspice.SimulationError("the header has no single MC_MM_SWITCH=0 and seed to set")
    return text


# LOOP FIGURES
def loop_figures(dc_gain_db, loop_gain_db, gbw_hz, crossing_hz):
    """Open-loop gain, feedback factor and loop time constant from a loop bench's figures."""
    values = (dc_gain_db, loop_gain_db, gbw_hz, crossing_hz)
    if not all(math.isfinite(value) for value in values) or gbw_hz <= 0 or crossing_hz <= 0:
        raise ngspice.SimulationError(f"loop figures out of range: {values}")
    if loop_gain_db >= dc_gain_db:
        raise ngspice.SimulationError(f"loop gain {loop_gain_db:.2f} dB is not below the OTA's {dc_gain_db:.2f} dB")
    return {"a0": 10 ** (dc_gain_db / 20), "beta": 10 ** ((loop_gain_db - dc_gain_db) / 20),
            "gbw_hz": gbw_hz, "tau_s": time_constant(crossing_hz)}


def time_constant(crossing_hz):
    if not math.isfinite(crossing_hz) or crossing_hz <= 0:
        raise ngspice.SimulationError(f"no loop crossing ({crossing_hz})")
    return 1 / (2 * math.pi * crossing_hz)


# NOISE
CONTRIBUTION = re.compile(r"^\s*onoise_total\.(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def log_section(log, begin, end):
    """The text of a log between two marker lines, each of which must appear once."""
    if log.count(begin) != 1 or log.count(end) != 1 or log.index(begin) > log.index(end):
        raise ngspice.SimulationError(f"the log has no single section from {begin!r} to {end!r}")
    return log[log.index(begin) + len(begin):log.index(end)]


def instance_noise_power(section, instance):
    """Output noise power of the devices inside one instance, from ngspice's noise summary.

    The summary gives each device's rms share as onoise_total.<device> and its parts (thermal,
    flicker, terminal resistances) as onoise_total.<device>.<part>; only the devices are summed."""
    shares = {name.lower(): float(value) for name, value in CONTRIBUTION.findall(section)}
    devices = [name for name in shares if name.rsplit(".", 1)[0] not in shares]
    inside = [name for name in devices if re.match(rf"^[a-z]\.{re.escape(instance.lower())}\.", name)]
    if not inside:
        raise ngspice.SimulationError(f"the noise summary holds no device of {instance}")
    if not all(math.isfinite(shares[name]) and shares[name] >= 0 for name in inside):
        raise ngspice.SimulationError(f"a noise share of {instance} is not a finite positive number")
    return sum(shares[name] ** 2 for name in inside)


def ktc_ratio(noise_v2, capacitance, temp_c):
    """Differential sampled noise power against 2kT/C, C being the capacitance of each side."""
    if not capacitance > 0 or not noise_v2 > 0:
        raise ngspice.SimulationError(f"no noise or capacitance to compare ({noise_v2}, {capacitance})")
    return noise_v2 / (2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# STATISTICS
def ratio_sigma(c1p, c2p, c1n, c2n):
    """Spread of C1/C2 as the differential stage sees it, the mean of the two sides' ratios.

    Returns (standard deviation, mean) over the draws."""
    arrays = [np.asarray(values, float) for values in (c1p, c2p, c1n, c2n)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 3:
        raise ngspice.SimulationError("the ratio spread needs four vectors of one length, three draws or more")
    if not all(np.all(np.isfinite(array)) and np.all(array > 0) for array in arrays):
        raise ngspice.SimulationError("a capacitance is not a finite positive number")
    ratio = (arrays[0] / arrays[1] + arrays[2] / arrays[3]) / 2
    return float(np.std(ratio, ddof=1)), float(np.mean(ratio))


def quantized_sigma(values, step):
    """Standard deviation of values read on a grid of the given step, less the grid's own variance
    of step^2/12 (Sheppard's correction)."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)) or not step > 0:
        raise ngspice.SimulationError("the spread needs three finite values or more and a positive step")
    variance = np.var(values, ddof=1) - step ** 2 / 12
    if variance <= 0:
        raise ngspice.SimulationError(f"the spread is no larger than the grid of {step * 1e3:g} mV")
    return float(math.sqrt(variance))


# DECISIONS
def decisions_at(time, output, instants, vdd):
    """A comparator's decisions at the given instants; an output between the rails raises."""
    levels = np.interp(instants, time, output)
    undecided = np.abs(levels - vdd / 2) < 0.4 * vdd
    if np.any(undecided):
        at = np.asarray(instants)[undecided][0]
        raise ngspice.SimulationError(f"a comparator output is {levels[undecided][0]:.3f} V at {at * 1e9:.1f} ns")
    return levels > vdd / 2


def flip_threshold(levels, decisions):
    """The threshold of a comparator read on a rising staircase: midway between the last level
    decided low and the first decided high. A decision that falls back, or no flip, raises."""
    levels, decisions = np.asarray(levels, float), np.asarray(decisions, bool)
    if levels.shape != decisions.shape or levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ngspice.SimulationError("a threshold needs levels and decisions of one length")
    if np.any(np.diff(levels) <= 0):
        raise ngspice.SimulationError("the staircase does not rise")
    if decisions[0] or not decisions[-1]:
        raise ngspice.SimulationError(f"the output does not flip between {levels[0] * 1e3:.2f} and "
                                      f"{levels[-1] * 1e3:.2f} mV")
    first = int(np.argmax(decisions))
    if not np.all(decisions[first:]):
        raise ngspice.SimulationError("the output falls back after its flip")
    return float((levels[first - 1] + levels[first]) / 2)


def latches(time, clock, vdd, count, lead=1e-9):
    """Latch instants of a comparator group (its clock's rises) and the instants, lead before each
    following fall, at which its decisions are read."""
    rises = crossings(time, clock, vdd / 2)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if rises.size < count:
        raise ngspice.SimulationError(f"{rises.size} latch edges, {count} expected")
    rises = rises[:count]
    reads = [first_after(falls, rise, rise + PERIOD, "end of an evaluation") - lead for rise in rises]
    return rises, np.asarray(reads)


# BACK-END SAMPLES
def backend_samples(time, columns, vdd, count):
    """Per sample: the input where CLK falls and the stage stops sampling, and the residue, the
    output common mode and both decisions where CLK rises and its amplify phase ends."""
    clk, vin, residue, common, dh, dl = columns
    half = vdd / 2
    rises, falls = crossings(time, clk, half), crossings(time, clk, half, rising=False)
    if rises.size < count + 1:
        raise ngspice.SimulationError(f"{rises.size} CLK rises, {count + 1} needed")
    rows = []
    for start, end in zip(rises[:count], rises[1:count + 1]):
        sampled = first_after(falls, start, end, "CLK fall")
        high, low = (float(np.interp(end, time, signal)) for signal in (dh, dl))
        for name, level in (("DH", high), ("DL", low)):
            if abs(level - half) < 0.8 * half:
                raise ngspice.SimulationError(f"{name} is {level:.3f} V at the end of the amplify phase at {end * 1e9:.1f} ns")
        high, low = high > half, low > half
        if high and not low:
            raise ngspice.SimulationError(f"DH is high and DL low at {end * 1e9:.1f} ns")
        rows.append({"input": float(np.interp(sampled, time, vin)), "residue": float(np.interp(end, time, residue)),
                     "common": float(np.interp(end, time, common)), "decision": int(high) + int(low) - 1})
    return rows


def check_start(first, last, limit=START_LIMIT):
    if abs(first["input"] - last["input"]) > limit:
        raise ngspice.SimulationError("the first and last samples do not take the same level")
    moved = abs(first["residue"] - last["residue"])
    if moved > limit:
        raise ngspice.SimulationError(f"the residue moved {moved * 1e3:.2f} mV between the first and last "
                                      "samples of one level: the start has not settled")


def check_common_mode(rows, vcm=0.8, limit=COMMON_MODE_LIMIT):
    """The output common mode at the end of the last amplify phase, against VCM.

    The switched-capacitor CMFB starts from the supply ramp and is still settling in the first
    periods, which moves the differential residue by microvolts only, so the earlier ones are not judged."""
    if abs(rows[-1]["common"] - vcm) > limit:
        raise ngspice.SimulationError(f"the back-end output common mode is {(rows[-1]['common'] - vcm) * 1e3:.1f} mV "
                                      "from VCM at the end of the last amplify phase")


# RUNS
def loop_run(folder, account, cell, kinds):
    if cell == "ota1":
        deck = blocks.bench_deck(BENCHES / "ota1_loop.sp")
        names = ["dc_gain_db", "loop_gain_db", "gbw_hz", "crossing_hz", "hold_crossing_hz"]
    else:
        deck = replace_control(blocks.bench_deck(BENCHES / "ota2_loop.sp"), control_block(BENCHES / "bb_ota2_loop.sp"))
        names = ["dc_gain_db", "loop_gain_db", "gbw_hz", "crossing_hz"]
    log = run(deck, folder, f"bb_{cell}_loop", account)
    values = ngspice.measures(log, names)
    figures = loop_figures(*(values[name] for name in names[:4]))
    figures["crossing_hz"] = values["crossing_hz"]
    if cell == "ota1":
        figures["hold_tau_s"] = time_constant(values["hold_crossing_hz"])
        figures["hold_crossing_hz"] = values["hold_crossing_hz"]
    figures["kind"] = kind_of(kinds, cell)
    return figures


def residue_run(folder, vdd, account):
    table = Path(folder) / "bb_residue.txt"
    table.unlink(missing_ok=True)
    steps = [RESIDUE_FIRST_RISE + k * PERIOD - PERIOD / 4 for k in range(1, len(RESIDUE_LEVELS))]
    inp, inn = staircase(RESIDUE_LEVELS, steps)
    stop = RESIDUE_FIRST_RISE + len(RESIDUE_LEVELS) * PERIOD + 2e-9
    boot_read = RESIDUE_FIRST_RISE + BOOT_READ * PERIOD + PERIOD / 2 - 1e-9
    deck = fill(blocks.bench_deck(BENCHES / "bb_backend_residue.sp", ("stage_backend",)), {
        "FIRST_RISE": f"{RESIDUE_FIRST_RISE:g}", "INPUT_P": inp, "INPUT_N": inn,
        "STOP": f"{stop:g}", "BOOT_READ": f"{boot_read:g}"})
    log = run(deck, folder, "bb_residue", account)
    overdrive = ngspice.measures(log, ["boot_overdrive"])["boot_overdrive"]
    if not 0.5 * vdd < overdrive < 1.2 * vdd:
        raise ngspice.SimulationError(f"the boot switch's gate stands {overdrive:.3f} V above its input")
    time, columns = read_table(table, 6)
    return backend_samples(time, columns, vdd, len(RESIDUE_LEVELS)), overdrive


def noise_run(folder, netlist, overdrive, ota1_stop, ota2_stop, account):
    main_device = device_text(netlist, "boot_switch", ("VIN", "GATE", "VOUT"))
    deck = fill(blocks.bench_deck(BENCHES / "bb_noise.sp"), {
        "BOOT_DEVICE": main_device, "BOOT_OVERDRIVE": f"{overdrive:.6g}", "OTA_START": f"{OTA_NOISE_START:g}",
        "OTA1_STOP": f"{ota1_stop:.6g}", "OTA2_STOP": f"{ota2_stop:.6g}"})
    log = run(deck, folder, "bb_noise", account)
    values = ngspice.measures(log, ["s1_capacitance", "s2_capacitance", "s1_noise_rms", "s2_noise_rms",
                                    "ota1_network_rms", "ota2_network_rms"])
    values["ota1_v2"] = instance_noise_power(
        log_section(log, "contributions of ota1 network", "contributions of ota2 network"), "xa1")
    values["ota2_v2"] = instance_noise_power(
        log_section(log, "contributions of ota2 network", "end of contributions"), "xa2")
    return values


def mismatch_deck(folder, template, seed, values):
    """A template with the kit header swapped for a private copy with mismatch on and the given seed."""
    header = ngspice.environment_file("HEADER")
    private = Path(folder) / f"bb_mismatch_seed{seed}.spice"
    private.write_text(mismatch_header(header.read_text(), seed))
    deck = fill(blocks.bench_deck(BENCHES / template), values)
    included = f'.include "{header}"'
    if deck.count(included) != 1:
        raise ngspice.SimulationError(f"{template} does not include the kit header once")
    return deck.replace(included, f'.include "{private}"')


def mismatch_run(folder, netlist, account):
    capacitors, reads, tags = [], [], []
    for stage, cell in (("s1", "mdac1"), ("s2", "mdac2")):
        units = capacitor_units(netlist, cell)
        for draw in range(CAPACITOR_DRAWS):
            for (capacitor, side), found in units.items():
                tag = f"{stage}_{capacitor}{side}_{draw}"
                capacitors.append(f"v{tag} a{tag} 0 0")
                capacitors += [f"xu{tag}_{unit} drive a{tag} sky130_fd_pr__cap_mim_m3_1 {text}"
                               for unit, text in enumerate(found)]
                reads.append(f"let c{tag} = abs(imag(i(v{tag})))/(2*pi*ac_point)")
                tags.append(tag)
    reads += [f"print {' '.join('c' + tag for tag in tags[start:start + 40])}" for start in range(0, len(tags), 40)]
    ladders = [f"xladder{k} vrefp vrefn l{k}t1 l{k}t2 l{k}t3 l{k}t4 l{k}t5 l{k}t6 l{k}t7 vss ref_ladder"
               for k in range(LADDER_DRAWS)]
    ladder_reads = [f"let ladder{k} = v(l{k}t5) - v(l{k}t3)" for k in range(LADDER_DRAWS)]
    ladder_reads.append("print " + " ".join(f"ladder{k}" for k in range(LADDER_DRAWS)))
    deck = mismatch_deck(folder, "bb_mismatch.sp", SEED, {
        "CAPACITORS": "\n".join(capacitors), "LADDERS": "\n".join(ladders), "AC_POINT": f"{AC_POINT:g}",
        "LADDER_READS": "\n".join(ladder_reads), "CAPACITOR_READS": "\n".join(reads)})
    log = run(deck, folder, "bb_mismatch", account)
    values = ngspice.measures(log, ["c" + tag for tag in tags] + [f"ladder{k}" for k in range(LADDER_DRAWS)])
    ratios = {}
    for stage in ("s1", "s2"):
        series = [[values[f"c{stage}_{key}_{draw}"] for draw in range(CAPACITOR_DRAWS)]
                  for key in ("c1p", "c2p", "c1n", "c2n")]
        ratios[stage] = ratio_sigma(*series)
    return ratios, [values[f"ladder{k}"] for k in range(LADDER_DRAWS)]


def offset_run(folder, vdd, account):
    table = Path(folder) / "bb_offsets.txt"
    table.unlink(missing_ok=True)
    levels = THRESHOLD + np.linspace(-OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS)
    steps = [OFFSET_FIRST_RISE + k * PERIOD - PERIOD / 4 for k in range(1, OFFSET_STEPS)]
    inp, inn = staircase(list(levels), steps)
    outputs = " ".join(f"v(q{k})" for k in range(COMPARATOR_DRAWS))
    deck = mismatch_deck(folder, "bb_offset.sp", SEED + 1, {
        "COMPARATORS": "\n".join(f"xcmp{k} inp inn tap5 tap3 ck q{k} qb{k} valid{k} vdd vss comparator"
                                  for k in range(COMPARATOR_DRAWS)),
        "FIRST_RISE": f"{OFFSET_FIRST_RISE:g}", "INPUT_P": inp, "INPUT_N": inn, "OUTPUTS": outputs,
        "STOP": f"{OFFSET_FIRST_RISE + OFFSET_STEPS * PERIOD:g}"})
    run(deck, folder, "bb_offset", account)
    time, columns = read_table(table, 2 + COMPARATOR_DRAWS)
    clock, vin, outputs = columns[0], columns[1], columns[2:]
    rises, reads = latches(time, clock, vdd, OFFSET_STEPS)
    read_levels = np.interp(rises - LEVEL_LEAD, time, vin)
    thresholds = [flip_threshold(read_levels, decisions_at(time, output, reads, vdd)) for output in outputs]
    return thresholds, float(levels[1] - levels[0])


def window_levels(windows, periods, shift, offset=0.0):
    """A lead period at the first level, one window of levels about each nominal threshold moved
    towards zero by shift, and the last level held to the end."""
    levels = []
    for nominal, count in windows:
        centre = nominal - math.copysign(shift, nominal) if nominal else 0.0
        levels += [centre + offset + (k - (count - 1) / 2) * WINDOW_STEP for k in range(count)]
    levels = [levels[0]] + levels
    if len(levels) > periods:
        raise ngspice.SimulationError(f"{len(levels)} levels do not fit in {periods} periods")
    return levels + [levels[-1]] * (periods - len(levels))


def window_slices(windows):
    starts = 1 + np.cumsum([0] + [count for _, count in windows])
    return [slice(int(start), int(stop)) for start, stop in zip(starts, starts[1:])]


def threshold_run(folder, vdd, account):
    table = Path(folder) / "bb_thresholds.txt"
    table.unlink(missing_ok=True)
    periods = 1 + max(sum(count for _, count in windows) for windows in (STAGE_WINDOWS, FLASH_WINDOWS))
    # Stages reset while CLK is high and the flash while it is low, so each steps in its own reset.
    stage_steps = [THRESHOLD_FIRST_RISE + k * PERIOD + PERIOD / 4 for k in range(1, periods)]
    flash_steps = [THRESHOLD_FIRST_RISE + k * PERIOD - PERIOD / 4 for k in range(1, periods)]
    sources = []
    for index, stage in enumerate(STAGES):
        levels = window_levels(STAGE_WINDOWS, periods, STAGE_SHIFT, offset=index * WINDOW_STEP / len(STAGES))
        inp, inn = staircase(levels, stage_steps)
        sources += [f"vin{stage}p src{stage}p 0 pwl({inp})", f"vin{stage}n src{stage}n 0 pwl({inn})",
                    f"rin{stage}p src{stage}p in{stage}p 50", f"rin{stage}n src{stage}n in{stage}n 50"]
    inp, inn = staircase(window_levels(FLASH_WINDOWS, periods, FLASH_SHIFT), flash_steps)
    sources += [f"vinfp srcfp 0 pwl({inp})", f"vinfn srcfn 0 pwl({inn})",
                "rinfp srcfp infp 50", "rinfn srcfn infn 50"]
    deck = fill(blocks.bench_deck(BENCHES / "bb_backend_thresholds.sp", ("flash2",)), {
        "FIRST_RISE": f"{THRESHOLD_FIRST_RISE:g}", "INPUTS": "\n".join(sources),
        "STOP": f"{THRESHOLD_FIRST_RISE + periods * PERIOD + 5e-9:g}"})
    run(deck, folder, "bb_thresholds", account)

    time, columns = read_table(table, 15)
    p2eb, p1eb = columns[0], columns[1]
    stage_inputs, flash_input = dict(zip(STAGES, columns[2:5])), columns[5]
    found = {"lower": [], "upper": []}
    rises, reads = latches(time, p2eb, vdd, periods)
    for index, stage in enumerate(STAGES):
        levels = np.interp(rises - LEVEL_LEAD, time, stage_inputs[stage])
        high, low = columns[6 + 2 * index], columns[7 + 2 * index]
        for name, output, part in zip(("lower", "upper"), (low, high), window_slices(STAGE_WINDOWS)):
            found[name].append(flip_threshold(levels[part], decisions_at(time, output, reads[part], vdd)))
    rises, reads = latches(time, p1eb, vdd, periods)
    levels = np.interp(rises - LEVEL_LEAD, time, flash_input)
    flash = [flip_threshold(levels[part], decisions_at(time, output, reads[part], vdd))
             for output, part in zip(columns[12:15], window_slices(FLASH_WINDOWS))]
    return found, flash


# PARAMETERS
def simulate(folder, corner, account=None):
    folder = Path(folder)
    account = {} if account is None else account
    netlist = ngspice.environment_file("NETLIST").read_text()
    kinds = cell_kinds(netlist)
    vdd, temp = corner["vdd"], corner["temp"]
    parameters = {}

    # LOOPS
    loops = {cell: loop_run(folder, account, cell, kinds) for cell in ("ota1", "ota2")}
    for cell, stage in (("ota1", "s1"), ("ota2", "s2")):
        figures = loops[cell]
        source = (f"{cell}_loop.sp gain-phase AC{'' if cell == 'ota1' else ' with bb_ota2_loop.sp control'}, "
                  f"{figures['kind']} {cell}")
        parameters |= {
            f"{cell}_a0": blocks.Parameter(figures["a0"], "V/V", f"{source}, at 10 kHz"),
            f"{cell}_gbw_hz": blocks.Parameter(figures["gbw_hz"], "Hz", source),
            f"{stage}_beta": blocks.Parameter(figures["beta"], "V/V", f"{source}, loop gain over A0 at 10 kHz"),
            f"{stage}_tau_s": blocks.Parameter(figures["tau_s"], "s",
                                               f"{source}, crossing at {figures['crossing_hz'] / 1e6:.1f} MHz"),
        }
    parameters["s1_hold_tau_s"] = blocks.Parameter(
        loops["ota1"]["hold_tau_s"], "s", f"ota1_loop.sp hold-network AC, {loops['ota1']['kind']} ota1, "
        f"crossing at {loops['ota1']['hold_crossing_hz'] / 1e6:.1f} MHz")

    # BACK-END RESIDUE
    rows, overdrive = residue_run(folder, vdd, account)
    check_start(rows[0], rows[-1])
    check_common_mode(rows)
    sampled = [row["input"] for row in rows]
    decisions = [row["decision"] for row in rows]
    check_decisions(sampled, decisions, THRESHOLD, -THRESHOLD, margin=DECISION_MARGIN)
    gain, step, compression, rms = fit_residue(sampled, decisions, [row["residue"] for row in rows])
    source = (f"stage_backend transient, {kind_of(kinds, 'ota2')} ota2 and mdac2, stage_backend as load, "
              f"clock_gen, {len(rows)} levels")
    parameters |= {
        "s2_gain": blocks.Parameter(gain, "V/V", f"{source}, fit {rms * 1e3:.3f} mV rms"),
        "s2_dac_step": blocks.Parameter(step, "V", f"{source}, same fit"),
        "s2_compression": blocks.Parameter(compression, "1/V^2", f"{source}, same fit"),
    }

    # NOISE
    noise = noise_run(folder, netlist, overdrive, OTA_NOISE_SPAN * loops["ota1"]["crossing_hz"],
                      OTA_NOISE_SPAN * loops["ota2"]["crossing_hz"], account)
    for stage, cell in (("s1", "mdac1"), ("s2", "mdac2")):
        power = noise[f"{stage}_noise_rms"] ** 2
        ratio = ktc_ratio(power, noise[f"{stage}_capacitance"], temp)
        network = ("boot switch's main device with its gate at the measured bootstrap level"
                   if stage == "s1" else "mdac2's sampling switches")
        parameters[f"{stage}_ktc_v2"] = blocks.Parameter(
            power, "V^2", f"estimate from .noise, 1 kHz to 10 THz, {network}, {kind_of(kinds, cell)} {cell} "
            f"with {noise[f'{stage}_capacitance'] * 1e15:.1f} fF a side, {ratio:.3f} times 2kT/C")
    for cell, stage in (("ota1", "s1"), ("ota2", "s2")):
        stop = OTA_NOISE_SPAN * loops[cell]["crossing_hz"]
        parameters[f"{stage}_ota_noise_v2"] = blocks.Parameter(
            noise[f"{cell}_v2"], "V^2", f"estimate from .noise of the closed gain-phase network of {cell}_loop.sp, "
            f"{loops[cell]['kind']} {cell}'s own devices, {OTA_NOISE_START / 1e3:g} kHz to {stop / 1e6:.0f} MHz; "
            f"the whole network gives {noise[f'{cell}_network_rms'] ** 2:.3g} V^2")

    # MISMATCH
    ratios, ladder = mismatch_run(folder, netlist, account)
    for stage, cell in (("s1", "mdac1"), ("s2", "mdac2")):
        sigma, mean = ratios[stage]
        parameters[f"{stage}_ratio_sigma"] = blocks.Parameter(
            sigma, "1", f"mismatch AC of {CAPACITOR_DRAWS} draws of {cell}'s MIM units, seed {SEED}, "
            f"mean of the two sides' C1/C2 (mean {mean:.5f})")
    parameters["ladder_sigma_v"] = blocks.Parameter(
        float(np.std(ladder, ddof=1)), "V",
        f"mismatch op of {LADDER_DRAWS} {kind_of(kinds, 'ref_ladder')} ladders, seed {SEED}, TAP5 - TAP3 "
        f"(mean {np.mean(ladder) * 1e3:.2f} mV)")
    offsets, step = offset_run(folder, vdd, account)
    parameters["comparator_offset_sigma_v"] = blocks.Parameter(
        quantized_sigma(offsets, step), "V",
        f"mismatch transient of {COMPARATOR_DRAWS} {kind_of(kinds, 'comparator')} comparators on one clock, "
        f"seed {SEED + 1}, {step * 1e3:.1f} mV steps with their variance taken off, "
        f"mean threshold {np.mean(offsets) * 1e3:.1f} mV against 150 mV of references")

    # THRESHOLDS
    found, flash = threshold_run(folder, vdd, account)
    source = (f"transient of the ladder, stages 2, 4 and 6's comparators and the flash on clock_gen, "
              f"{kind_of(kinds, 'comparator')} comparators, no mismatch")
    parameters["backend_threshold_upper"] = blocks.Parameter(
        float(np.mean(found["upper"])), "V", f"{source}, mean of {', '.join(f'{v * 1e3:.2f}' for v in found['upper'])} mV")
    parameters["backend_threshold_lower"] = blocks.Parameter(
        float(np.mean(found["lower"])), "V", f"{source}, mean of {', '.join(f'{v * 1e3:.2f}' for v in found['lower'])} mV")
    for name, value in zip(("low", "mid", "high"), flash):
        parameters[f"flash_threshold_{name}"] = blocks.Parameter(value, "V", f"{source}, {WINDOW_STEP * 1e3:g} mV steps")
    return parameters


def main():
    account = {}
    parameters = simulate(ngspice.work_folder(), ngspice.corner(), account=account)
    blocks.print_parameters(parameters, account)
    return 0


if __name__ == "__main__":
    sys.exit(main())
