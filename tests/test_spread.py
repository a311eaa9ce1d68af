import pytest

from oroval import ngspice, spread


def write_point(root, name, trimmed, untrimmed, code=8):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"search at 1.8 V and 27 C, process ss\n  code  0: pin 50.00 %\n"
                                        f"delay_pct = {trimmed}\ncode = {code}\nuntrimmed_pct = {untrimmed}\n")


def test_least_and_greatest_of_each_corner(tmp_path):
    write_point(tmp_path, "ss_cold_temp_-40_vdd_1.62", 20.1, 25.0, code=6)
    write_point(tmp_path, "ss_cold_temp_105_vdd_1.98", 17.2, 19.5, code=6)
    write_point(tmp_path, "ff_hot_temp_-40_vdd_1.62", 18.4, 16.0, code=9)
    write_point(tmp_path, "ff_hot_temp_105_vdd_1.98", 15.3, 15.0, code=9)
    found = spread.summary(tmp_path)
    assert found["ss_cold"]["trimmed"] == pytest.approx((17.2, 20.1))
    assert found["ss_cold"]["untrimmed"] == pytest.approx((19.5, 25.0))
    assert found["ff_hot"]["trimmed"] == pytest.approx((15.3, 18.4))
    assert found["ff_hot"]["untrimmed"] == pytest.approx((15.0, 16.0))
    assert found["ss_cold"]["points"] == 2 and found["ss_cold"]["codes"] == [6]


def test_unequal_values_in_both_orders(tmp_path):
    # the greatest trimmed figure sits in the first folder for one corner and in the last for the other
    write_point(tmp_path / "a", "tt_temp_-40_vdd_1.62", 21.0, 12.0)
    write_point(tmp_path / "a", "tt_temp_105_vdd_1.98", 14.0, 22.0)
    write_point(tmp_path / "b", "tt_temp_-40_vdd_1.62", 14.0, 22.0)
    write_point(tmp_path / "b", "tt_temp_105_vdd_1.98", 21.0, 12.0)
    for order in ("a", "b"):
        found = spread.summary(tmp_path / order)["tt"]
        assert found["trimmed"] == pytest.approx((14.0, 21.0))
        assert found["untrimmed"] == pytest.approx((12.0, 22.0))


def test_corner_names_with_underscores():
    assert spread.corner_of("ss_cold_temp_-40_vdd_1.62") == "ss_cold"
    assert spread.corner_of("ff_hot_vdd_1.98_temp_105") == "ff_hot"


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt_temp_27_vdd_1.8"
    folder.mkdir()
    (folder / "command.log").write_text("delay_pct = 18.0\ncode = 8\n")
    with pytest.raises(ngspice.SimulationError):
        spread.summary(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_point(tmp_path, "tt_temp_27_vdd_1.8", "nan", 18.0)
    with pytest.raises(ngspice.SimulationError):
        spread.summary(tmp_path)


def test_missing_log_fails(tmp_path):
    write_point(tmp_path, "tt_temp_27_vdd_1.8", 18.0, 18.0)
    (tmp_path / "tt_temp_-40_vdd_1.62").mkdir()
    with pytest.raises(FileNotFoundError):
        spread.summary(tmp_path)


def test_no_points_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spread.summary(tmp_path)
