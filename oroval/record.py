"""The transistor record: the whole converter from a supply ramp, converting a coherent sine."""

import argparse
import math
import resource
import sys

from . import adc_model, model, ngspice, sinefit, trim

PERIOD = 100e-9            # 10 MS/s
CYCLES = 49                # input cycles in the fitted record
RAMP = 200e-9              # supply ramp from 0 V
RESET_RELEASE = 425e-9      # a quarter period after a falling CLK edge, clear of both edges
LEVEL_DBFS = -0.5
FULL_SCALE = 1.2           # V peak-to-peak, differential
SOURCE_OHMS = 50           # each side
HIERARCHY = ("stage_backend", "flash2", "adc_core", "adc_logic")
SAMPLING_LEAD = 1e-9       # stage 1 samples as P1E falls, about 1 ns ahead of the rising CLK edge
DELAY_PERIODS = (4, 3, 2)  # periods before the end of the record in which P2 to P2D is read

# TEST PINS
# Test mode stays off, and DELAY_OUT carries the tester's 1 pF.
TEST_PINS = [
    "vtest test 0 0",
    "vtest_select test_select 0 0",
    f"xload_pin delay_out vss sky130_fd_pr__cap_mim_m3_1 W={trim.PIN_LOAD_SIDE} L={trim.PIN_LOAD_SIDE} MF=1",
]


def stimulus(vdd, conversions, cycles, spare, trim_code):
    """Sources of the record: supplies and references ramped from 0 V, clock, reset and the coherent sine."""
    stop = (conversions + spare) * PERIOD
    frequency = cycles / conversions / PERIOD
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20) / 2
    trims = [vdd * ((trim_code >> bit) & 1) for bit in range(4)]

    def ramped(name, node, volts):
        return f"v{name} {node} 0 pwl(0 0 {RAMP:g} {volts:g})"

    lines = [
        ramped("vdd", "vdd", vdd), "vvss vss 0 0",
        ramped("refp", "vrefp", 1.1), ramped("refn", "vrefn", 0.5), ramped("cm", "vcm", 0.8),
        f"iibias vdd ibias pwl(0 0 {RAMP:g} 20u)",
        *[ramped(f"trim{bit}", f"trim{bit}", level) for bit, level in enumerate(trims)],
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {vdd:g})",
        "* Clock and input through real source impedances",
        f"vclk clk_src 0 pulse(0 {vdd:g} {PERIOD / 2:g} 150p 150p {PERIOD / 2 - 150e-12:g} {PERIOD:g})",
        "rclk clk_src clk 50",
        f"vinp inp_src 0 sin(0.8 {amplitude:g} {frequency:g})",
        f"vinn inn_src 0 sin(0.8 {-amplitude:g} {frequency:g})",
        f"rinp inp_src vinp {SOURCE_OHMS}", f"rinn inn_src vinn {SOURCE_OHMS}",
    ]
    return lines, stop


# Device bypass skips a MOSFET whose terminals have not moved, as most of the comparators' devices
# have not between clock edges, and trtol = 10 takes a little more truncation error than ngspice's
# usual 7. make record-accuracy judges both against reltol = 1e-4 and trtol = 7 without bypass.
OPTIONS = ".option klu reltol=3e-4 bypass=1"
XTRTOL = 10
REFERENCE_OPTIONS = ".option klu reltol=1e-4"
REFERENCE_XTRTOL = 7


def deck(vdd, conversions=100, cycles=CYCLES, spare=12, trim_code=8, options=OPTIONS, xtrtol=XTRTOL):
    lines, stop = stimulus(vdd, conversions, cycles, spare, trim_code)
    decisions = "d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f1 f2 f3"
    start = spare * PERIOD
    body = [
        "* adc_record",
        ngspice.includes(*HIERARCHY),
        *lines,
        *TEST_PINS,
        f"xcore vinp vinn clk trim0 trim1 trim2 trim3 test test_select ibias vrefp vrefn vcm {decisions} delay_out "
        "vdd vss adc_core",
        f"xlogic clk rst_n {decisions} dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid adc_logic",
        ".save i(vvdd) i(vrefp) i(vrefn) i(vcm) v(clk) v(xcore.o1p) v(xcore.o1n) v(xcore.p2) v(xcore.p2d)",
        "* KLU is faster on a circuit of this size, and no .noise runs here.",
        options,
        "* The analysis is run from .control alone. With a .tran card as well, batch ngspice starts a second",
        "* transient after the first, in which the spent Icarus image can no longer run.",
        ".control",
        "* ngspice cuts trtol to 1 for the whole circuit once any XSPICE 'A' device is present, which",
        "* doubles the time points, and xtrtol sets it for the analog part instead.",
        f"set xtrtol={xtrtol}",
        f"tran 1n {stop:g} uic",
        f"meas tran ivdd avg i(vvdd) from={start:g} to={stop:g}",
        f"meas tran irefp avg i(vrefp) from={start:g} to={stop:g}",
        f"meas tran irefn avg i(vrefn) from={start:g} to={stop:g}",
        f"meas tran icm avg i(vcm) from={start:g} to={stop:g}",
        *delay_measures(vdd, conversions + spare),
        "wrdata residue.txt v(clk) v(xcore.o1p)-v(xcore.o1n)",
        "rusage all",
        ".endc",
    ]
    return "\n".join(body) + "\n.end\n"


def delay_measures(vdd, periods):
    """P2's edges and P2D's rise inside adc_core, each in its own period near the end of the record."""
    lines = []
    for back in DELAY_PERIODS:
        # CLK falls as each period starts, so the search starts a quarter period in, inside P1.
        after = f"td={(periods - back + 0.25) * PERIOD:g}"
        lines += [f"meas tran core_p2_rise_{back} when v(xcore.p2)={vdd / 2:g} rise=1 {after}",
                  f"meas tran core_p2_fall_{back} when v(xcore.p2)={vdd / 2:g} fall=1 {after}",
                  f"meas tran core_p2d_rise_{back} when v(xcore.p2d)={vdd / 2:g} rise=1 {after}"]
    return lines


def core_delay_pct(log):
    """Mean P2 to P2D inside adc_core over the periods read, in percent of P2's high time."""
    edges = ("core_p2_rise", "core_p2_fall", "core_p2d_rise")
    values = ngspice.measures(log, [f"{edge}_{back}" for back in DELAY_PERIODS for edge in edges])
    shares = [trim.delay_pct(*(values[f"{edge}_{back}"] for edge in edges)) for back in DELAY_PERIODS]
    return sum(shares) / len(shares)


def power_mw(currents, vdd):
    """Mean power drawn from VDD and the three references; a source current is negative when it delivers."""
    volts = {"ivdd": vdd, "irefp": 1.1, "irefn": 0.5, "icm": 0.8}
    return -sum(currents[name] * volts[name] for name in volts) * 1e3


def model_sndr_db(parameters, conversions, cycles):
    """The model on the record's input, with its thermal noise off and no mismatch draw."""
    x, slope, _ = model.sine(conversions, cycles, LEVEL_DBFS,
                             phase=2 * math.pi * cycles / conversions * (0.5 - SAMPLING_LEAD / PERIOD))
    codes = model.convert(x, slope, model.thermal_noise(parameters)).code
    return sinefit.sndr_db(codes, alias_cycles(cycles, conversions))


# INPUT ABOVE NYQUIST
def input_cycles(frequency, conversions):
    """Whole input cycles in the record for a frequency in Hz, which must be coherent with it."""
    cycles = frequency * conversions * PERIOD
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * cycles:
        raise ValueError(f"{frequency:g} Hz is not a whole number of cycles in {conversions} conversions")
    if math.gcd(whole, conversions) != 1:
        raise ValueError(f"{whole} cycles share a factor with {conversions} conversions, so codes repeat")
    return whole


def alias_cycles(cycles, conversions):
    """Cycles of the alias that the samples hold, folded into the first Nyquist zone."""
    folded = cycles % conversions
    folded = min(folded, conversions - folded)
    if folded == 0 or 2 * folded == conversions:
        raise ValueError(f"{cycles} cycles in {conversions} conversions alias to DC or Nyquist")
    return folded


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=100)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles in the record, coprime to conversions")
    parser.add_argument("--reference", action="store_true", help="reltol = 1e-4 without bypass, to judge the record's own options")
    parser.add_argument("--trim-code", type=int, choices=trim.CODES, help="this code in place of the trim search")
    parser.add_argument("--frequency", type=float,
                        help="input frequency in Hz in place of --cycles, in any Nyquist zone; the fit is made at its alias")
    args = parser.parse_args(argv)
    cycles = args.cycles if args.frequency is None else input_cycles(args.frequency, args.conversions)
    fit_cycles = alias_cycles(cycles, args.conversions)

    corner = ngspice.corner()
    folder = ngspice.work_folder()
    # ngspice lowers the case of the Verilog path and opens it from its own folder, so the image is linked there.
    image = ngspice.ROOT / "build" / "rtl" / "adc_cosim.vvp"
    if not image.is_file():
        raise ngspice.SimulationError(f"{image} is missing; run make rtl")
    link = folder / "adc_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    (folder / "codes.txt").unlink(missing_ok=True)

    # The part is trimmed once, as in production, and keeps that code at the corner's supply and temperature.
    if args.trim_code is None:
        code, _ = trim.search(folder)
    else:
        code = args.trim_code
    reduced_pct = trim.measure((code,), corner["vdd"], corner["temp"], folder, "trim_point")[code].internal_pct

    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    options, xtrtol = (REFERENCE_OPTIONS, REFERENCE_XTRTOL) if args.reference else (OPTIONS, XTRTOL)
    log = ngspice.run(deck(corner["vdd"], args.conversions, cycles, trim_code=code, options=options,
                           xtrtol=xtrtol), folder, "adc_record", minutes=85)
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began) / 60
    rows = sinefit.read_codes(folder / "codes.txt")
    report = sinefit.record_figures(rows, args.conversions, fit_cycles, PERIOD, RAMP)
    currents = ngspice.measures(log, ["ivdd", "irefp", "irefn", "icm"])
    core_pct = core_delay_pct(log)

    # The model's own block simulations, at the record's corner and trim code
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parameters, _ = adc_model.block_parameters(folder, corner, trim_code=code)
    model_cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began) / 60
    model_sndr = model_sndr_db(parameters, args.conversions, cycles)
    print(f"max_error_lsb = {report['max_error_lsb']:.4g}")
    print(f"sndr_db = {report['sndr_db']:.4g}")
    print(f"startup_conversions = {report['startup_conversions']}")
    print(f"power_mw = {power_mw(currents, corner['vdd']):.4g}")
    print(f"trim_code = {code}")
    print(f"core_delay_pct = {core_pct:.3f}")
    print(f"reduced_delay_pct = {reduced_pct:.3f}")
    print(f"delay_gap_pct = {core_pct - reduced_pct:.3f}")
    print(f"model_sndr_db = {model_sndr:.4g}")
    print(f"model_gap_db = {abs(model_sndr - report['sndr_db']):.3g}")
    print(f"cpu_minutes = {cpu_minutes:.3g}")
    print(f"model_cpu_minutes = {model_cpu_minutes:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
