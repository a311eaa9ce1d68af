"""The datasheet's model curves: SNDR against input frequency, delayed phase and level, DNL and INL, spectrum."""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model, sinefit

CONVERSIONS = 4096
HISTOGRAM_CONVERSIONS = 2 ** 18
SEED = 3
BOOT_REFERENCE_HZ = 4.9e6      # where the boot switch's distortion was simulated


# INPUTS
def coherent_cycles(frequency, conversions=CONVERSIONS, period=model.PERIOD):
    """The odd whole count of input cycles nearest `frequency`, so that every code is a new phase."""
    cycles = max(1, round(frequency * conversions * period))
    return cycles if cycles % 2 else cycles + 1


def aliased(cycles, conversions=CONVERSIONS):
    folded = cycles % conversions
    return conversions - folded if folded > conversions // 2 else folded


def sampled_sine(cycles, conversions=CONVERSIONS, level_dbfs=-0.5, period=model.PERIOD):
    """Values and slopes of a sine of `cycles` periods over the record, above Nyquist too."""
    amplitude = model.FULL_SCALE / 2 * 10 ** (level_dbfs / 20)
    frequency = cycles / conversions / period
    angle = 2 * np.pi * cycles * np.arange(conversions) / conversions
    return amplitude * np.sin(angle), amplitude * 2 * np.pi * frequency * np.cos(angle), frequency


def at_frequency(parameters, frequency):
    """The boot switch's distortion is scaled with the input frequency, as for an error set by the
    switch's signal-dependent time constant; the model has no other frequency dependence."""
    return replace(parameters, boot_cubic=parameters.boot_cubic * frequency / BOOT_REFERENCE_HZ)


def sndr(parameters, cycles, level_dbfs=-0.5, seed=SEED, conversions=CONVERSIONS):
    x, slope, frequency = sampled_sine(cycles, conversions, level_dbfs)
    codes = model.convert(x, slope, at_frequency(parameters, frequency),
                          generator=np.random.default_rng(seed)).code
    return sinefit.sndr_db(codes, aliased(cycles, conversions))


# SWEEPS
def sndr_against_frequency(parameters, frequencies):
    rows = []
    for frequency in frequencies:
        cycles = coherent_cycles(frequency)
        rows.append((cycles / CONVERSIONS / model.PERIOD, sndr(parameters, cycles)))
    return rows


def sndr_against_delay(parameters, fractions, frequency=4.9e6):
    cycles = coherent_cycles(frequency)
    return [(fraction, sndr(replace(parameters, delay_fraction=fraction), cycles)) for fraction in fractions]


def sndr_against_level(parameters, levels, frequency=4.9e6):
    cycles = coherent_cycles(frequency)
    return [(level, sndr(parameters, cycles, level_dbfs=level)) for level in levels]


# LINEARITY
def code_density(codes, bits=model.BITS):
    """DNL and INL in LSB from the histogram of a sine that overdrives both ends of the range.

    The transition levels follow from the cumulative histogram as T_k = -cos(pi C_k / N), in units
    of the sine's amplitude; the end codes, which collect the overdrive, are left out.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or np.any((codes < 0) | (codes >= 2 ** bits)):
        raise ValueError("codes must be a non-empty list of values between 0 and full scale")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine must overdrive both ends of the range")
    cumulative = np.cumsum(counts)[:-1] / codes.size
    transitions = -np.cos(np.pi * cumulative)
    widths = np.diff(transitions)
    dnl = widths / widths.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    inl -= np.polyval(np.polyfit(np.arange(inl.size), inl, 1), np.arange(inl.size))
    return dnl, inl


def histogram_codes(parameters, conversions=HISTOGRAM_CONVERSIONS, overdrive=1.02, seed=SEED):
    # A non-coherent frequency, so that the phases fill the period evenly over the record.
    frequency = 0.0979 / model.PERIOD * math.sqrt(2)
    angle = 2 * np.pi * frequency * model.PERIOD * np.arange(conversions)
    amplitude = model.FULL_SCALE / 2 * overdrive
    x = amplitude * np.sin(angle)
    slope = amplitude * 2 * np.pi * frequency * np.cos(angle)
    return model.convert(x, slope, at_frequency(parameters, frequency), generator=np.random.default_rng(seed)).code


def spectrum_db(codes):
    """Power spectrum in dB relative to the largest bin, without a window: the record is coherent."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(np.maximum(power / power.max(), 1e-20))


# PLOTS AND TABLES
def plot(rows, path, xlabel, ylabel, title, marks=(), marker="o"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    x, y = zip(*rows)
    axes.plot(x, y, marker=marker, markersize=3, linewidth=0.8)
    for low, high, label in marks:
        axes.axvspan(low, high, color="0.9")
        axes.text((low + high) / 2, min(y), label, ha="center", va="bottom", fontsize=7)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(rows, header):
    return "\n".join([header] + [" ".join(f"{value:.5g}" for value in row) for row in rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="parameters.txt written by adc_model or adc_record")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--tables", type=Path, default=Path("build/curves"))
    args = parser.parse_args(argv)
    parameters = model.read_parameters(args.parameters)
    args.out.mkdir(parents=True, exist_ok=True)
    args.tables.mkdir(parents=True, exist_ok=True)
    source = f"model, parameters of {args.parameters}"

    frequency = sndr_against_frequency(parameters, np.linspace(0.5e6, 25e6, 50))
    plot([(f / 1e6, s) for f, s in frequency], args.out / "model_sndr_frequency.png", "Input frequency (MHz)",
         "SNDR (dB)", "SNDR against input frequency, -0.5 dBFS (model)",
         marks=[(5 * k, 5 * k + 0.05, "") for k in range(1, 5)])
    (args.tables / "sndr_frequency.txt").write_text(table(frequency, f"# {source}\n# frequency_hz sndr_db"))

    delay = sndr_against_delay(parameters, np.round(np.arange(0.02, 0.405, 0.02), 3))
    plot([(100 * d, s) for d, s in delay], args.out / "model_sndr_delay.png", "Delayed phase (% of gain phase)",
         "SNDR (dB)", "SNDR against the delayed phase, 4.9 MHz (model)")
    (args.tables / "sndr_delay.txt").write_text(table(delay, f"# {source}\n# delay_fraction sndr_db"))

    level = sndr_against_level(parameters, np.arange(-60, 0.1, 2.5))
    plot(level, args.out / "model_sndr_level.png", "Input level (dBFS)", "SNDR (dB)",
         "SNDR against input level, 4.9 MHz (model)")
    (args.tables / "sndr_level.txt").write_text(table(level, f"# {source}\n# level_dbfs sndr_db"))

    dnl, inl = code_density(histogram_codes(parameters))
    codes = np.arange(1, dnl.size + 1)
    plot(list(zip(codes, dnl)), args.out / "model_dnl.png", "Code", "DNL (LSB)",
         f"DNL from {HISTOGRAM_CONVERSIONS} conversions (model)", marker=None)
    plot(list(zip(np.arange(inl.size), inl)), args.out / "model_inl.png", "Code", "INL (LSB)",
         f"INL from {HISTOGRAM_CONVERSIONS} conversions (model)", marker=None)
    (args.tables / "linearity.txt").write_text(
        f"# {source}\nmax_abs_dnl_lsb = {np.abs(dnl).max():.3f}\nmax_abs_inl_lsb = {np.abs(inl).max():.3f}\n")

    cycles = coherent_cycles(4.9e6)
    x, slope, f = sampled_sine(cycles)
    codes = model.convert(x, slope, parameters, generator=np.random.default_rng(SEED)).code
    power = spectrum_db(codes)
    bins = np.arange(power.size) / CONVERSIONS / model.PERIOD / 1e6
    plot(list(zip(bins, power)), args.out / "model_spectrum.png", "Frequency (MHz)", "dB",
         f"Output spectrum, {f / 1e6:.3f} MHz at -0.5 dBFS, {CONVERSIONS} conversions (model)", marker=None)

    print(table(frequency, "frequency_hz sndr_db"))
    print(table(delay, "delay_fraction sndr_db"))
    print(table(level, "level_dbfs sndr_db"))
    print(f"max_abs_dnl_lsb = {np.abs(dnl).max():.3f}")
    print(f"max_abs_inl_lsb = {np.abs(inl).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
