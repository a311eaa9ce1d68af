import math
from dataclasses import replace

import numpy as np
import pytest

from oroval import model, sinefit

LSB = model.FULL_SCALE / 2 ** model.BITS
IDEAL = model.Parameters()


def ramp(count=24001, span=0.62):
    # Shifted off the transitions, where floating-point ties would decide the code.
    return np.linspace(-span, span, count) + LSB / math.pi


def ideal_code(x):
    return np.clip(np.floor((np.asarray(x) + model.FULL_SCALE / 2) / LSB), 0, 255).astype(int)


# IDEAL CONVERTER
def test_ideal_pipeline_is_an_8_bit_quantiser():
    x = ramp()
    assert np.array_equal(model.convert(x, 0, IDEAL).code, ideal_code(x))


def test_ideal_sndr_is_6_02_n_plus_1_76():
    # Just below full scale, so that no code clips.
    x, slope, _ = model.sine(8192, 4001, level_dbfs=-0.01)
    sndr = sinefit.sndr_db(model.convert(x, slope, IDEAL).code, 4001)
    assert sndr == pytest.approx(6.02 * model.BITS + 1.76, abs=0.1)


def test_correction_matches_the_rtl_weights():
    high = [np.array([1])] + [np.array([0])] * 5
    low = [np.array([1])] + [np.array([0])] * 5
    assert model.correct(high, low, [np.array([0])] * 3)[0] == 128
    high = [np.array([0])] * 5 + [np.array([1])]
    assert model.correct(high, [np.array([0])] * 6, [np.array([1]), np.array([1]), np.array([0])])[0] == 4


# GAIN ERROR
@pytest.mark.parametrize("error", [0.04, -0.04])
def test_stage_1_gain_error_gives_its_known_saw_tooth(error):
    # r = (1 + e)(2x - D Vref), which the back end reads as x + e (x - D Vref / 2).
    parameters = replace(IDEAL, s1_gain=2 * (1 + error), s1_dac_step=model.VREF * (1 + error))
    x = ramp(span=0.58)
    d = (x > 0.15).astype(int) + (x > -0.15) - 1
    expected = ideal_code(x + error * (x - d * model.VREF / 2))
    codes = model.convert(x, 0, parameters).code
    assert np.array_equal(codes, expected)
    worst = (codes - ideal_code(x))[np.argmax(np.abs(codes - ideal_code(x)))]
    assert np.sign(worst) == np.sign(error) * np.sign(x[np.argmax(np.abs(codes - ideal_code(x)))])
    assert abs(worst) == pytest.approx(abs(error) * 0.28 / LSB, abs=1.01)


# COMPARATOR OFFSET
@pytest.mark.parametrize("offset", [0.1, -0.1, 0.12, -0.12])
def test_offset_inside_the_redundancy_leaves_every_code(offset):
    parameters = replace(IDEAL, s1_threshold_upper=0.15 + offset, backend_threshold_lower=-0.15 - offset / 2)
    x = ramp()
    assert np.array_equal(model.convert(x, 0, parameters).code, ideal_code(x))


def test_upper_offset_beyond_the_redundancy_sticks_codes_low():
    parameters = replace(IDEAL, s1_threshold_upper=0.35)
    x = ramp()
    error = model.convert(x, 0, parameters).code - ideal_code(x)
    stuck = (x > 0.3 + LSB) & (x < 0.35)
    assert np.all(model.convert(x[stuck], 0, parameters).code == 64 + 127)
    assert error.min() == -(ideal_code(0.35 - 1e-6) - 191)
    assert error.max() == 0
    assert np.all(error[~((x > 0.3) & (x <= 0.35))] == 0)


def test_upper_offset_beyond_the_redundancy_the_other_way_sticks_codes_high():
    parameters = replace(IDEAL, s1_threshold_upper=-0.05)
    x = ramp()
    error = model.convert(x, 0, parameters).code - ideal_code(x)
    assert error.max() == 128 - ideal_code(-0.05 + 1e-6)
    assert error.min() == 0
    assert np.all(error[~((x > -0.05) & (x < 0.0))] == 0)


# SETTLING AND HOLD
def test_short_delayed_phase_lets_the_held_output_fall_short():
    settled = replace(IDEAL, s1_hold_tau_s=1e-9, delay_fraction=0.18)
    early = replace(settled, delay_fraction=0.01)
    held = model.held_output(np.array([0.2]), early)[0]
    assert held == pytest.approx(0.2 * (1 - math.exp(-0.48)), rel=1e-9)
    assert model.held_output(np.array([0.2]), settled)[0] == pytest.approx(0.2, rel=1e-3)


def test_incomplete_settling_moves_toward_the_start():
    final = model.residue(np.array([0.1]), np.array([0]), 1.0, 1.0, 0.0, math.inf, 0.5, 0.3, 1e-9, 1e-9, 0.0)
    assert final[0] == pytest.approx(0.2 + (0.3 - 0.2) * math.exp(-1), rel=1e-9)


def test_finite_gain_and_compression_lower_the_residue():
    r = model.residue(np.array([0.25]), np.array([0]), 1.0, 1.0, 0.0, 1000.0, 0.5, 0.0, 0.0, 0.0, 0.1)
    linear = 0.5 * 500 / 501
    assert r[0] == pytest.approx(linear - 0.1 * linear ** 3, rel=1e-12)


def test_ratio_from_gain_undoes_the_finite_gain():
    ratio = model.ratio_from_gain(1.99, 1000.0, 0.45)
    assert (1 + ratio) * model.finite_gain(1000.0, 0.45) == pytest.approx(1.99)
    assert ratio > 0.99


# NOISE AND MISMATCH
def test_thermal_noise_lowers_sndr_by_its_power():
    noise_v2 = (2 * LSB) ** 2
    noisy = replace(IDEAL, s1_ktc_v2=noise_v2)
    x, slope, _ = model.sine(8192, 4001, level_dbfs=-0.5)
    sndr = sinefit.sndr_db(model.convert(x, slope, noisy, generator=np.random.default_rng(1)).code, 4001)
    signal = (0.6 * 10 ** (-0.5 / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / (LSB ** 2 / 12 + noise_v2))
    assert sndr == pytest.approx(expected, abs=0.3)


def test_draws_follow_their_sigmas():
    parameters = replace(IDEAL, s1_ratio_sigma=0.003, s2_ratio_sigma=0.004, comparator_offset_sigma_v=0.009,
                         ladder_sigma_v=0.012)
    generator = np.random.default_rng(5)
    draws = [model.draw_mismatch(parameters, generator) for _ in range(4000)]
    assert np.std([draw.ratio_error[0] for draw in draws]) == pytest.approx(0.003, rel=0.05)
    assert np.std([draw.ratio_error[3] for draw in draws]) == pytest.approx(0.004, rel=0.05)
    assert np.std([draw.offset_upper[2] for draw in draws]) == pytest.approx(0.015, rel=0.05)


# PARAMETER INPUT
def table():
    return {name: getattr(IDEAL, name) for name in model.Parameters.names()}


def test_parameters_round_trip(tmp_path):
    parameters = replace(IDEAL, s1_gain=1.987, boot_delay_s=5.5e-11, ota1_a0=2500.0)
    model.write_parameters(parameters, tmp_path / "parameters.txt", {"s1_gain": "a transient"})
    assert model.read_parameters(tmp_path / "parameters.txt") == parameters


def test_missing_parameter_fails():
    values = table()
    del values["s1_gain"]
    with pytest.raises(ValueError, match="s1_gain"):
        model.Parameters.from_table(values)


@pytest.mark.parametrize("value", ["fast", "nan", None, -1.0])
def test_garbled_parameter_fails(value):
    values = table()
    values["s1_tau_s"] = value
    with pytest.raises(ValueError, match="s1_tau_s"):
        model.Parameters.from_table(values)


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(IDEAL, path)
    path.write_text(path.read_text().replace("s1_gain =", "s1_gain :"))
    with pytest.raises(ValueError, match="not a parameter line"):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "none.txt")
