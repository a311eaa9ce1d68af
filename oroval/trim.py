"""Delay-cell trim: the code whose delayed phase is nearest 18 % of the gain phase, searched at 1.8 V and 27 C."""

import math
import sys

from . import ngspice

TARGET_PCT = 18.0
CODES = tuple(range(16))
UNTRIMMED = 8
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
PERIOD = 100e-9
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
PHASE_LOAD_SIDE = 22       # um, cap_mim_m3_1, about 1 pF on each clock phase
P2D_WIRE = "10f"           # the trunk estimate of adc_core
HELD_MV = 80               # differential held output seen by the two comparators


def deck(codes, vdd, temp):
    """One deck that simulates each code in turn at the given supply and temperature."""
    bit = "{{supply * (floor(code / {0}) - 2 * floor(code / {1}))}}"
    lines = [
        "* delay_trim",
        ngspice.includes(),
        f".param supply={vdd:g} code={codes[0]}",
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
        "* BLOCKS",
        "xclock clk " + " ".join(PHASES) + " vdd vss clock_gen",
        "xbias ibias sink sink sink sink sink sink ibd vdd vss bias",
        "xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell",
        *[f"vtrim{k} trim{k} vss " + bit.format(2 ** k, 2 ** (k + 1)) for k in range(4)],
        "",
        "* LOADS",
        *[f"xload_{phase} {phase} vss sky130_fd_pr__cap_mim_m3_1 W={PHASE_LOAD_SIDE} L={PHASE_LOAD_SIDE} MF=1"
          for phase in PHASES],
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
        ".save p2 p2d",
        "",
        ".control",
        f"foreach trim {' '.join(str(code) for code in codes)}",
        "  alterparam code=$trim",
        "  reset",
        "  * reset restores the header's temperature, so the deck's own is set again after it",
        f"  option temp={temp:g}",
        f"  tran 0.1n {2 * PERIOD:g}",
        f"  meas tran p2_rise when v(p2)={vdd / 2:g} rise=2",
        f"  meas tran p2_fall when v(p2)={vdd / 2:g} fall=2",
        f"  meas tran p2d_rise when v(p2d)={vdd / 2:g} rise=2",
        "  echo \"p2_rise_code$trim = $&p2_rise\"",
        "  echo \"p2_fall_code$trim = $&p2_fall\"",
        "  echo \"p2d_rise_code$trim = $&p2d_rise\"",
        "  * reset clears ngspice's time account, so it is printed once for each code",
        "  rusage all",
        "end",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def delay_pct(p2_rise, p2_fall, p2d_rise):
    """P2D's rise after P2's, in percent of P2's high time; every time is at half the supply."""
    high = p2_fall - p2_rise
    delay = p2d_rise - p2_rise
    if not all(math.isfinite(value) for value in (p2_rise, p2_fall, p2d_rise)) or high <= 0:
        raise ngspice.SimulationError(f"no gain phase in P2 (rise {p2_rise}, fall {p2_fall})")
    if not 0 < delay < high:
        raise ngspice.SimulationError(f"P2D rose {delay * 1e9:.3f} ns after P2, outside its {high * 1e9:.3f} ns high time")
    return 100 * delay / high


def delays(log, codes):
    """Delay in percent of the gain phase for each code; a missing, failed or absurd value raises."""
    edges = ("p2_rise", "p2_fall", "p2d_rise")
    values = ngspice.measures(log, [f"{edge}_code{code}" for code in codes for edge in edges])
    return {code: delay_pct(*(values[f"{edge}_code{code}"] for edge in edges)) for code in codes}


def pick(table, target=TARGET_PCT):
    """The code whose delay is nearest the target; on a tie, the lower code."""
    if set(table) != set(CODES):
        raise ValueError(f"the search needs every code from 0 to 15, got {sorted(table)}")
    for code, value in table.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"code {code} has no usable delay ({value!r})")
    return min(CODES, key=lambda code: (abs(table[code] - target), code))


def simulate(codes, vdd, temp, folder, name):
    log = ngspice.run(deck(codes, vdd, temp), folder, name, minutes=10)
    return delays(log, codes)


def main():
    corner = ngspice.corner()
    folder = ngspice.work_folder()

    # SEARCH AT 1.8 V AND 27 C WITH THE CORNER'S PROCESS AND PASSIVES
    search = simulate(CODES, SEARCH_VDD, SEARCH_TEMP, folder, "trim_search")
    code = pick(search)

    # CHOSEN AND UNTRIMMED CODES AT THE CORNER'S OWN SUPPLY AND TEMPERATURE
    point_codes = (code,) if code == UNTRIMMED else (code, UNTRIMMED)
    point = simulate(point_codes, corner["vdd"], corner["temp"], folder, "trim_point")

    print(f"search at {SEARCH_VDD:g} V and {SEARCH_TEMP:g} C, process {corner['process']}")
    for searched in CODES:
        print(f"  code {searched:2d}: {search[searched]:.2f} %")
    print(f"delay_pct = {point[code]:.3f}")
    print(f"code = {code}")
    print(f"untrimmed_pct = {point[UNTRIMMED]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
