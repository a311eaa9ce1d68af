import numpy as np
import pytest

from oroval import sinefit

LONG, LONG_CYCLES = 4096, 1031        # coprime, so every code of a full-scale sine is hit
RECORD, RECORD_CYCLES = 100, 49        # the transistor record
IDEAL_SNDR = 6.02 * 8 + 1.76

# A least-squares fit to quantised codes is off the true sine by a few hundredths of an LSB,
# which the bound on the quantisation error must allow for.
FIT_ALLOWANCE = 0.02


def sine(count, cycles, amplitude=127.5, offset=127.5, phase=0.3):
    index = np.arange(count)
    return offset + amplitude * np.sin(2 * np.pi * cycles / count * index + phase)


def quantised(count=LONG, cycles=LONG_CYCLES, **shape):
    return np.clip(np.round(sine(count, cycles, **shape)), 0, 255)


# IDEAL CONVERTER
def test_ideal_full_scale_sine():
    codes = quantised()
    assert sinefit.sndr_db(codes, LONG_CYCLES) == pytest.approx(IDEAL_SNDR, abs=0.15)
    assert sinefit.max_error_lsb(codes, LONG_CYCLES) <= 0.5 + FIT_ALLOWANCE
    fit = sinefit.fit_sine(codes, LONG_CYCLES)
    assert fit.amplitude == pytest.approx(127.5, abs=0.05)
    assert fit.offset == pytest.approx(127.5, abs=0.01)
    assert fit.phase == pytest.approx(0.3, abs=1e-3)


def test_ideal_sine_in_the_record_length():
    codes = quantised(RECORD, RECORD_CYCLES, amplitude=127.5 * 10 ** (-0.5 / 20))
    assert sinefit.max_error_lsb(codes, RECORD_CYCLES) < 0.6
    assert sinefit.sndr_db(codes, RECORD_CYCLES) == pytest.approx(IDEAL_SNDR - 0.5, abs=1.5)


def test_code_error_is_each_code_less_the_fit():
    codes = sine(RECORD, RECORD_CYCLES, amplitude=40, offset=100)
    codes[17] += 1.5
    error = sinefit.code_error(codes, RECORD_CYCLES)
    assert error[17] == pytest.approx(1.5 * (1 - 3 / RECORD), abs=0.03)
    assert np.sum(error) == pytest.approx(0, abs=1e-9)


# AMPLITUDE, SIGN AND POWER
@pytest.mark.parametrize("amplitude", [60.0, 30.0, -60.0])
def test_amplitude_and_sign_are_recovered(amplitude):
    codes = sine(RECORD, RECORD_CYCLES, amplitude=amplitude, offset=128, phase=0.7)
    fit = sinefit.fit_sine(codes, RECORD_CYCLES)
    assert fit.amplitude == pytest.approx(abs(amplitude), rel=1e-9)
    assert fit.offset == pytest.approx(128, abs=1e-9)
    turn = 0.0 if amplitude > 0 else np.pi
    assert np.cos(fit.phase - 0.7 - turn) == pytest.approx(1, abs=1e-9)
    assert fit(np.arange(RECORD)) == pytest.approx(codes, abs=1e-9)


def test_fit_extrapolates_from_a_later_first_conversion():
    codes = sine(200, 98, amplitude=50, offset=120)
    fit = sinefit.fit_sine(codes[100:], 49, first=100)
    assert fit(np.arange(100)) == pytest.approx(codes[:100], abs=1e-9)


def test_sndr_of_a_known_second_tone():
    tone = sine(RECORD, 13, amplitude=1.0, offset=0, phase=1.0)
    codes = sine(RECORD, RECORD_CYCLES, amplitude=100.0) + tone
    assert sinefit.sndr_db(codes, RECORD_CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_a_clean_sine_is_unbounded():
    codes = 128 + 64 * np.sin(2 * np.pi * 0.25 * np.arange(8) + 0.5)
    assert sinefit.sndr_db(codes, 2) > 200


# WORST CODE
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", [5, 2000])
def test_spike_of_two_lsb(sign, where):
    codes = quantised()
    codes[where] += 2 * sign
    worst = sinefit.max_error_lsb(codes, LONG_CYCLES)
    assert 2.0 - 0.5 - FIT_ALLOWANCE <= worst <= 2.0 + 0.5 + FIT_ALLOWANCE
    assert np.argmax(np.abs(sinefit.code_error(codes, LONG_CYCLES))) == where


@pytest.mark.parametrize("first, second", [(3.0, -2.0), (-2.0, 3.0), (-3.0, 2.0), (2.0, -3.0)])
def test_largest_error_is_picked_in_either_order(first, second):
    codes = sine(RECORD, RECORD_CYCLES, amplitude=50, offset=128)
    codes[10] += first
    codes[70] += second
    error = sinefit.code_error(codes, RECORD_CYCLES)
    assert sinefit.max_error_lsb(codes, RECORD_CYCLES) == pytest.approx(3.0, abs=0.15)
    assert np.argmax(np.abs(error)) == (10 if abs(first) > abs(second) else 70)


# START-UP
# The faults are placed ahead of the last 100 codes, so the fit itself is exact.
def startup_record(extra=30):
    codes = sine(RECORD + extra, RECORD_CYCLES * (RECORD + extra) / RECORD, amplitude=120)
    return codes, np.ones(codes.size, dtype=bool)


def test_startup_count_of_a_known_sequence():
    codes, valid = startup_record()
    valid[:6] = False
    codes[:6] = 0
    codes[6:9] += 40
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 9


def test_startup_of_a_clean_record_is_zero():
    codes, valid = startup_record()
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 0


def test_startup_limit_is_three_lsb():
    codes, valid = startup_record()
    codes[4] += 2.95
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 0
    codes[7] -= 3.05
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 8


@pytest.mark.parametrize("low_valid, wrong_code", [(12, 20), (20, 12)])
def test_startup_takes_the_later_fault_in_either_order(low_valid, wrong_code):
    codes, valid = startup_record()
    valid[low_valid] = False
    codes[wrong_code] -= 10
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 21


def test_unknown_code_counts_as_wrong():
    codes, valid = startup_record()
    codes[3] = np.nan
    assert sinefit.startup_conversions(codes, valid, RECORD_CYCLES) == 4


# RECORDS FROM THE CO-SIMULATION
def test_read_codes_of_the_wrapper(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("100.200 0 0\n200.155 x x\n\n300.199 1 X\n400.200 1 169\n")
    record = sinefit.read_codes(path)
    assert record.time_s == pytest.approx([100.2e-9, 200.155e-9, 300.199e-9, 400.2e-9])
    assert record.valid.tolist() == [False, False, False, True]
    assert record.code[0] == 0 and record.code[3] == 169
    assert np.isnan(record.code[1]) and np.isnan(record.code[2])


def wrapper_rows(lead=12, period=100e-9, first_edge=50e-9):
    codes, _ = startup_record(lead)
    rows = [(first_edge + period * index, 1, int(round(code))) for index, code in enumerate(codes)]
    for index in range(4):
        rows[index] = (rows[index][0], 0, 0)
    return rows


def test_record_figures():
    figures = sinefit.record_figures(wrapper_rows(), RECORD, RECORD_CYCLES, 100e-9, 200e-9)
    assert figures["max_error_lsb"] <= 0.6
    assert figures["sndr_db"] > 47
    assert figures["startup_conversions"] == 4


def test_record_figures_count_periods_before_the_first_code():
    rows = wrapper_rows(first_edge=250e-9)
    figures = sinefit.record_figures(rows, RECORD, RECORD_CYCLES, 100e-9, 200e-9)
    assert figures["startup_conversions"] == 6


def test_record_figures_reject_an_invalid_code_in_the_fit():
    rows = wrapper_rows()
    rows[-3] = (rows[-3][0], 0, rows[-3][2])
    with pytest.raises(ValueError, match="not valid"):
        sinefit.record_figures(rows, RECORD, RECORD_CYCLES, 100e-9, 200e-9)


def test_record_figures_reject_a_missing_period():
    rows = wrapper_rows()
    del rows[50]
    with pytest.raises(ValueError, match="clock period"):
        sinefit.record_figures(rows, RECORD, RECORD_CYCLES, 100e-9, 200e-9)


# INPUTS THAT MUST RAISE
def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sinefit.read_codes(tmp_path / "codes.txt")


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="no codes"):
        sinefit.read_codes(path)


@pytest.mark.parametrize("line", ["100.2 1", "100.2 1 5 7", "100.2 1 five", "abc 1 5", "100.2 2 5",
                                  "100.2 1 256", "100.2 1 -1", "100.2 1 5.5", "nan 1 5"])
def test_garbled_line_raises(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text(f"50.1 0 0\n{line}\n")
    with pytest.raises(ValueError):
        sinefit.read_codes(path)


def test_times_that_do_not_increase_raise(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("100.2 1 5\n100.2 1 6\n")
    with pytest.raises(ValueError, match="increase"):
        sinefit.read_codes(path)


@pytest.mark.parametrize("codes", [[], [1.0, 2.0, 3.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_too_short_or_misshapen_codes_raise(codes):
    with pytest.raises(ValueError):
        sinefit.max_error_lsb(codes, 1)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_codes_raise(bad):
    codes = quantised(RECORD, RECORD_CYCLES)
    codes[40] = bad
    with pytest.raises(ValueError, match="non-finite"):
        sinefit.sndr_db(codes, RECORD_CYCLES)


@pytest.mark.parametrize("cycles", [0, 50, 60, -3])
def test_frequency_outside_dc_to_nyquist_raises(cycles):
    with pytest.raises(ValueError, match="Nyquist"):
        sinefit.fit_sine(quantised(RECORD, RECORD_CYCLES), cycles)


def test_startup_shorter_than_the_window_raises():
    codes, valid = startup_record()
    with pytest.raises(ValueError, match="window"):
        sinefit.startup_conversions(codes[:80], valid[:80], RECORD_CYCLES)
    with pytest.raises(ValueError):
        sinefit.startup_conversions(codes, valid[:-1], RECORD_CYCLES)


def test_record_shorter_than_the_fit_raises():
    with pytest.raises(ValueError, match="needed"):
        sinefit.record_figures(wrapper_rows()[:90], RECORD, RECORD_CYCLES, 100e-9, 200e-9)
