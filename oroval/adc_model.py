"""adc_model: block simulations at the corner, then the model over seeded mismatch draws with thermal noise."""

import argparse
import math
import resource
import sys

import numpy as np

from . import blocks, model, ngspice, sinefit

DRAWS = 200
SEED = 20261
CONVERSIONS = 4096
CYCLES = 2007              # 4.90 MHz at 10 MS/s, coprime to the conversions
LEVEL_DBFS = -0.5


def block_parameters(folder, corner, trim_code=None):
    """Every model parameter from this run's block simulations, with its source, also written to
    parameters.txt in the run folder for the curves."""
    from . import backend_blocks, stage1_blocks

    front = stage1_blocks.simulate(folder, corner, trim_code=trim_code)
    back = backend_blocks.simulate(folder, corner)
    table = blocks.merge(front, back)
    parameters = model.Parameters.from_table(table)
    model.write_parameters(parameters, folder / "parameters.txt",
                           {name: parameter.source for name, parameter in table.items()})
    return parameters, table


def sndr_of_draws(parameters, draws=DRAWS, seed=SEED, conversions=CONVERSIONS, cycles=CYCLES,
                  level_dbfs=LEVEL_DBFS):
    """SNDR of each seeded part: its own capacitor ratios and comparator offsets, and thermal noise."""
    generator = np.random.default_rng(seed)
    x, slope, _ = model.sine(conversions, cycles, level_dbfs)
    results = []
    for _ in range(draws):
        draw = model.draw_mismatch(parameters, generator)
        codes = model.convert(x, slope, parameters, draw, generator).code
        results.append(sinefit.sndr_db(codes, cycles))
    return np.array(results)


def summary(sndr):
    sndr = np.asarray(sndr, dtype=float)
    if sndr.size == 0 or not np.all(np.isfinite(sndr)):
        raise ValueError("no finite SNDR to summarise")
    return {"sndr_db": float(np.median(sndr)), "sndr_p1_db": float(np.percentile(sndr, 1)),
            "sndr_lowest_db": float(np.min(sndr))}


def input_referred_noise_v2(parameters):
    """Thermal noise referred to the input through the stage gains; an estimate from .noise."""
    total = parameters.s1_ktc_v2
    gain = parameters.s1_gain
    total += parameters.s1_ota_noise_v2 / gain ** 2
    for _ in range(1, model.STAGES):
        total += parameters.s2_ktc_v2 / gain ** 2
        total += parameters.s2_ota_noise_v2 / (gain * parameters.s2_gain) ** 2
        gain *= parameters.s2_gain
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    corner = ngspice.corner()
    folder = ngspice.work_folder()
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parameters, table = block_parameters(folder, corner)
    simulated = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began

    figures = summary(sndr_of_draws(parameters, draws=args.draws))
    quiet = sinefit.sndr_db(model.convert(*model.sine(CONVERSIONS, CYCLES, LEVEL_DBFS)[:2],
                                          model.thermal_noise(parameters)).code, CYCLES)
    noise = input_referred_noise_v2(parameters)
    signal = (model.FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)) ** 2 / 2

    blocks.print_parameters(table)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sndr_no_noise_no_mismatch_db = {quiet:.4g}")
    print("The thermal noise is an estimate from .noise; ngspice has no periodic noise analysis.")
    print(f"noise_input_uv = {math.sqrt(noise) * 1e6:.4g}")
    print(f"snr_thermal_db = {10 * math.log10(signal / noise):.4g}")
    print(f"block_cpu_s = {simulated:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
