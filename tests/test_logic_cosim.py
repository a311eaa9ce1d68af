import os
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "adc_cosim.vvp"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "adc_cosim.sv"]
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"

PERIOD_NS = 100.0                      # first rising CLK edge at 100 ns
EDGE_NS = 0.15
RELEASE_NS = 270.0                     # RST_N rises between the second and third edges
LATENCY = 4
FILL = 4                               # rising edges after reset until DVALID
LOG_FAULTS = ("unable to open", "mismatched xspice", "error", "aborted")

# Change of each decision after the edge that samples its stage's input, in ns
ARRIVAL = {1: 10.0, 2: 51.0, 3: 101.0, 4: 151.0, 5: 201.0, 6: 251.0, "flash": 301.0}

# Comparator offsets in units of Vref, inside the +-Vref/4 that the 1.5-bit stages correct
OFFSET_HIGH = [0.12, -0.09, 0.05, -0.11, 0.08, -0.06]
OFFSET_LOW = [-0.10, 0.07, -0.12, 0.04, -0.05, 0.11]


# IDEAL PIPELINE
def decisions(sample, offset_high=OFFSET_HIGH, offset_low=OFFSET_LOW):
    """Decision bits of one input in units of Vref, in the order of the adc_logic ports D1H .. F3."""
    bits, residue = [], sample
    for stage in range(6):
        high = residue > 0.25 + offset_high[stage]
        low = residue > -0.25 + offset_low[stage]
        bits += [int(high), int(low)]
        residue = 2 * residue - (int(high) + int(low) - 1)
        assert -1 < residue < 1
    bits += [int(residue > -0.5), int(residue > 0), int(residue > 0.5)]
    return bits


def ideal_code(sample):
    return int(np.clip(np.floor(128 * (sample + 1)), 0, 255))


def inputs():
    """A ramp through every region of the range, then a coherent sine, both clear of exact thresholds."""
    ramp = np.linspace(-0.998, 0.998, 29) + 0.0013
    index = np.arange(31)
    wave = 0.97 * np.sin(2 * np.pi * 7 / 31 * index + 0.4)
    return np.concatenate([ramp, wave])


# DECK
def pwl(name, levels, delay, vdd):
    """A source for one decision bit: sample n's level holds from edge n plus delay for one period."""
    points, previous = [(0.0, 0)], 0
    for number, level in enumerate(levels, start=1):
        if level != previous:
            change = number * PERIOD_NS + delay
            points += [(change, previous), (change + EDGE_NS, level)]
            previous = level
    pairs = " ".join(f"{time:.3f}n {level * vdd:g}" for time, level in points)
    return f"v{name} {name}_source 0 pwl({pairs})\nr{name} {name}_source {name} 50"


def write_deck(folder, samples, vdd):
    table = np.array([decisions(sample) for sample in samples])
    names = [f"d{stage}{side}" for stage in range(1, 7) for side in "hl"] + ["f1", "f2", "f3"]
    delays = [ARRIVAL[stage] for stage in range(1, 7) for _ in "hl"] + [ARRIVAL["flash"]] * 3
    sources = [pwl(name, table[:, column], delay, vdd) for column, (name, delay) in enumerate(zip(names, delays))]
    text = Template(DECK.read_text()).substitute(
        vdd=vdd, logic=ROOT / "spice" / "adc_logic.spice", release=RELEASE_NS, release_end=RELEASE_NS + EDGE_NS,
        decisions="\n".join(sources), stop=(len(samples) + LATENCY + 1.5) * PERIOD_NS)
    (folder / "logic_cosim.sp").write_text(text)


def run_ngspice(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    assert VVP.is_file(), f"{VVP} is missing: run make rtl"
    newest = max(source.stat().st_mtime for source in SOURCES)
    assert VVP.stat().st_mtime >= newest, f"{VVP} is older than the RTL: run make rtl"

    # vvp opens the lower-cased sim_args path from ngspice's working folder, and ngspice waits
    # forever when it cannot, so the run is bounded in time.
    (folder / "adc_cosim.vvp").symlink_to(VVP)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "logic_cosim.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=environment)
    log = done.stdout + done.stderr
    (folder / "logic_cosim.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder / 'logic_cosim.log'}"
    faults = [line for line in log.lower().splitlines() if any(fault in line for fault in LOG_FAULTS)]
    assert not faults, f"ngspice reported: {faults[:3]}"
    for name in ("codes.txt", "outputs.txt"):
        assert (folder / name).is_file() and (folder / name).stat().st_size, f"ngspice wrote no {name}"


def read_lines(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [(float(time), int(valid), int(code)) for time, valid, code in rows]


def pin_codes(path, times_ns, vdd):
    """DOUT and DVALID read from the output pins at the given times."""
    table = np.loadtxt(path, skiprows=1)
    time_ns = table[:, 0] * 1e9
    pins = np.array([np.interp(times_ns, time_ns, table[:, column]) for column in range(1, 10)]) > vdd / 2
    codes = sum(pins[bit].astype(int) << bit for bit in range(8))
    return codes, pins[8].astype(int)


# TESTS
def test_offsets_change_decisions():
    samples = inputs()
    changed = sum(decisions(sample) != decisions(sample, [0] * 6, [0] * 6) for sample in samples)
    assert changed >= 10


def test_ideal_pipeline_matches_an_ideal_quantiser():
    samples = np.concatenate([inputs(), np.linspace(-0.9999, 0.9999, 5000)])
    for sample in samples:
        bits = decisions(sample)
        total = sum((bits[2 * stage] + bits[2 * stage + 1]) << (6 - stage) for stage in range(6)) + sum(bits[12:])
        assert total == ideal_code(sample), sample
    assert {ideal_code(sample) for sample in inputs()} >= {0, 255}


@pytest.mark.parametrize("vdd", [1.8, 1.62, 1.98])
def test_codes_through_ngspice(tmp_path, vdd):
    samples = inputs()
    write_deck(tmp_path, samples, vdd)
    run_ngspice(tmp_path)

    lines = read_lines(tmp_path / "codes.txt")
    edges = [int(round(time / PERIOD_NS)) for time, _, _ in lines]
    assert edges == list(range(1, len(lines) + 1)), "one line for each rising CLK edge"
    assert len(lines) >= len(samples) + LATENCY

    # DVALID rises on the fourth edge after reset, which holds the code of the sample before the first
    first_after_reset = int(np.ceil(RELEASE_NS / PERIOD_NS))
    first_valid = first_after_reset + FILL - 1
    for edge, (time, valid, code) in zip(edges, lines):
        if edge < first_valid:
            assert valid == 0, f"DVALID high at {time} ns, before the pipeline is full"
        else:
            sample = edge - LATENCY
            assert valid == 1, f"DVALID low at {time} ns"
            if sample <= len(samples):
                assert code == ideal_code(samples[sample - 1]), f"edge {edge} at {time} ns, sample {sample}"

    # the pins, half a period after each edge
    middles = np.array([time for time, _, _ in lines]) + PERIOD_NS / 2
    codes, valid = pin_codes(tmp_path / "outputs.txt", middles, vdd)
    assert codes.tolist() == [code for _, _, code in lines]
    assert valid.tolist() == [flag for _, flag, _ in lines]
