"""Output to summing-node coupling and the C1/C2 ratio it leaves, read from the extracted stage 1."""

import re
import sys
from pathlib import Path

UNIT_CA = 2e-15            # F/um2, cap_mim_m3_1 at the typical corner
UNIT_DW = 0.15             # um added to each side of a drawn MIM, as the kit's model does
SIDES = {"P": {"summing": "VGP", "output": "OUTP", "other": "OUTN", "c1": "T1P", "c2": "TPP"},
         "N": {"summing": "VGN", "output": "OUTN", "other": "OUTP", "c1": "T1N", "c2": "TPN"}}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _value(text, line):
    if not NUMBER.match(text):
        raise ValueError(f"no capacitance in line: {line}")
    return float(text)


def read(netlist):
    """Wiring capacitance between each pair of nets, and the MIM units, of an extracted netlist.

    Net names are compared in upper case. Returns ({(net, net): farads}, [(top, bottom, w, l)]).
    """
    wiring, units = {}, []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            pair = tuple(sorted((fields[1].upper(), fields[2].upper())))
            wiring[pair] = wiring.get(pair, 0.0) + _value(fields[3], line)
        elif len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            try:
                units.append((fields[1].upper(), fields[2].upper(), float(size["w"]), float(size["l"])))
            except (KeyError, ValueError):
                raise ValueError(f"MIM without a usable w and l: {line}") from None
    if not units:
        raise ValueError("no MIM capacitor in the netlist")
    return wiring, units


def between(wiring, first, second):
    return wiring.get(tuple(sorted((first.upper(), second.upper()))), 0.0)


def mim(units, top, bottom):
    """Capacitance of the MIM units from top to bottom plate, at the typical corner."""
    found = [UNIT_CA * (w + UNIT_DW) * (l + UNIT_DW) for plate, other, w, l in units
             if plate == top.upper() and other == bottom.upper()]
    if not found:
        raise ValueError(f"no MIM unit from {top} to {bottom}")
    return sum(found)


def stage1_ratios(netlist):
    """Per side: the output couplings to its summing node, C1, C2 with that coupling, and C1/C2 - 1 in %.

    In the gain phase the own output reaches the summing node through C2, so a wire from it adds to C2,
    and the other output moves the opposite way, so a wire from it subtracts.
    """
    wiring, units = read(netlist)
    sides = {}
    for side, nets in SIDES.items():
        own = between(wiring, nets["output"], nets["summing"])
        other = between(wiring, nets["other"], nets["summing"])
        c1 = mim(units, nets["summing"], nets["c1"]) + between(wiring, nets["c1"], nets["summing"])
        c2 = mim(units, nets["summing"], nets["c2"]) + between(wiring, nets["c2"], nets["summing"]) + own - other
        sides[side] = {"own_ff": own * 1e15, "other_ff": other * 1e15, "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15,
                       "ratio_error_pct": 100 * (c1 / c2 - 1)}
    return sides


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "build/extracted/stage1.spice")
    sides = stage1_ratios(path.read_text())
    for side, figures in sides.items():
        nets = SIDES[side]
        print(f"{nets['output']} to {nets['summing']}: {figures['own_ff']:.3f} fF, "
              f"{nets['other']} to {nets['summing']}: {figures['other_ff']:.3f} fF, "
              f"C1 {figures['c1_ff']:.2f} fF, C2 with coupling {figures['c2_ff']:.2f} fF, "
              f"C1/C2 {figures['ratio_error_pct']:+.3f} %")
    print(f"differential C1/C2 error: {(sides['P']['ratio_error_pct'] + sides['N']['ratio_error_pct']) / 2:+.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
