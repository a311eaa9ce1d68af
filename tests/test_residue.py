import numpy as np
import pytest

from oroval import residue

PERIOD = 100e-9


def record(levels, offset=0.0):
    """A CLK that falls at k * PERIOD + 50 ns, and a residue that holds levels[k] around each fall."""
    time = np.arange(0, len(levels) * PERIOD, 0.5e-9)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    value = np.asarray(levels)[np.minimum((time // PERIOD).astype(int), len(levels) - 1)] + offset
    return time, clk, value


def write(path, time, clk, value):
    np.savetxt(path, np.column_stack([time, clk, time, value]))
    return path


def test_ends_read_the_residue_at_each_fall():
    at, values = residue.gain_phase_ends(*record([0.1, -0.2, 0.25, 0.0]))
    assert len(at) == 4
    assert at[1] == pytest.approx(1.5 * PERIOD, abs=1e-9)
    assert values == pytest.approx([0.1, -0.2, 0.25, 0.0])


def test_difference_in_both_orders_and_a_flip_counted_apart():
    reference = np.array([0.0, 0.1, 0.2, -0.1, 0.05, 0.2, -0.25, 0.1])
    other = reference + np.array([0, 0, 0, 0, 0.2e-3, -0.5e-3, 0.6, 0.1e-3])
    assert residue.compare(reference, other) == (pytest.approx(0.5e-3), 1, 4)
    assert residue.compare(other, reference) == (pytest.approx(0.5e-3), 1, 4)


def test_main_prints_mv_and_lsb(tmp_path, capsys):
    levels = [0.0, 0.1, -0.2, 0.3, 0.1, -0.1, 0.2]
    first = write(tmp_path / "a.txt", *record(levels))
    second = write(tmp_path / "b.txt", *record(levels, offset=0.94e-3))
    residue.main([str(first), str(second)])
    out = capsys.readouterr().out
    assert "0.940 mV" in out and "0.100 LSB" in out and "differ: 0" in out


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(OSError):
        residue.read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.8 0\n1e-9 1.8 1e-9\n2e-9 0 2e-9\n")
    with pytest.raises(ValueError):
        residue.read(bad)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1.8 0 0\n2e-9 1.8 2e-9 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(ValueError):
        residue.read(backwards)
    with pytest.raises(ValueError):
        residue.compare([0.1] * 3, [0.1] * 3)
