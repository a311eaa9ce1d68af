"""Block simulations that give the model its parameters, at the corner that signoff hands over."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice


@dataclass(frozen=True)
class Parameter:
    value: float
    unit: str
    source: str                # the simulation that gave the value, e.g. "stage-1 transient, extracted"


LEAF_INCLUDE = re.compile(r"^\.include\s+\"?(build/xschem/\S+?\.spice|spice/\S+?\.spice)\"?\s*$", re.I | re.M)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.I | re.M)


def bench_deck(path, hierarchy=()):
    """A committed bench deck with its own leaf includes replaced by the kit header and the netlist
    that signoff hands over, so that the drawn cells are simulated from their extraction.

    The deck's own supply parameter would follow the header's and win, so it is set to the corner's.
    """
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = LEAF_INCLUDE.sub("", body)
    body = SUPPLY.sub(f".param vdd={ngspice.corner()['vdd']:g}", body)
    return "\n".join([title, ngspice.includes(*hierarchy), body])


def merge(*groups):
    """One table of parameters; a name given twice is an error."""
    table = {}
    for group in groups:
        for name, parameter in group.items():
            if name in table:
                raise ValueError(f"parameter {name} is given twice")
            if not isinstance(parameter, Parameter):
                raise TypeError(f"parameter {name} is not a Parameter")
            table[name] = parameter
    return table


def print_parameters(table, account=None):
    """Each parameter as `name = value`, then its unit and source, then the CPU seconds of each run."""
    for name, parameter in table.items():
        print(f"{name} = {parameter.value:.6g}")
    for name, parameter in table.items():
        print(f"source of {name} ({parameter.unit}): {parameter.source}")
    if account is not None:
        for name, seconds in account.items():
            print(f"cpu_{name} = {seconds:.2f}")
        print(f"cpu_total_s = {sum(account.values()):.2f}")
