"""Supply power of each block of the analog core, from a short record with current probes in a copy."""

import re
import sys

from . import ngspice, record

CONVERSIONS = 20
SPARE = 12
PROBED = re.compile(r"^(x\w+)(\s.*\s)VDD(\s+VSS\s+\w+)\s*$", re.M)


def probed_core(text):
    """adc_core with a 0 V source in each instance's VDD, to read that block's current.

    The probes stand only in this measurement copy, never in the IP.
    """
    probes = []

    def split(match):
        instance = match.group(1)
        probes.append(instance)
        return f"v{instance} VDD VDD_{instance} 0\n{instance}{match.group(2)}VDD_{instance}{match.group(3)}"

    body, count = PROBED.subn(split, text)
    if count == 0 or ".subckt adc_core" not in body:
        raise ngspice.SimulationError("no block of adc_core could be probed")
    return body, probes


def deck(vdd, core, probes, trim_code):
    lines, stop = record.stimulus(vdd, CONVERSIONS, 9, SPARE, trim_code)
    decisions = "d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f1 f2 f3"
    start = SPARE * record.PERIOD
    # ngspice names a source inside a subcircuit v.<instance>.<source>
    currents = [f"i(v.xcore.v{name})" for name in probes]
    measures = [f"meas tran i_{name} avg {current} from={start:g} to={stop:g}"
                for name, current in zip(probes, currents)]
    return "\n".join([
        "* block power",
        ngspice.includes("stage_backend", "flash2"),
        f'.include "{core}"',
        *lines,
        *record.TEST_PINS,
        f"xcore vinp vinn clk trim0 trim1 trim2 trim3 test test_select ibias vrefp vrefn vcm {decisions} delay_out "
        "vdd vss adc_core",
        ".save i(vvdd) i(vrefp) i(vrefn) i(vcm) " + " ".join(currents),
        ".option klu reltol=3e-4 bypass=1",
        ".control",
        f"tran 1n {stop:g} uic",
        f"meas tran ivdd avg i(vvdd) from={start:g} to={stop:g}",
        f"meas tran irefp avg i(vrefp) from={start:g} to={stop:g}",
        f"meas tran irefn avg i(vrefn) from={start:g} to={stop:g}",
        f"meas tran icm avg i(vcm) from={start:g} to={stop:g}",
        *measures,
        "rusage all",
        ".endc",
    ]) + "\n.end\n"


def main():
    corner = ngspice.corner()
    folder = ngspice.work_folder()
    body, probes = probed_core((ngspice.ROOT / "spice" / "adc_core.spice").read_text())
    core = folder / "adc_core_probed.spice"
    core.write_text(body)
    log = ngspice.run(deck(corner["vdd"], core, probes, trim_code=8), folder, "block_power", minutes=60)
    names = ["ivdd", "irefp", "irefn", "icm"] + [f"i_{name}" for name in probes]
    currents = ngspice.measures(log, names)
    # A probe's current is positive from VDD into its block; the bench's supplies deliver negative current.
    for name in probes:
        print(f"power_{name}_mw = {currents['i_' + name] * corner['vdd'] * 1e3:.4g}")
    references = -(currents["irefp"] * 1.1 + currents["irefn"] * 0.5 + currents["icm"] * 0.8) * 1e3
    print(f"power_references_mw = {references:.4g}")
    print(f"power_mw = {record.power_mw(currents, corner['vdd']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
