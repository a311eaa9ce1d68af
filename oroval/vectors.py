"""Decision vectors for the logic bench, from the model, with each decision's arrival drawn in its window."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model

SEED = 7

# ARRIVAL WINDOWS
# Time after the CLK edge that launches each decision, in ps, and that edge's offset from the rising
# edge on which the sample was taken, in half periods: D1 resolves on P2D in the sample's own gain
# phase, each later stage half a period after the one before.
WINDOWS_PS = {
    "d1": (8000, 16000, 0),
    "d2": (200, 3000, 1),
    "d3": (200, 3000, 2),
    "d4": (200, 3000, 3),
    "d5": (200, 3000, 4),
    "d6": (200, 3000, 5),
    "flash": (200, 3000, 6),
}
GROUPS = tuple(WINDOWS_PS)
HEADER = "# d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f1 f2 f3 | arrival ps: " + " ".join(GROUPS) + " | code"


@dataclass(frozen=True)
class Vectors:
    bits: np.ndarray           # conversions x 15, in the order of HEADER
    arrival_ps: np.ndarray     # conversions x 7
    code: np.ndarray
    kind: tuple                # what each conversion came from


def inputs(generator):
    """The inputs of the bench: a full-scale ramp, a coherent sine, over-range and random inputs."""
    ramp = np.linspace(-0.6, 0.6, 1024)
    x_sine, _, _ = model.sine(512, 233, level_dbfs=-0.5)
    over = np.concatenate([generator.uniform(0.6, 0.9, 64), generator.uniform(-0.9, -0.6, 64)])
    random = generator.uniform(-0.6, 0.6, 512)
    parts = [("ramp", ramp), ("sine", x_sine), ("over-range", over), ("random", random)]
    return np.concatenate([values for _, values in parts]), sum(((kind,) * len(values) for kind, values in parts), ())


def arrivals(count, generator):
    """Arrival of each decision group, uniform over its window; the first two conversions take both ends."""
    table = np.empty((count, len(GROUPS)), dtype=int)
    for column, group in enumerate(GROUPS):
        low, high, _ = WINDOWS_PS[group]
        table[:, column] = generator.integers(low, high + 1, count)
        table[:2, column] = (low, high)
    return table


def build(seed=SEED):
    """Vectors of a part with drawn mismatch, so that the redundancy is at work."""
    generator = np.random.default_rng(seed)
    parameters = replace(model.Parameters(), s1_ratio_sigma=0.003, s2_ratio_sigma=0.004,
                         comparator_offset_sigma_v=0.03, ladder_sigma_v=0.002)
    draw = model.draw_mismatch(parameters, generator)
    x, kind = inputs(generator)
    conversion = model.convert(x, 0, parameters, draw)
    columns = []
    for stage in range(model.STAGES):
        columns += [conversion.high[stage], conversion.low[stage]]
    columns += conversion.flash
    bits = np.column_stack(columns).astype(int)
    return Vectors(bits=bits, arrival_ps=arrivals(len(x), generator), code=np.asarray(conversion.code), kind=kind)


def write(vectors, path):
    lines = [HEADER, str(len(vectors.code))]
    for bits, times, code in zip(vectors.bits, vectors.arrival_ps, vectors.code):
        lines.append(" ".join(map(str, bits)) + " " + " ".join(map(str, times)) + f" {code}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    vectors = build()
    write(vectors, "vectors.txt")
    print(f"{len(vectors.code)} vectors written to vectors.txt")


if __name__ == "__main__":
    main()
