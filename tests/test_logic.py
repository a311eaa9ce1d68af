import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from oroval import logic, model, ngspice, vectors

ROOT = ngspice.ROOT


# VECTORS
@pytest.fixture(scope="module")
def built():
    return vectors.build()


def test_at_least_a_thousand_vectors_of_every_kind(built):
    assert len(built.code) >= 1000
    assert set(built.kind) == {"ramp", "sine", "over-range", "random"}


def test_arrivals_cover_their_windows(built):
    for column, group in enumerate(vectors.GROUPS):
        low, high, _ = vectors.WINDOWS_PS[group]
        times = built.arrival_ps[:, column]
        assert times.min() == low and times.max() == high
        assert np.all((times >= low) & (times <= high))
    # D1 resolves late in its window, the others early
    assert built.arrival_ps[:, 0].mean() > 3 * built.arrival_ps[:, 1].mean()


def test_expected_codes_are_the_models_sum(built):
    high = [built.bits[:, 2 * stage] for stage in range(model.STAGES)]
    low = [built.bits[:, 2 * stage + 1] for stage in range(model.STAGES)]
    flash = [built.bits[:, 12 + bit] for bit in range(3)]
    assert np.array_equal(model.correct(high, low, flash), built.code)
    over = np.array([kind == "over-range" for kind in built.kind])
    assert set(built.code[over]) == {0, 255}


def test_redundancy_is_exercised(built):
    # A drawn offset moves stage-1 decisions away from the ideal ones while the codes stay near the ramp.
    ramp = np.array([kind == "ramp" for kind in built.kind])
    x = np.linspace(-0.6, 0.6, ramp.sum())
    ideal_high = (x > 0.15).astype(int)
    assert np.any(built.bits[ramp, 0] != ideal_high)


def test_vector_file_round_trip(tmp_path, built):
    vectors.write(built, tmp_path / "vectors.txt")
    lines = (tmp_path / "vectors.txt").read_text().splitlines()
    assert lines[0].startswith("#") and int(lines[1]) == len(built.code)
    first = list(map(int, lines[2].split()))
    assert first[:15] == list(built.bits[0]) and first[15:22] == list(built.arrival_ps[0])
    assert first[22] == built.code[0]


# PRINTED FIGURES
def test_figures_read_the_bench_lines():
    text = "FAIL vector 3: DOUT=11, expected 19\nvectors = 2176\nfailures = 695\n"
    assert logic.figures(text, ("vectors", "failures")) == {"vectors": 2176, "failures": 695}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="failures"):
        logic.figures("vectors = 2176\n", ("vectors", "failures"))


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError, match="failures"):
        logic.figures("vectors = 2176\nfailures = many\n", ("vectors", "failures"))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures("failures = 0\nfailures = 3\n", ("failures",))


# BENCHES ON THE RTL
def test_bench_passes_the_rtl_and_catches_a_misaligned_stage(tmp_path):
    clean = logic.figures(logic.simulate("bench", tmp_path / "clean"), logic.FIGURES["bench"])
    assert clean["failures"] == 0 and clean["vectors"] == len(vectors.build().code)

    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/stage4_tap.patch")], cwd=copy, check=True)
    broken = logic.figures(logic.simulate("bench", tmp_path / "broken", root=copy), logic.FIGURES["bench"])
    assert broken["failures"] > 100


def test_reset_test_sees_an_output_register_left_out_of_reset(tmp_path):
    clean = logic.figures(logic.simulate("reset", tmp_path / "clean"), logic.FIGURES["reset"])
    assert clean == {"unknown_outputs": 0, "valid_during_reset": 0}

    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    top = copy / "rtl" / "adc_digital.sv"
    text = top.read_text()
    assert "            DOUT   <= '0;\n" in text
    top.write_text(text.replace("            DOUT   <= '0;\n", ""))
    broken = logic.figures(logic.simulate("reset", tmp_path / "broken", root=copy), logic.FIGURES["reset"])
    assert broken["unknown_outputs"] == 8
