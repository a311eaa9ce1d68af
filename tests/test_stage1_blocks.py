import math
from pathlib import Path

import numpy as np
import pytest

from oroval import ngspice, stage1_blocks as s1, trim

CASES = Path(__file__).parent / "cases"
NS = 1e-9


# DECK TEMPLATES
def test_fill_replaces_every_token():
    assert s1.fill("v1 a 0 @LEVEL@\nr1 a @NODE@ 1k", {"LEVEL": 0.5, "NODE": "b"}) == "v1 a 0 0.5\nr1 a b 1k"


def test_fill_refuses_a_missing_or_an_unused_value():
    with pytest.raises(ngspice.SimulationError):
        s1.fill("v1 a 0 @LEVEL@ @OTHER@", {"LEVEL": 0.5})
    with pytest.raises(ngspice.SimulationError):
        s1.fill("v1 a 0 @LEVEL@", {"LEVEL": 0.5, "OTHER": 1})


def test_committed_templates_take_exactly_the_values_the_module_gives(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(EXTRACTED + MDAC1)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    decks = []
    monkeypatch.setattr(s1, "run", lambda deck, *args, **kwargs: decks.append(deck) or "")
    with pytest.raises(ngspice.SimulationError, match="was not written"):
        s1.residue_run(tmp_path, 1.8, 8, netlist.read_text(), {})
    with pytest.raises(ngspice.SimulationError, match="was not written"):
        s1.boot_run(tmp_path, 1.8, netlist.read_text(), {})
    assert len(decks) == 2
    assert not any(s1.TOKEN.search(deck) for deck in decks)
    assert "v(xs1.xota_vcmfb)" in decks[0] and "vtrim3 trim3 0 1.8" in decks[0]
    assert decks[1].count("sky130_fd_pr__cap_mim_m3_1") == 5


# NETLIST NAMES
EXTRACTED = """.subckt stage1 VINP VINN OUTP OUTN VDD VSS
X0 xota_fn vgn xota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X1 xota_vcmfb OUTN sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X2 xbootp_top xbootp_gate VDD xbootp_top sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 xbootn_top xbootn_gate VDD xbootn_top sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
SCHEMATIC = """.subckt stage1 VINP VINN OUTP OUTN D1H D1HB D1L D1LB VREFP VREFN VCM TAP3 TAP5 IB
+ P1 P1B P1E P2 P2B P2E P2EB P2D VDD VSS
xbootp VINP TPP T1P P1 P1B VDD VSS boot_switch
xota VGN VGP OUTP OUTN VCM IB P1 P1B P2 P2B P2E P2EB VDD VSS ota1
.ends stage1
"""


def test_inner_nets_follow_the_netlist():
    assert s1.stage1_net(EXTRACTED, "xota.vcmfb") == "xs1.xota_vcmfb"
    assert s1.stage1_net(SCHEMATIC, "xota.vcmfb") == "xs1.xota.vcmfb"
    assert s1.stage1_is_extracted(EXTRACTED)
    assert not s1.stage1_is_extracted(SCHEMATIC)


def test_an_unknown_inner_net_or_a_missing_stage_raises():
    with pytest.raises(ngspice.SimulationError):
        s1.stage1_net(EXTRACTED, "xdac.en")
    with pytest.raises(ngspice.SimulationError):
        s1.stage1_net(".subckt ota1 a b\n.ends\n", "xota.vcmfb")


def test_threshold_deck_restores_the_supply_and_the_flat_names(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.62\n")
    netlist.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for name, value in (("VDD", "1.62"), ("TEMP", "-40"), ("PROCESS", "ss")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    deck = s1.threshold_deck(EXTRACTED, 1.62, 11)
    assert ".param vdd=1.8" not in deck
    assert "xs1.xota." not in deck and "xs1.xbootp." not in deck
    assert "v(xs1.xota_vcmfb)" in deck and "v(xs1.xbootn_gate)" in deck
    lines = deck.splitlines()
    supplies = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    assert lines[supplies[-1]] == ".param vdd=1.62" and lines[-1] == ".end"
    assert supplies[-1] > max(index for index, line in enumerate(lines) if line == ".endc")


def test_threshold_deck_takes_the_parts_trim_code(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.62\n")
    netlist.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for name, value in (("VDD", "1.62"), ("TEMP", "-40"), ("PROCESS", "ss")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    lines = s1.threshold_deck(EXTRACTED, 1.62, 11).splitlines()
    trims = [line for line in lines if line.startswith("vtrim")]
    assert trims == ["vtrim0 trim0 0 1.62", "vtrim1 trim1 0 1.62", "vtrim2 trim2 0 0", "vtrim3 trim3 0 1.62"]
    assert lines.index(trims[0]) < lines.index("* CLOCK")


# STIMULUS
def test_trim_pins_are_lsb_first():
    assert s1.trim_sources(8, 1.8).splitlines() == [
        "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 1.8"]
    assert s1.trim_sources(3, 1.62).splitlines()[:2] == ["vtrim0 trim0 0 1.62", "vtrim1 trim1 0 1.62"]
    with pytest.raises(ngspice.SimulationError):
        s1.trim_sources(16, 1.8)


def pwl(points, at):
    values = [float(value) for value in points.split()]
    return np.interp(at, values[0::2], values[1::2])


def test_each_level_is_held_at_its_own_sample():
    levels = (0.0, -0.58, 0.13, 0.58)
    inp, inn = s1.staircase(levels)
    for k, level in enumerate(levels):
        sample = s1.FIRST_RISE + k * s1.PERIOD
        # from just after the CLK fall before the sample to the sample itself
        for at in (sample - s1.PERIOD / 2 + 4 * NS, sample, sample + s1.PERIOD / 2):
            assert pwl(inp, at) - pwl(inn, at) == pytest.approx(level, abs=1e-12)


# TABLES
def test_a_garbled_table_raises():
    with pytest.raises(ngspice.SimulationError):
        s1.read_table(CASES / "s1_boot_garbled.txt", 4)


def test_a_table_with_other_columns_or_none_at_all_raises(tmp_path):
    path = tmp_path / "table.txt"
    rows = "\n".join(f"{k * 1e-10:e} {k:e} {2 * k:e}" for k in range(20))
    path.write_text(" time v(a) v(b)\n" + rows + "\n")
    time, (a, b) = s1.read_table(path, 2)
    assert b[5] == 10
    with pytest.raises(ngspice.SimulationError):
        s1.read_table(path, 3)
    with pytest.raises(ngspice.SimulationError):
        s1.read_table(tmp_path / "missing.txt", 2)


# EDGES
def test_crossings_interpolate_and_keep_their_direction():
    time = np.arange(0, 10) * NS
    signal = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 0], float)
    assert s1.crossings(time, signal, 1.5) == pytest.approx([2.5 * NS])
    assert s1.crossings(time, signal, 1.5, rising=False) == pytest.approx([5.5 * NS])


def ramp(time, edges, low, high, width=0.1 * NS):
    """A logic waveform from low that steps at each (rise, fall) pair."""
    points_t, points_v = [0.0], [low]
    for rise, fall in edges:
        points_t += [rise - width / 2, rise + width / 2, fall - width / 2, fall + width / 2]
        points_v += [low, high, high, low]
    return np.interp(time, points_t, points_v)


def staircase_waveforms(levels, helds, residues, decisions, vdd=1.8):
    time = np.arange(0, len(levels) * 100 + 20, 0.01) * NS
    starts = [(40 + 100 * k) * NS for k in range(len(levels))]
    clk = ramp(time, [(t, t + 50 * NS) for t in starts], 0, vdd)
    p2 = ramp(time, [(t + 2 * NS, t + 51 * NS) for t in starts], 0, vdd)
    # P2D is a slow ramp, 0.2 vdd at 10.6 ns and half vdd at 11.0 ns after CLK rises
    p2d = ramp(time, [(t + 11 * NS, t + 51 * NS) for t in starts], 0, vdd, width=2 * NS)
    vin = np.select([time < t - 45 * NS for t in starts[1:]] + [True], list(levels))
    residue = np.zeros_like(time)
    for t, held, final in zip(starts, helds, residues):
        residue = np.where((time >= t + 2 * NS) & (time < t + 13 * NS), held, residue)
        residue = np.where((time >= t + 13 * NS) & (time < t + 52 * NS), final, residue)
    high = ramp(time, [(t + 12 * NS, t + 51 * NS) for t, d in zip(starts, decisions) if d == 1], 0, vdd)
    low = ramp(time, [(t + 12 * NS, t + 51 * NS) for t, d in zip(starts, decisions) if d >= 0], 0, vdd)
    valid_high = ramp(time, [(t + 12.0 * NS, t + 51 * NS) for t in starts], 0, vdd)
    valid_low = ramp(time, [(t + 12.5 * NS, t + 51 * NS) for t in starts], 0, vdd)
    common = np.full_like(time, 0.803)
    return time, [clk, p2, p2d, vin, residue, common, high, low, valid_high, valid_low]


def test_samples_read_each_period_at_its_own_edges():
    levels, helds, residues, decisions = (0.3, -0.1, -0.4), (0.301, -0.1005, -0.402), (-0.001, -0.2, -0.2), (1, 0, -1)
    time, columns = staircase_waveforms(levels, helds, residues, decisions)
    rows = s1.stage1_samples(time, columns, 1.8, 3)
    assert [row["input"] for row in rows] == pytest.approx(levels)
    assert [row["held"] for row in rows] == pytest.approx(helds)
    assert [row["residue"] for row in rows] == pytest.approx(residues)
    assert [row["decision"] for row in rows] == list(decisions)
    assert [row["common"] for row in rows] == pytest.approx([0.803] * 3)
    fraction, high, decision = s1.phase_timing(rows)
    # P2 is high from 2 to 51 ns after CLK rises and P2D crosses half supply at 11 ns: 9/49
    assert fraction == pytest.approx(9 / 49, abs=1e-4)
    assert high == pytest.approx(49 * NS, abs=1e-12)
    # the later valid output rises 1.5 ns after P2D
    assert decision == pytest.approx(1.5 * NS, abs=1e-12)


def test_an_upper_decision_without_the_lower_one_raises():
    time, columns = staircase_waveforms((0.3, -0.1), (0.3, -0.1), (0.0, -0.2), (1, 0))
    columns[7] = np.zeros_like(time)
    with pytest.raises(ngspice.SimulationError, match="D1H is high and D1L low"):
        s1.stage1_samples(time, columns, 1.8, 2)


def test_a_missing_valid_output_or_period_raises():
    time, columns = staircase_waveforms((0.3, -0.1), (0.3, -0.1), (0.0, -0.2), (1, 0))
    with pytest.raises(ngspice.SimulationError):
        s1.stage1_samples(time, columns, 1.8, 3)
    columns[9] = np.zeros_like(time)
    with pytest.raises(ngspice.SimulationError, match="lower comparator"):
        s1.stage1_samples(time, columns, 1.8, 2)


def test_phase_timing_refuses_edges_out_of_order():
    row = {"p2_rise": 2 * NS, "p2_fall": 51 * NS, "p2d_rise": 1 * NS, "decided": 12 * NS}
    with pytest.raises(ngspice.SimulationError):
        s1.phase_timing([row])


# START AND DECISIONS
def test_start_must_match_the_last_sample():
    first = {"input": 0.0, "held": 0.0002, "residue": 0.0001}
    s1.check_start(first, {"input": 0.0, "held": 0.0023, "residue": 0.0000})
    with pytest.raises(ngspice.SimulationError):
        s1.check_start(first, {"input": 0.0, "held": 0.0002, "residue": 0.003})
    with pytest.raises(ngspice.SimulationError):
        s1.check_start(first, {"input": 0.13, "held": 0.13, "residue": 0.26})


def test_common_mode_is_checked_at_every_gain_phase():
    rows = [{"common": 0.8 + offset} for offset in (0.002, -0.004, 0.001)]
    s1.check_common_mode(rows)
    for offsets in ((0.027, -0.031), (-0.031, 0.027)):
        with pytest.raises(ngspice.SimulationError, match="-31.0 mV"):
            s1.check_common_mode(rows + [{"common": 0.8 + offset} for offset in offsets])


def test_decisions_are_checked_against_both_thresholds():
    s1.check_decisions([0.17, 0.13, -0.13, -0.17, 0.152], [1, 0, 0, -1, 0], 0.1495, -0.1475)
    with pytest.raises(ngspice.SimulationError):
        s1.check_decisions([0.17], [0], 0.1495, -0.1475)
    with pytest.raises(ngspice.SimulationError):
        s1.check_decisions([-0.13], [-1], 0.1495, -0.1475)


# RESIDUE FIT
LEVELS = np.array([-0.58, 0.13, -0.40, 0.40, -0.17, 0.17, -0.13, 0.58, 0.0])


def residue_law(v, gain=1.9975, step=0.5991, k=0.02):
    d = np.where(v > 0.15, 1, np.where(v < -0.15, -1, 0))
    linear = gain * v - step * d
    return d, linear - k * linear ** 3


def test_residue_fit_known_answer():
    d, r = residue_law(LEVELS)
    gain, step, k, rms = s1.fit_residue(LEVELS, d, r)
    assert gain == pytest.approx(1.9975, abs=1e-6)
    assert step == pytest.approx(0.5991, abs=1e-6)
    assert k == pytest.approx(0.02, abs=1e-5)
    assert rms < 1e-9


def test_residue_fit_keeps_the_sign_of_the_compression():
    d, r = residue_law(LEVELS, k=-0.03)
    assert s1.fit_residue(LEVELS, d, r)[2] == pytest.approx(-0.03, abs=1e-5)


def test_residue_fit_refuses_a_region_with_one_point():
    v = np.array([-0.58, -0.40, -0.17, 0.13, 0.17, 0.40, 0.58])
    d, r = residue_law(v)
    with pytest.raises(ngspice.SimulationError, match="two points"):
        s1.fit_residue(v, d, r)


def test_residue_fit_refuses_a_large_residual_or_garbled_input():
    d, r = residue_law(LEVELS)
    scatter = np.where(np.arange(LEVELS.size) % 2, 5e-3, -5e-3)
    with pytest.raises(ngspice.SimulationError, match="leaves"):
        s1.fit_residue(LEVELS, d, r + scatter)
    with pytest.raises(ngspice.SimulationError):
        s1.fit_residue(LEVELS, d, np.where(LEVELS > 0.5, np.nan, r))
    with pytest.raises(ngspice.SimulationError):
        s1.fit_residue(LEVELS, d * 2, r)
    with pytest.raises(ngspice.SimulationError):
        s1.fit_residue(LEVELS[:-1], d, r)


# HELD OUTPUT
def test_held_gain_leaves_out_a_disturbed_sample():
    v = np.array([-0.58, 0.13, -0.40, 0.40, -0.17, 0.17, -0.13, 0.58, 0.0])
    held = 1.0047 * v
    held[2] *= 1.05
    gain, used = s1.held_gain(v, held)
    assert gain == pytest.approx(1.0047, abs=1e-9)
    assert used == 7


def test_held_gain_needs_agreeing_samples():
    v = np.array([0.13, -0.40, 0.40, -0.17])
    with pytest.raises(ngspice.SimulationError):
        s1.held_gain(v, v * np.array([1.0, 1.1, 0.9, 1.2]))
    with pytest.raises(ngspice.SimulationError):
        s1.held_gain([0.01, 0.02, -0.01], [0.01, 0.02, -0.01])
    with pytest.raises(ngspice.SimulationError):
        s1.held_gain(v, v[:3])


# SAMPLING FIT
FREQUENCY = 4.9e6


def sampling_case(g, tau, cubic, count=12):
    instants = (70 + 100 * np.arange(1, count + 1)) * NS + 0.3 * NS
    def source(at):
        return 0.566 * np.sin(2 * math.pi * FREQUENCY * at + 0.4)
    x = source(instants)
    delayed = source(instants - tau)
    return instants, x, (1 + g) * delayed + cubic * delayed ** 3


def test_sampling_fit_known_answer():
    instants, x, captured = sampling_case(-2e-3, 90e-12, 5e-3)
    g, tau, cubic, error_rms, fit_rms = s1.fit_sampling(instants, x, captured, FREQUENCY)
    assert g == pytest.approx(-2e-3, abs=1e-7)
    assert tau == pytest.approx(90e-12, abs=1e-14)
    assert cubic == pytest.approx(5e-3, abs=1e-6)
    assert fit_rms < 1e-9
    assert error_rms == pytest.approx(np.sqrt(np.mean((captured - x) ** 2)))


def test_sampling_fit_tells_a_lead_from_a_lag():
    instants, x, captured = sampling_case(1e-3, -40e-12, -2e-3)
    g, tau, cubic, *_ = s1.fit_sampling(instants, x, captured, FREQUENCY)
    assert (g, tau, cubic) == (pytest.approx(1e-3, abs=1e-7), pytest.approx(-40e-12, abs=1e-14), pytest.approx(-2e-3, abs=1e-6))


def test_sampling_fit_refuses_a_source_that_is_no_sine():
    instants, x, captured = sampling_case(0, 90e-12, 0)
    with pytest.raises(ngspice.SimulationError):
        s1.fit_sampling(instants, x * (1 + 0.01 * np.arange(x.size)), captured, FREQUENCY)
    with pytest.raises(ngspice.SimulationError):
        s1.fit_sampling(instants[:4], x[:4], captured[:4], FREQUENCY)


def test_boot_samples_weight_the_two_outputs_by_their_capacitance():
    time = np.arange(0, 400, 0.01) * NS
    p1e = ramp(time, [(20 * NS + 100 * NS * k, 68 * NS + 100 * NS * k) for k in range(4)], 0, 1.8)
    source = np.full_like(time, 0.5)
    main, second = np.full_like(time, 0.49), np.full_like(time, 0.46)
    instants, x, captured = s1.boot_samples(time, [p1e, source, main, second], 1.8, (1.0, 3.0), skip=1, count=3)
    assert instants == pytest.approx([168 * NS, 268 * NS, 368 * NS], abs=1e-12)
    # C1 = 1 on the second output, C2 = 3 on the main one
    assert captured == pytest.approx([0.4825] * 3)
    with pytest.raises(ngspice.SimulationError):
        s1.boot_samples(time, [p1e, source, main, second], 1.8, (1.0, 3.0), skip=1, count=4)


MDAC1 = """.subckt mdac1 TPP TPN T1P T1N VGP VGN OUTP OUTN VREFP VREFN VCM A AB B BB M P1E P2 P2B VDD VSS
XC1Pa VGP T1P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC1Pb VGP T1P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2Pa VGP TPP sky130_fd_pr__cap_mim_m3_1 W=7.5 L=6.9 MF=2 m=1
XC1N VGN T1N sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=2
XC2N VGN TPN sky130_fd_pr__cap_mim_m3_1 W=7.5 L=6.9 MF=1 m=2
XMBOTP VGP P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5.0 nf=1
.ends
"""


def test_sampling_units_come_from_mdac1():
    units = s1.sampling_units(MDAC1)
    assert units["P", "C1"] == [(6.9, 6.9, 1), (6.9, 6.9, 1)]
    assert units["P", "C2"] == [(7.5, 6.9, 2)]
    assert units["N", "C1"] == [(6.9, 6.9, 2)]
    lines = s1.load_lines(units).splitlines()
    assert "xc2p0 vcm tpp sky130_fd_pr__cap_mim_m3_1 W=7.5 L=6.9 MF=2 m=1" in lines
    assert s1.capacitance(units["P", "C2"]) > s1.capacitance(units["P", "C1"])


def test_sampling_units_refuse_an_mdac1_without_c2():
    with pytest.raises(ngspice.SimulationError):
        s1.sampling_units("\n".join(line for line in MDAC1.splitlines() if not line.startswith("XC2N")))


# TRIM BISECTION
def current_starved(code):
    return 100 * (0.3 + 92.0 / (3 + code)) / 48.0


@pytest.mark.parametrize("scale, expected", [(1, 8), (2, 15), (0.5, 2), (0.1, 0)])
def test_bisection_agrees_with_the_full_search(scale, expected):
    calls = []

    def delay_of(code):
        calls.append(code)
        return scale * current_starved(code)

    code, table = s1.bisect_trim(delay_of)
    assert code == expected == trim.pick({c: scale * current_starved(c) for c in trim.CODES})
    assert len(calls) <= 5 and len(set(calls)) == len(calls)
    assert set(table) == set(calls)


def test_bisection_picks_the_nearer_side_in_both_orders():
    # codes 6 and 7 straddle 18 %, once with 6 nearer and once with 7 nearer
    base = {code: 40 - 2 * code if code < 6 else 10 - 0.5 * code for code in trim.CODES}
    near_low = base | {6: 18.4, 7: 16.0}
    near_high = base | {6: 20.0, 7: 17.6}
    assert s1.bisect_trim(near_low.get)[0] == 6
    assert s1.bisect_trim(near_high.get)[0] == 7


def test_bisection_refuses_a_delay_that_rises_with_the_code():
    with pytest.raises(ngspice.SimulationError, match="does not fall"):
        s1.bisect_trim(lambda code: 10 + code)


# THRESHOLDS
def test_thresholds_add_each_error_to_its_ideal_level():
    upper, lower = s1.thresholds((CASES / "s1_threshold.log").read_text())
    # upper_error_mv = -0.49975 and lower_error_mv = +2.49875 in the log
    assert upper == pytest.approx(0.150 - 0.00049975, abs=1e-12)
    assert lower == pytest.approx(-0.150 + 0.00249875, abs=1e-12)


def test_a_void_or_missing_threshold_raises():
    with pytest.raises(ngspice.SimulationError, match="bracket"):
        s1.thresholds((CASES / "s1_threshold_void.log").read_text())
    with pytest.raises(ngspice.SimulationError):
        s1.thresholds("upper_error_mv = 1.0\n")
