"""Delay-cell trim through the DELAY_OUT pin: the code whose window is nearest 18 % of P2, searched at 1.8 V and 27 C."""

import math
import sys
from dataclasses import dataclass

from . import ngspice

TARGET_PCT = 18.0
CODES = tuple(range(16))
UNTRIMMED = 8
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
PERIOD = 100e-9
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
PHASE_LOAD_SIDE = 22       # um, cap_mim_m3_1, about 1 pF on each clock phase
PIN_LOAD_SIDE = 22         # um, cap_mim_m3_1, the tester's 1 pF on DELAY_OUT
P2D_WIRE = "10f"           # the trunk estimate of adc_core
HELD_MV = 80               # differential held output seen by the two comparators
SELECT_RELEASE = 80e-9     # TEST_SELECT falls in the first P1, between the two test states

# Each edge is read at half the supply. DELAY_OUT shows P2 in the first period, then each code's
# window in the periods after it.
CODE_CHANGE = 80e-9        # each new code is set in P1, 30 ns before P2 rises
PIN_PHASE = {
    "phase_rise": ("delay_out", "rise=1"),
    "phase_fall": ("delay_out", "fall=1"),
}
EDGES = {
    "p2_rise": ("p2", "rise"),
    "p2_fall": ("p2", "fall"),
    "p2d_rise": ("p2d", "rise"),
    "window_rise": ("delay_out", "rise"),
    "window_fall": ("delay_out", "fall"),
}


@dataclass(frozen=True)
class Reading:
    internal_pct: float    # P2 to P2D inside the core, in percent of P2's high time
    pin_pct: float         # window on DELAY_OUT over P2's high time on DELAY_OUT
    window_error_ns: float  # window width on the pin less the internal one


def code_levels(codes, vdd):
    """One PWL source a trim bit. Code k of the list is set in the P1 before the (k + 2)th P2."""
    sources = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {levels[0]:g}"]
        for index in range(1, len(codes)):
            change = CODE_CHANGE + index * PERIOD
            points += [f"{change:g} {levels[index - 1]:g}", f"{change + 150e-12:g} {levels[index]:g}"]
        sources.append(f"vtrim{bit} trim{bit} vss pwl({' '.join(points)})")
    return sources


def deck(codes, vdd, temp):
    """One transient that runs the codes in turn, one gain phase each, at the given supply and temperature."""
    stop = (len(codes) + 1) * PERIOD
    lines = [
        "* delay_trim",
        ngspice.includes(),
        f".param supply={vdd:g}",
        "",
        "* SUPPLY, BIAS AND CLOCK",
        "vvdd vdd 0 {supply}",
        "vvss vss 0 0",
        "iibias vdd ibias 20u",
        f"vclk clk_src 0 pulse(0 {{supply}} 10n 150p 150p {PERIOD / 2 - 150e-12:g} {PERIOD:g})",
        "rclk clk_src clk 50",
        "* The other bias outputs feed OTA diodes elsewhere, so they are held near a diode voltage here.",
        "vsink sink vss 0.7",
        "",
        "* TEST PINS",
        "vtest test_src 0 {supply}",
        "rtest test_src test 50",
        f"vselect select_src 0 pwl(0 {{supply}} {SELECT_RELEASE:g} {{supply}} {SELECT_RELEASE + 150e-12:g} 0)",
        "rselect select_src test_select 50",
        "",
        "* BLOCKS",
        "xclock clk " + " ".join(PHASES) + " vdd vss clock_gen",
        "xbias ibias sink sink sink sink sink sink ibd vdd vss bias",
        "xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell",
        *code_levels(codes, vdd),
        "xout p2 p2d test test_select delay_out vdd vss delay_out",
        "",
        "* LOADS",
        *[f"xload_{phase} {phase} vss sky130_fd_pr__cap_mim_m3_1 W={PHASE_LOAD_SIDE} L={PHASE_LOAD_SIDE} MF=1"
          for phase in PHASES],
        f"xload_pin delay_out vss sky130_fd_pr__cap_mim_m3_1 W={PIN_LOAD_SIDE} L={PIN_LOAD_SIDE} MF=1",
        "* P2D clocks both stage-1 comparators, which drive the DAC logic, and decide on a held",
        "* output inside the thresholds, so that each latches the way it does in a conversion.",
        f"vheldp heldp vss {0.8 + HELD_MV / 2000:g}",
        f"vheldn heldn vss {0.8 - HELD_MV / 2000:g}",
        "vtap5 tap5 vss 0.875",
        "vtap3 tap3 vss 0.725",
        "xupper heldp heldn tap5 tap3 p2d d1h d1hb vh vdd vss comparator",
        "xlower heldp heldn tap3 tap5 p2d d1l d1lb vl vdd vss comparator",
        "xdac d1h d1hb d1l d1lb vh vl p2 a ab b bb m vdd vss dac_logic",
        f"cwire_p2d p2d vss {P2D_WIRE}",
        ".save p2 p2d delay_out",
        "",
        ".control",
        f"option temp={temp:g}",
        f"tran 0.1n {stop:g}",
    ]
    for index, code in enumerate(codes):
        lines += [f"meas tran {edge}_code{code} when v({node})={vdd / 2:g} {which}"
                  for edge, (node, which) in PIN_PHASE.items()]
        lines += [f"meas tran {edge}_code{code} when v({node})={vdd / 2:g} {which}={index + 2}"
                  for edge, (node, which) in EDGES.items()]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ngspice.SimulationError(f"{name} has no usable time ({value!r})")


def delay_pct(p2_rise, p2_fall, p2d_rise):
    """P2D's rise after P2's, in percent of P2's high time; every time is at half the supply."""
    high = p2_fall - p2_rise
    delay = p2d_rise - p2_rise
    if not all(math.isfinite(value) for value in (p2_rise, p2_fall, p2d_rise)) or high <= 0:
        raise ngspice.SimulationError(f"no gain phase in P2 (rise {p2_rise}, fall {p2_fall})")
    if not 0 < delay < high:
        raise ngspice.SimulationError(f"P2D rose {delay * 1e9:.3f} ns after P2, outside its {high * 1e9:.3f} ns high time")
    return 100 * delay / high


def pin_pct(phase_rise, phase_fall, window_rise, window_fall):
    """Window width on DELAY_OUT in percent of P2's high time on DELAY_OUT, P2 being shown first."""
    finite(phase_rise=phase_rise, phase_fall=phase_fall, window_rise=window_rise, window_fall=window_fall)
    high = phase_fall - phase_rise
    width = window_fall - window_rise
    if high <= 0:
        raise ngspice.SimulationError(f"no P2 pulse on DELAY_OUT (rise {phase_rise}, fall {phase_fall})")
    if not 0 < width < high:
        raise ngspice.SimulationError(f"the window on DELAY_OUT is {width * 1e9:.3f} ns, outside P2's {high * 1e9:.3f} ns")
    if window_rise <= phase_fall:
        raise ngspice.SimulationError("the window on DELAY_OUT came before the P2 test state had ended")
    return 100 * width / high


def reading(edges):
    """The internal delay, the pin's figure and the width error from one code's edge times."""
    internal = delay_pct(edges["p2_rise"], edges["p2_fall"], edges["p2d_rise"])
    pin = pin_pct(edges["phase_rise"], edges["phase_fall"], edges["window_rise"], edges["window_fall"])
    error = (edges["window_fall"] - edges["window_rise"]) - (edges["p2d_rise"] - edges["p2_rise"])
    return Reading(internal, pin, error * 1e9)


def readings(log, codes):
    """A Reading for each code; a missing, failed or absurd time raises."""
    edges = (*EDGES, *PIN_PHASE)
    values = ngspice.measures(log, [f"{edge}_code{code}" for code in codes for edge in edges])
    return {code: reading({edge: values[f"{edge}_code{code}"] for edge in edges}) for code in codes}


def delays(log, codes):
    """Internal delay in percent of the gain phase for each code."""
    return {code: found.internal_pct for code, found in readings(log, codes).items()}


def pick(table, target=TARGET_PCT):
    """The code whose delay is nearest the target; on a tie, the lower code."""
    if set(table) != set(CODES):
        raise ValueError(f"the search needs every code from 0 to 15, got {sorted(table)}")
    for code, value in table.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"code {code} has no usable delay ({value!r})")
    return min(CODES, key=lambda code: (abs(table[code] - target), code))


def measure(codes, vdd, temp, folder, name):
    log = ngspice.run(deck(codes, vdd, temp), folder, name, minutes=10)
    return readings(log, codes)


def simulate(codes, vdd, temp, folder, name):
    """Internal delay for each code, as the model's block simulations take it."""
    return {code: found.internal_pct for code, found in measure(codes, vdd, temp, folder, name).items()}


def search(folder, name="trim_search"):
    """The tester's search at 1.8 V and 27 C on the pin. Returns the code and every code's Reading."""
    table = measure(CODES, SEARCH_VDD, SEARCH_TEMP, folder, name)
    return pick({code: found.pin_pct for code, found in table.items()}), table


def main():
    corner = ngspice.corner()
    folder = ngspice.work_folder()

    # SEARCH ON THE PIN AT 1.8 V AND 27 C
    code, table = search(folder)

    # CHOSEN AND UNTRIMMED CODES AT THE POINT
    point_codes = (code,) if code == UNTRIMMED else (code, UNTRIMMED)
    point = measure(point_codes, corner["vdd"], corner["temp"], folder, "trim_point")

    print(f"search at {SEARCH_VDD:g} V and {SEARCH_TEMP:g} C, process {corner['process']}")
    for searched, found in table.items():
        print(f"  code {searched:2d}: pin {found.pin_pct:.2f} %, internal {found.internal_pct:.2f} %, "
              f"width error {found.window_error_ns:+.3f} ns")
    print(f"search_window_error_ns = {max((found.window_error_ns for found in table.values()), key=abs):.4f}")
    print(f"delay_pct = {point[code].internal_pct:.3f}")
    print(f"pin_pct = {point[code].pin_pct:.3f}")
    print(f"window_error_ns = {point[code].window_error_ns:.4f}")
    print(f"code = {code}")
    print(f"untrimmed_pct = {point[UNTRIMMED].internal_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
