import pytest

from oroval import ngspice, samples


def write_sample(root, corner, number, upper, lower):
    folder = root / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"upper_error_mv = {upper}\nlower_error_mv = {lower}\n")


def test_mean_and_sigma_per_figure(tmp_path):
    for number, (upper, lower) in enumerate([(1.0, -4.0), (3.0, 2.0), (5.0, -1.0)], 1):
        write_sample(tmp_path, "tt", number, upper, lower)
    found = samples.summary(tmp_path, ["upper_error_mv", "lower_error_mv"])
    assert found[("tt", "upper_error_mv")] == pytest.approx((3, 3.0, 2.0))
    assert found[("tt", "lower_error_mv")] == pytest.approx((3, -1.0, 3.0))


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.0, 2.0)
    with pytest.raises(ngspice.SimulationError):
        samples.summary(tmp_path, ["upper_error_mv", "offset_mv"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        samples.summary(tmp_path, ["upper_error_mv"])
