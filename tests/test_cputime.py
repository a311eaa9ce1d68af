import pytest

from oroval import cputime


def write_run(folder, *times):
    folder.mkdir(parents=True)
    for index, value in enumerate(times):
        (folder / f"part{index}.log").write_text(f"Doing analysis\nTotal analysis time (seconds) = {value}\nStack = 0 bytes.\n")


def test_sums_every_log_of_a_run(tmp_path):
    write_run(tmp_path / "adc_record" / "tt", 60.5, 2.25)
    assert cputime.table(tmp_path) == [("adc_record", "tt", pytest.approx(62.75))]


def test_run_without_a_figure_says_so(tmp_path):
    (tmp_path / "ota1_loop" / "tt").mkdir(parents=True)
    (tmp_path / "ota1_loop" / "tt" / "run.log").write_text("Total elapsed time (seconds) = 3\n")
    assert cputime.table(tmp_path) == [("ota1_loop", "tt", None)]


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cputime.table(tmp_path)
