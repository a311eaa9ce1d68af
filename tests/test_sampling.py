import numpy as np
import pytest

from oroval import sampling

PERIOD = 100e-9
FREQUENCY = 14.9e6


def write_record(path, lead=0.7e-9, error_mv=None, sign=1.0, count=100, step=0.5e-9):
    """A record's residue table: CLK rises at 50 ns + n periods, and the residue of each conversion is
    held from its rising edge to the next, with its decision as an ideal sub-ADC takes it."""
    # Points sit half a step either side of each edge, where the crossing is read.
    time = np.arange(0, (count + 2) * PERIOD, step) + step / 2
    phase = (time % PERIOD) / PERIOD
    clk = np.where((phase >= 0.5), 1.8, 0.0)
    rises = PERIOD / 2 + PERIOD * np.arange(count + 2)
    x = sampling.sampled_input(rises, FREQUENCY, lead)
    decision = np.where(x > 0.075, 1, np.where(x < -0.075, -1, 0))
    values = 2 * x - decision * sampling.VREF
    if error_mv is not None:
        values = values + error_mv(np.arange(values.size)) * 1e-3
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, values.size - 1)
    residue = sign * np.where(time >= rises[0], values[index], 0.0)
    np.savetxt(path, np.column_stack([time, clk, time, residue]))
    return path


def measure(path):
    starts, values = sampling.conversions(path, 100)
    return sampling.fit(starts, values, FREQUENCY)


def test_clean_residue_gives_the_lead_and_no_error(tmp_path):
    found = measure(write_record(tmp_path / "residue.txt", lead=0.7e-9))
    assert found["lead"] == pytest.approx(0.7e-9, abs=10e-12)
    assert found["gain"] == pytest.approx(2.0, abs=1e-3)
    assert found["step"] == pytest.approx(0.6, abs=1e-3)
    assert found["rms"] / 2 / sampling.LSB < 0.002


def test_alternating_error_is_read_at_its_size(tmp_path):
    # 1 mV either way at the residue is 0.5 mV at the input, 0.107 LSB
    found = measure(write_record(tmp_path / "residue.txt", error_mv=lambda n: np.where(n % 2, 1.0, -1.0)))
    assert found["rms"] / 2 / sampling.LSB == pytest.approx(0.5e-3 / sampling.LSB, rel=0.05)


def test_an_inverted_residue_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(write_record(tmp_path / "residue.txt", sign=-1.0))


def test_a_short_record_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(write_record(tmp_path / "residue.txt", count=20))


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "residue.txt"
    path.write_text("0 0 0\n1e-9 nan 1e-9\n")
    with pytest.raises(ValueError):
        sampling.conversions(path, 100)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sampling.conversions(tmp_path / "absent.txt", 100)


@pytest.mark.parametrize("rms_lsb, loss", [(0.0, 0.0), (12 ** -0.5, 3.0103), (0.1, 0.4922)])
def test_loss_against_quantisation_noise(rms_lsb, loss):
    assert sampling.loss_db(rms_lsb) == pytest.approx(loss, abs=1e-3)


def test_main_prints_every_figure(tmp_path, capsys):
    path = write_record(tmp_path / "residue.txt")
    assert sampling.main([str(path), "--frequency", "14.9e6"]) == 0
    printed = capsys.readouterr().out
    for name in ("sampling_lead_ns", "residue_gain", "sampling_error_lsb", "sampling_error_max_lsb", "sampling_loss_db"):
        assert f"{name} = " in printed


def test_ideal_quantiser_is_an_8_bit_converter():
    starts = PERIOD / 2 + PERIOD * np.arange(100)
    value = sampling.ideal_sndr_db(starts, 4.9e6, 0.7e-9, 49)
    assert 48.5 < value < 51.5
    # the same instants at the alias in the third zone hold the same codes but for the lead's phase
    assert sampling.ideal_sndr_db(starts, 14.9e6, 0.0, 49) == pytest.approx(sampling.ideal_sndr_db(starts, 4.9e6, 0.0, 49))


def test_ideal_quantiser_refuses_a_fit_above_nyquist():
    starts = PERIOD / 2 + PERIOD * np.arange(100)
    with pytest.raises(ValueError):
        sampling.ideal_sndr_db(starts, 14.9e6, 0.7e-9, 149)
