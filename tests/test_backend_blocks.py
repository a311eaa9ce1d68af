import math
import re
from pathlib import Path

import numpy as np
import pytest

from oroval import backend_blocks as bb, ngspice

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "bb_cells.spice").read_text()
NS = 1e-9


# NETLIST
def test_cells_are_told_extracted_or_schematic():
    kinds = bb.cell_kinds(CELLS)
    assert kinds["ota1"] == "extracted"
    assert kinds["ota2"] == "schematic" and kinds["mdac1"] == "schematic"
    with pytest.raises(ngspice.SimulationError):
        bb.kind_of(kinds, "stage1")


def test_the_main_boot_device_is_found_by_its_terminals():
    text = bb.device_text(CELLS, "boot_switch", ("VIN", "GATE", "VOUT"))
    assert text.startswith("sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2")
    assert bb.device_text(CELLS, "boot_switch", ("vin", "gate", "vout1")).split()[2] == "w=2"
    with pytest.raises(ngspice.SimulationError):
        bb.device_text(CELLS, "boot_switch", ("VIN", "GATE", "TOP"))
    with pytest.raises(ngspice.SimulationError):
        bb.device_text(CELLS, "delay_cell", ("IN", "IB", "OUT"))


def test_mdac_units_are_grouped_by_capacitor_and_side_in_either_plate_order():
    units = bb.capacitor_units(CELLS, "mdac1")
    assert {key: len(found) for key, found in units.items()} == {
        ("c1", "p"): 2, ("c1", "n"): 2, ("c2", "p"): 2, ("c2", "n"): 2}
    assert units["c2", "p"][1] == "W=6.9 L=6.9 MF=1 m=1"
    assert all(len(found) == 1 for found in bb.capacitor_units(CELLS, "mdac2").values())


def test_an_mdac_without_a_capacitor_raises():
    broken = CELLS.replace("XC2N VGN T2N", "XC2N VGN T9N")
    with pytest.raises(ngspice.SimulationError, match="C2"):
        bb.capacitor_units(broken, "mdac2")


# DECKS
def test_control_block_is_replaced_once():
    deck = "* t\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert bb.replace_control(deck, ".control\nac dec 1 1 10\n.endc") == "* t\nv1 a 0 1\n.control\nac dec 1 1 10\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        bb.replace_control("* t\nv1 a 0 1\n.end\n", ".control\n.endc")
    with pytest.raises(ngspice.SimulationError):
        bb.replace_control(deck + deck, ".control\n.endc")


def test_staircase_steps_both_sides_about_vcm():
    inp, inn = bb.staircase([0.0, 0.2, -0.4], [10 * NS, 20 * NS], edge=1 * NS)
    assert inp.split() == ["0", "0.8", "1e-08", "0.8", "1.1e-08", "0.9", "2e-08", "0.9", "2.1e-08", "0.6"]
    assert inn.split()[-1] == "1" and inn.split()[5] == "0.7"
    with pytest.raises(ngspice.SimulationError):
        bb.staircase([0.0, 0.2, -0.4], [20 * NS, 10 * NS])
    with pytest.raises(ngspice.SimulationError):
        bb.staircase([0.0, 0.2], [10 * NS, 20 * NS])


def test_mismatch_header_switches_mismatch_on_with_a_fixed_seed():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n"
    private = bb.mismatch_header(header, seed=7)
    assert ".param MC_MM_SWITCH=1\n" in private and ".param MC_PR_SWITCH=0" in private
    assert ".option seed=7 reltol=1e-4" in private
    with pytest.raises(ngspice.SimulationError):
        bb.mismatch_header(".option seed=1\n")
    with pytest.raises(ngspice.SimulationError):
        bb.mismatch_header(".param MC_MM_SWITCH=0\n")


def test_templates_take_exactly_the_values_the_module_gives(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist.write_text(CELLS)
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("VDD", "1.8"), ("TEMP", "27"), ("PROCESS", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    decks = {}
    monkeypatch.setattr(bb, "run", lambda deck, folder, name, account, **kwargs: decks.setdefault(name, deck) and "")
    for call in (lambda: bb.residue_run(tmp_path, 1.8, {}),
                 lambda: bb.noise_run(tmp_path, CELLS, 1.6, 1e9, 1e9, {}),
                 lambda: bb.mismatch_run(tmp_path, CELLS, {}),
                 lambda: bb.offset_run(tmp_path, 1.8, {}),
                 lambda: bb.threshold_run(tmp_path, 1.8, {}),
                 lambda: bb.loop_run(tmp_path, {}, "ota2", bb.cell_kinds(CELLS))):
        with pytest.raises(ngspice.SimulationError):
            call()
    assert set(decks) == {"bb_residue", "bb_noise", "bb_mismatch", "bb_offset", "bb_thresholds", "bb_ota2_loop"}
    for deck in decks.values():
        assert not re.search(r"@[A-Z0-9_]+@", deck) and ".include build/xschem" not in deck
    assert str(tmp_path / f"bb_mismatch_seed{bb.SEED}.spice") in decks["bb_mismatch"]
    assert str(tmp_path / f"bb_mismatch_seed{bb.SEED + 1}.spice") in decks["bb_offset"]
    assert str(header) not in decks["bb_offset"]
    assert decks["bb_mismatch"].count("sky130_fd_pr__cap_mim_m3_1") == bb.CAPACITOR_DRAWS * 12
    assert decks["bb_mismatch"].count(" ref_ladder") == bb.LADDER_DRAWS
    assert decks["bb_offset"].count("vdd vss comparator") == bb.COMPARATOR_DRAWS
    assert "sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2" in decks["bb_noise"]
    assert "meas ac crossing_hz" in decks["bb_ota2_loop"] and "cm_phase_margin_deg" not in decks["bb_ota2_loop"]


# LOOP FIGURES
def test_loop_figures_from_decibels_and_the_crossing():
    figures = bb.loop_figures(60.0, 54.0, 250e6, 100e6)
    assert figures["a0"] == pytest.approx(1000)
    assert figures["beta"] == pytest.approx(0.50119, rel=1e-4)
    assert figures["tau_s"] == pytest.approx(1.59155e-9, rel=1e-4)
    assert figures["gbw_hz"] == 250e6


def test_loop_figures_out_of_order_or_missing_raise():
    with pytest.raises(ngspice.SimulationError):
        bb.loop_figures(54.0, 60.0, 250e6, 100e6)
    with pytest.raises(ngspice.SimulationError):
        bb.loop_figures(60.0, 54.0, 250e6, float("nan"))
    with pytest.raises(ngspice.SimulationError):
        bb.time_constant(0.0)


# NOISE
def test_instance_noise_sums_only_the_devices_of_the_instance():
    section = bb.log_section((CASES / "bb_noise_summary.txt").read_text(),
                             "contributions of ota1 network", "contributions of ota2 network")
    expected = 5.2930364384e-05 ** 2 + 1.6866395872e-07 ** 2
    assert bb.instance_noise_power(section, "xa1") == pytest.approx(expected, rel=1e-9)
    assert bb.instance_noise_power(section, "x1mdac") == pytest.approx(2.5496541349e-05 ** 2, rel=1e-9)
    with pytest.raises(ngspice.SimulationError):
        bb.instance_noise_power(section, "xa2")


def test_a_garbled_or_missing_noise_summary_raises():
    with pytest.raises(ngspice.SimulationError):
        bb.log_section("contributions of ota1 network\n", "contributions of ota1 network", "end of contributions")
    with pytest.raises(ngspice.SimulationError):
        bb.instance_noise_power("onoise_total.m.xa1.x1.m = nan\n", "xa1")
    with pytest.raises(ngspice.SimulationError):
        bb.instance_noise_power("onoise_total = 1e-4\n", "xa1")


def test_ktc_ratio_against_two_kt_over_c():
    two_ktc = 2 * bb.BOLTZMANN * 300.15 / 1e-12
    assert bb.ktc_ratio(two_ktc, 1e-12, 27.0) == pytest.approx(1.0)
    assert bb.ktc_ratio(two_ktc, 2e-12, 27.0) == pytest.approx(2.0)
    with pytest.raises(ngspice.SimulationError):
        bb.ktc_ratio(two_ktc, 0.0, 27.0)


# STATISTICS
def test_ratio_sigma_is_that_of_the_mean_of_both_sides():
    rng = np.random.default_rng(3)
    c2 = np.full(2000, 200e-15)
    c1p = 200e-15 * (1 + 1e-3 * rng.standard_normal(2000))
    c1n = 200e-15 * (1 + 1e-3 * rng.standard_normal(2000))
    sigma, mean = bb.ratio_sigma(c1p, c2, c1n, c2)
    assert sigma == pytest.approx(1e-3 / math.sqrt(2), rel=0.05)
    assert mean == pytest.approx(1.0, abs=1e-4)
    swapped, inverse = bb.ratio_sigma(c2, c1p, c2, c1n)
    assert swapped == pytest.approx(sigma, rel=0.02)
    assert bb.ratio_sigma(1.01 * c1p, c2, 1.01 * c1n, c2)[1] == pytest.approx(1.01, abs=1e-4)


def test_ratio_sigma_refuses_garbled_draws():
    with pytest.raises(ngspice.SimulationError):
        bb.ratio_sigma([1, 2, 3], [1, 2, 3], [1, 2], [1, 2])
    with pytest.raises(ngspice.SimulationError):
        bb.ratio_sigma([1, 2, float("nan")], [1, 2, 3], [1, 2, 3], [1, 2, 3])
    with pytest.raises(ngspice.SimulationError):
        bb.ratio_sigma([1, 2, 0], [1, 2, 3], [1, 2, 3], [1, 2, 3])


def test_quantized_sigma_takes_the_grid_off():
    rng = np.random.default_rng(5)
    step = 6e-3
    values = 0.150 + 7e-3 * rng.standard_normal(20000)
    grid = 0.150 + step * (np.floor((values - 0.150) / step) + 0.5)
    assert np.std(grid, ddof=1) > 7.1e-3
    assert bb.quantized_sigma(grid, step) == pytest.approx(7e-3, rel=0.02)
    with pytest.raises(ngspice.SimulationError):
        bb.quantized_sigma([0.15, 0.15, 0.15], step)
    with pytest.raises(ngspice.SimulationError):
        bb.quantized_sigma([0.15, 0.16], step)


# DECISIONS
def test_decisions_read_high_and_low_and_refuse_a_level_between():
    time = np.array([0, 1, 2, 3]) * NS
    output = np.array([0.0, 1.8, 1.8, 0.9])
    assert list(bb.decisions_at(time, output, [0.0, 1.5 * NS], 1.8)) == [False, True]
    with pytest.raises(ngspice.SimulationError):
        bb.decisions_at(time, output, [3 * NS], 1.8)


def test_flip_threshold_lies_between_the_last_low_and_the_first_high():
    levels = [0.10, 0.11, 0.12, 0.13, 0.14]
    assert bb.flip_threshold(levels, [False, False, True, True, True]) == pytest.approx(0.115)
    assert bb.flip_threshold(levels, [False, False, False, False, True]) == pytest.approx(0.135)
    for decisions in ([True] * 5, [False] * 5, [False, True, False, True, True]):
        with pytest.raises(ngspice.SimulationError):
            bb.flip_threshold(levels, decisions)
    with pytest.raises(ngspice.SimulationError):
        bb.flip_threshold(levels[::-1], [False, False, True, True, True])


def clock(time, first, high=50 * NS, vdd=1.8):
    phase = (time - first) % (100 * NS)
    return np.where((time >= first) & (phase < high), vdd, 0.0)


def test_latches_give_the_rises_and_a_read_before_each_fall():
    time = np.arange(0, 400 * NS, 0.1 * NS)
    rises, reads = bb.latches(time, clock(time, 50 * NS), 1.8, 3)
    assert rises / NS == pytest.approx([49.95, 149.95, 249.95], abs=1e-6)
    assert reads / NS == pytest.approx([98.95, 198.95, 298.95], abs=1e-6)
    with pytest.raises(ngspice.SimulationError):
        bb.latches(time, clock(time, 50 * NS), 1.8, 5)


# BACK-END SAMPLES
def backend_record(levels, decisions, gain=2.0, step=0.6, common=0.8):
    """CLK rises at 100 ns + k periods; the stage samples levels[k] while CLK is high and shows
    gain v - step D with its decisions until the next rise."""
    time = np.arange(0, (len(levels) + 2) * 100 * NS, 0.5 * NS)
    clk = clock(time, 100 * NS)
    index = np.clip(((time - 100 * NS) // (100 * NS)).astype(int), 0, len(levels) - 1)
    held = np.clip(((time - 150 * NS) // (100 * NS)).astype(int), -1, len(levels) - 1)
    vin = np.asarray(levels)[index]
    d = np.where(held >= 0, np.asarray(decisions)[np.maximum(held, 0)], 0)
    residue = np.where(held >= 0, gain * np.asarray(levels)[np.maximum(held, 0)] - step * d, 0.0)
    dh = np.where(d > 0, 1.8, 0.0)
    dl = np.where(d >= 0, 1.8, 0.0)
    return time, [clk, vin, residue, np.full_like(time, common), dh, dl]


def test_backend_samples_read_input_residue_and_decision_of_each_period():
    levels, decisions = [0.3, -0.4, 0.05], [1, -1, 0]
    rows = bb.backend_samples(*backend_record(levels, decisions), 1.8, 3)
    assert [row["input"] for row in rows] == pytest.approx(levels)
    assert [row["decision"] for row in rows] == decisions
    assert [row["residue"] for row in rows] == pytest.approx([0.0, -0.2, 0.1])
    with pytest.raises(ngspice.SimulationError):
        bb.backend_samples(*backend_record(levels, decisions), 1.8, 5)


def test_backend_samples_refuse_high_without_low():
    time, columns = backend_record([0.3, -0.4, 0.05], [1, -1, 0])
    columns[5] = np.zeros_like(time)
    with pytest.raises(ngspice.SimulationError, match="DH is high and DL low"):
        bb.backend_samples(time, columns, 1.8, 3)


def test_start_and_common_mode_checks():
    first = {"input": 0.0, "residue": 1e-4, "common": 0.83}
    bb.check_start(first, {"input": 0.0, "residue": 3e-4})
    with pytest.raises(ngspice.SimulationError):
        bb.check_start(first, {"input": 0.0, "residue": 2e-3})
    with pytest.raises(ngspice.SimulationError):
        bb.check_start(first, {"input": 0.1, "residue": 1e-4})
    bb.check_common_mode([{"common": 1.0}, first])
    with pytest.raises(ngspice.SimulationError):
        bb.check_common_mode([first, {"common": 0.9}])


def test_residue_fit_of_the_back_end_finds_gain_step_and_compression():
    v = np.array([0.0, -0.58, 0.40, -0.22, 0.22, -0.40, 0.58, -0.10, 0.10])
    d = np.where(v > 0.15, 1, np.where(v < -0.15, -1, 0))
    linear = 1.997 * v - 0.5991 * d
    gain, step, compression, rms = bb.fit_residue(v, d, linear - 0.004 * linear ** 3)
    assert (gain, step, compression) == pytest.approx((1.997, 0.5991, 0.004), rel=1e-6)
    gain, step, _, _ = bb.fit_residue(v, -d, -1.997 * v - 0.5991 * d)
    assert gain == pytest.approx(-1.997) and step == pytest.approx(-0.5991)
    with pytest.raises(ngspice.SimulationError):
        bb.fit_residue(v[:4], d[:4], linear[:4])


# THRESHOLD WINDOWS
def test_windows_hold_a_lead_then_one_window_per_threshold_moved_towards_zero():
    windows = ((-0.15, 5), (0.0, 3), (0.3, 5))
    levels = np.asarray(bb.window_levels(windows, 16, 0.04, offset=0.001))
    assert len(levels) == 16 and levels[0] == levels[1] and levels[-1] == levels[-3]
    parts = bb.window_slices(windows)
    assert [(part.start, part.stop) for part in parts] == [(1, 6), (6, 9), (9, 14)]
    for (nominal, _), part in zip(windows, parts):
        assert np.diff(levels[part]) == pytest.approx(bb.WINDOW_STEP)
        moved = nominal - math.copysign(0.04, nominal) if nominal else 0.0
        assert np.mean(levels[part]) == pytest.approx(moved + 0.001)
    with pytest.raises(ngspice.SimulationError):
        bb.window_levels(windows, 12, 0.04)
