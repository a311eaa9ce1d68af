import numpy as np
import pytest

from oroval import curves, model, sinefit

LSB = model.FULL_SCALE / 256


def quantise(x, transitions):
    return np.searchsorted(transitions, x)


def overdriven_sine(count=2 ** 20, amplitude=0.62):
    # Phases stepped by the golden ratio fill the period far more evenly than random ones.
    phase = 2 * np.pi * np.modf(np.arange(count) * 0.6180339887498949)[0]
    return amplitude * np.sin(phase)


def ideal_transitions():
    return -0.6 + LSB * np.arange(1, 256)


def test_ideal_quantiser_has_flat_dnl_and_inl():
    dnl, inl = curves.code_density(quantise(overdriven_sine(), ideal_transitions()))
    assert np.abs(dnl).max() < 0.02
    assert np.abs(inl).max() < 0.02


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_moved_transition_gives_its_known_dnl(shift):
    transitions = ideal_transitions()
    transitions[127] += shift * LSB          # between codes 127 and 128
    dnl, _ = curves.code_density(quantise(overdriven_sine(), transitions))
    # dnl[k] is the width of code k + 1
    assert dnl[126] == pytest.approx(shift, abs=0.02)
    assert dnl[127] == pytest.approx(-shift, abs=0.02)


def test_histogram_that_does_not_reach_both_ends_fails():
    with pytest.raises(ValueError, match="overdrive"):
        curves.code_density(quantise(overdriven_sine(amplitude=0.3), ideal_transitions()))


@pytest.mark.parametrize("codes", [[], [0, 12, 300], [[1, 2], [3, 4]]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        curves.code_density(np.array(codes))


def test_coherent_cycles_are_odd_and_alias_back():
    cycles = curves.coherent_cycles(4.9e6)
    assert cycles % 2 == 1 and abs(cycles / 4096 / 100e-9 - 4.9e6) < 2.5e3
    assert curves.aliased(cycles + 4096) == cycles
    assert curves.aliased(4096 - cycles) == cycles


def test_sine_above_nyquist_gives_the_same_ideal_sndr():
    base = curves.coherent_cycles(4.9e6)
    low = curves.sndr(model.Parameters(), base)
    high = curves.sndr(model.Parameters(), base + 2 * 4096)
    assert high == pytest.approx(low, abs=1e-9)
    x, slope, frequency = curves.sampled_sine(base + 2 * 4096)
    assert frequency == pytest.approx((base + 2 * 4096) / 4096 / 100e-9)
    assert np.max(np.abs(slope)) == pytest.approx(0.6 * 10 ** (-0.5 / 20) * 2 * np.pi * frequency, rel=1e-6)


def test_short_delayed_phase_costs_sndr():
    parameters = model.Parameters(s1_hold_tau_s=2e-9, s1_tau_s=1e-9)
    rows = dict(curves.sndr_against_delay(parameters, [0.02, 0.18]))
    assert rows[0.18] > 49
    assert rows[0.02] < rows[0.18] - 3


def test_spectrum_peaks_at_the_input_bin():
    cycles = curves.coherent_cycles(4.9e6)
    x, slope, _ = curves.sampled_sine(cycles)
    power = curves.spectrum_db(model.convert(x, slope, model.Parameters()).code)
    assert int(np.argmax(power)) == cycles
