"""Behavioural model of the converter: six 1.5-bit stages and a 2-bit flash, with errors and noise."""

import math
import re
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

VREF = 0.6                 # V, VREFP - VREFN
FULL_SCALE = 1.2           # V peak-to-peak, differential
PERIOD = 100e-9            # 10 MS/s
BITS = 8
STAGES = 6
BOLTZMANN = 1.380649e-23

# The back-end OTA amplifies for half a period less the non-overlap on both sides and its
# comparators' decision, after which its DAC closes.
BACKEND_DEAD_TIME = 2e-9


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    # sampling
    boot_gain_error: float = 0.0
    boot_delay_s: float = 0.0
    boot_cubic: float = 0.0            # 1/V^2
    s1_ktc_v2: float = 0.0
    s2_ktc_v2: float = 0.0

    # stage 1 timing and hold
    gain_phase_s: float = 48e-9
    delay_fraction: float = 0.18
    s1_decision_s: float = 1e-9
    s1_held_gain: float = 1.0
    s1_hold_tau_s: float = 0.0

    # residue amplifiers
    s1_gain: float = 2.0               # measured dr/dv at the end of the gain phase
    s1_dac_step: float = VREF          # measured residue step for one unit of D
    s1_compression: float = 0.0        # 1/V^2
    ota1_a0: float = math.inf
    s1_beta: float = 0.5
    s1_tau_s: float = 0.0
    s1_ota_noise_v2: float = 0.0
    s2_gain: float = 2.0
    s2_dac_step: float = VREF
    s2_compression: float = 0.0
    ota2_a0: float = math.inf
    s2_beta: float = 0.5
    s2_tau_s: float = 0.0
    s2_ota_noise_v2: float = 0.0

    # thresholds, in volts of differential input
    s1_threshold_upper: float = VREF / 4
    s1_threshold_lower: float = -VREF / 4
    backend_threshold_upper: float = VREF / 4
    backend_threshold_lower: float = -VREF / 4
    flash_threshold_low: float = -VREF / 2
    flash_threshold_mid: float = 0.0
    flash_threshold_high: float = VREF / 2

    # mismatch, one sigma
    s1_ratio_sigma: float = 0.0
    s2_ratio_sigma: float = 0.0
    comparator_offset_sigma_v: float = 0.0
    ladder_sigma_v: float = 0.0

    @classmethod
    def names(cls):
        return [item.name for item in fields(cls)]

    @classmethod
    def from_table(cls, table):
        """Every field from a name-to-value table; a missing, extra or non-finite value is an error."""
        names = set(cls.names())
        missing = sorted(names - set(table))
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(missing)}")
        values = {}
        for name in names:
            try:
                value = float(getattr(table[name], "value", table[name]))
            except (TypeError, ValueError):
                raise ValueError(f"model parameter {name} is not a number: {table[name]!r}") from None
            if math.isnan(value) or (math.isinf(value) and name not in ("ota1_a0", "ota2_a0")):
                raise ValueError(f"model parameter {name} is not finite: {value}")
            values[name] = value
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        for name in ("s1_ktc_v2", "s2_ktc_v2", "s1_ota_noise_v2", "s2_ota_noise_v2", "s1_ratio_sigma",
                     "s2_ratio_sigma", "comparator_offset_sigma_v", "ladder_sigma_v", "s1_hold_tau_s",
                     "s1_tau_s", "s2_tau_s", "s1_decision_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"model parameter {name} is negative: {getattr(self, name)}")
        for name in ("gain_phase_s", "ota1_a0", "ota2_a0", "s1_beta", "s2_beta", "s1_gain", "s2_gain",
                     "s1_held_gain"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive: {getattr(self, name)}")
        if not 0 < self.delay_fraction < 1:
            raise ValueError(f"delayed phase of {self.delay_fraction} of the gain phase")


def read_parameters(path):
    """Parameters from `name = value` lines, as adc_model writes them; '#' starts a comment."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", text)
        if not match:
            raise ValueError(f"{path}:{number}: not a parameter line: {line!r}")
        table[match.group(1)] = match.group(2)
    return Parameters.from_table(table)


def write_parameters(parameters, path, sources=None):
    sources = sources or {}
    lines = []
    for name in Parameters.names():
        note = f"  # {sources[name]}" if name in sources else ""
        lines.append(f"{name} = {getattr(parameters, name):.9g}{note}")
    Path(path).write_text("\n".join(lines) + "\n")


# DRAWS
@dataclass(frozen=True)
class Draw:
    """One part's mismatch: capacitor ratio errors and comparator offsets, in volts of their input."""

    ratio_error: np.ndarray = field(default_factory=lambda: np.zeros(STAGES))
    offset_upper: np.ndarray = field(default_factory=lambda: np.zeros(STAGES))
    offset_lower: np.ndarray = field(default_factory=lambda: np.zeros(STAGES))
    offset_flash: np.ndarray = field(default_factory=lambda: np.zeros(3))


def draw_mismatch(parameters, generator):
    ratio_sigma = np.array([parameters.s1_ratio_sigma] + [parameters.s2_ratio_sigma] * (STAGES - 1))
    offset_sigma = math.hypot(parameters.comparator_offset_sigma_v, parameters.ladder_sigma_v)
    return Draw(ratio_error=generator.normal(0, 1, STAGES) * ratio_sigma,
                offset_upper=generator.normal(0, offset_sigma, STAGES),
                offset_lower=generator.normal(0, offset_sigma, STAGES),
                offset_flash=generator.normal(0, offset_sigma, 3))


# STAGE FUNCTIONS
def sample(x, slope, parameters):
    """The bootstrapped switch's tracking error: a delay, a gain error and a cubic term.

    `slope` is dx/dt at the sampling instant, so x(t - tau) is x - tau * slope.
    """
    delayed = x - parameters.boot_delay_s * slope
    return (1 + parameters.boot_gain_error) * delayed + parameters.boot_cubic * delayed ** 3


def held_output(v, parameters):
    """Stage 1's output at P2D: C2 holds the sample around ota1, which settles from its shorted state."""
    settled = parameters.s1_held_gain * v
    if parameters.s1_hold_tau_s == 0:
        return settled
    delay = parameters.delay_fraction * parameters.gain_phase_s
    return settled * (1 - math.exp(-delay / parameters.s1_hold_tau_s))


def decide(v, upper, lower):
    """A 1.5-bit sub-ADC: its two comparator outputs, as the logic receives them."""
    return (v > upper).astype(int), (v > lower).astype(int)


def settle(start, final, time, tau):
    if tau == 0:
        return final
    return final + (start - final) * math.exp(-time / tau)


def finite_gain(a0, beta):
    return 1.0 if math.isinf(a0) else a0 * beta / (1 + a0 * beta)


def residue(v, d, ratio, dac_ratio, ratio_error, a0, beta, start, time, tau, compression):
    """r = (1 + c) v - c D Vref through a loop of gain A0 beta, settled from `start` for `time`, compressed.

    The drawn ratio error scales the input and the DAC branch alike, since both are C1.
    """
    c = ratio * (1 + ratio_error)
    c_dac = dac_ratio * (1 + ratio_error)
    final = ((1 + c) * v - c_dac * d * VREF) * finite_gain(a0, beta)
    linear = settle(start, final, time, tau)
    return linear - compression * linear ** 3


def ratio_from_gain(gain, a0, beta):
    """The C1/C2 ratio that gives the measured stage gain through the loop's finite gain."""
    return gain / finite_gain(a0, beta) - 1


def dac_ratio_from_step(step, a0, beta):
    """The ratio that the DAC branch shows, from the measured residue step for one unit of D."""
    return step / VREF / finite_gain(a0, beta)


def flash(v, thresholds):
    """The 2-bit flash: F1, F2, F3 for the low, middle and high thresholds."""
    return [(v > level).astype(int) for level in thresholds]


def correct(high, low, flash_bits):
    """The same sum as error_correct.sv: stage k adds DkH + DkL at weight 2^(7-k), the flash its ones."""
    code = sum(np.asarray(bit, dtype=int) for bit in flash_bits)
    for stage in range(STAGES):
        code = code + ((np.asarray(high[stage], dtype=int) + np.asarray(low[stage], dtype=int))
                       << (STAGES - stage))
    return code


# CONVERTER
@dataclass(frozen=True)
class Conversion:
    code: np.ndarray
    high: list                          # DkH of stages 1 to 6, each an array over the conversions
    low: list
    flash: list                         # F1, F2, F3


def convert(x, slope, parameters, draw=None, generator=None):
    """Codes for sampled inputs x (V, differential) with slopes dx/dt; noise needs a generator."""
    draw = draw or Draw()
    x = np.asarray(x, dtype=float)
    slope = np.broadcast_to(np.asarray(slope, dtype=float), x.shape)

    def noise(power):
        if generator is None or power == 0:
            return 0.0
        return generator.normal(0, math.sqrt(power), x.shape)

    high, low = [], []

    # STAGE 1
    v = sample(x, slope, parameters) + noise(parameters.s1_ktc_v2)
    held = held_output(v, parameters)
    upper = parameters.s1_threshold_upper + draw.offset_upper[0]
    lower = parameters.s1_threshold_lower + draw.offset_lower[0]
    h, l = decide(held, upper, lower)
    high.append(h)
    low.append(l)
    ratio = ratio_from_gain(parameters.s1_gain, parameters.ota1_a0, parameters.s1_beta)
    dac_ratio = dac_ratio_from_step(parameters.s1_dac_step, parameters.ota1_a0, parameters.s1_beta)
    applied = parameters.delay_fraction * parameters.gain_phase_s + parameters.s1_decision_s
    remaining = parameters.gain_phase_s - applied
    v = residue(v, h + l - 1, ratio, dac_ratio, draw.ratio_error[0], parameters.ota1_a0,
                parameters.s1_beta, held, remaining, parameters.s1_tau_s, parameters.s1_compression)
    v = v + noise(parameters.s1_ota_noise_v2)

    # STAGES 2 TO 6
    ratio = ratio_from_gain(parameters.s2_gain, parameters.ota2_a0, parameters.s2_beta)
    dac_ratio = dac_ratio_from_step(parameters.s2_dac_step, parameters.ota2_a0, parameters.s2_beta)
    remaining = PERIOD / 2 - BACKEND_DEAD_TIME
    for stage in range(1, STAGES):
        v = v + noise(parameters.s2_ktc_v2)
        upper = parameters.backend_threshold_upper + draw.offset_upper[stage]
        lower = parameters.backend_threshold_lower + draw.offset_lower[stage]
        h, l = decide(v, upper, lower)
        high.append(h)
        low.append(l)
        v = residue(v, h + l - 1, ratio, dac_ratio, draw.ratio_error[stage], parameters.ota2_a0,
                    parameters.s2_beta, 0.0, remaining, parameters.s2_tau_s, parameters.s2_compression)
        v = v + noise(parameters.s2_ota_noise_v2)

    # FLASH
    levels = np.array([parameters.flash_threshold_low, parameters.flash_threshold_mid,
                       parameters.flash_threshold_high]) + draw.offset_flash
    bits = flash(v + noise(parameters.s2_ktc_v2), levels)
    return Conversion(code=correct(high, low, bits), high=high, low=low, flash=bits)


# INPUTS
def sine(count, cycles, level_dbfs=-0.5, phase=0.0, period=PERIOD):
    """A coherent sine's values and slopes at the sampling instants."""
    amplitude = FULL_SCALE / 2 * 10 ** (level_dbfs / 20)
    frequency = cycles / count / period
    angle = 2 * np.pi * frequency * period * np.arange(count) + phase
    return amplitude * np.sin(angle), amplitude * 2 * np.pi * frequency * np.cos(angle), frequency


def thermal_noise(parameters):
    """The same parameters with thermal noise removed."""
    return replace(parameters, s1_ktc_v2=0.0, s2_ktc_v2=0.0, s1_ota_noise_v2=0.0, s2_ota_noise_v2=0.0)
