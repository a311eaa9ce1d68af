import pytest

from oroval import ngspice, trim


def table_from_delay(delay_ns, high_ns=48.0):
    """Delay in percent of the gain phase for every code, from a delay law in ns."""
    return {code: 100 * delay_ns(code) / high_ns for code in trim.CODES}


def current_starved(code):
    # 0.3 ns of gates plus a ramp inversely proportional to 3 uA + 1 uA per code step
    return 0.3 + 92.0 / (3 + code)


def test_known_table_picks_the_code_nearest_18_percent():
    table = table_from_delay(current_starved)
    # code 8 gives 0.3 + 92/11 = 8.66 ns, which is 18.05 % of 48 ns, and codes 7 and 9 give 19.8 and 16.6 %
    assert table[8] == pytest.approx(18.05, abs=0.01)
    assert trim.pick(table) == 8


def test_factor_of_two_moves_the_pick():
    # twice the delay would need 3 + code near 23, past the last code, so 15 is the nearest
    assert trim.pick(table_from_delay(lambda code: 2 * current_starved(code))) == 15
    # half the delay: code 2 gives 19.5 % and code 3 16.3 %
    assert trim.pick(table_from_delay(lambda code: current_starved(code) / 2)) == 2


def test_delay_share_known_answer():
    # P2 high from 11.2 ns to 60.0 ns, P2D rising 8.784 ns after P2: 18 % of 48.8 ns
    assert trim.delay_pct(11.2e-9, 60.0e-9, 19.984e-9) == pytest.approx(18.0, abs=1e-9)


def test_delay_share_catches_a_swapped_edge_or_sign():
    # P2D taken against P2's fall, or P2D ahead of P2, is no delay inside the gain phase
    with pytest.raises(ngspice.SimulationError):
        trim.delay_pct(60.0e-9, 11.2e-9, 19.984e-9)
    with pytest.raises(ngspice.SimulationError):
        trim.delay_pct(11.2e-9, 60.0e-9, 3.0e-9)
    with pytest.raises(ngspice.SimulationError):
        trim.delay_pct(11.2e-9, 60.0e-9, 61.0e-9)


def test_nearest_wins_in_both_orders():
    base = {code: 50.0 for code in trim.CODES}
    low_then_high = base | {4: 17.0, 5: 18.5}
    high_then_low = base | {4: 18.5, 5: 17.0}
    assert trim.pick(low_then_high) == 5
    assert trim.pick(high_then_low) == 4


def test_a_tie_takes_the_lower_code():
    table = {code: 50.0 for code in trim.CODES} | {6: 17.5, 9: 18.5}
    assert trim.pick(table) == 6


def test_a_missing_code_raises():
    table = table_from_delay(current_starved)
    del table[11]
    with pytest.raises(ValueError):
        trim.pick(table)


def test_a_not_a_number_raises():
    table = table_from_delay(current_starved) | {3: float("nan")}
    with pytest.raises(ValueError):
        trim.pick(table)


def log_with(shares, high_ns=48.0, rise_ns=11.0):
    """A log as the deck writes it, with each code's delay given in percent."""
    lines = []
    for code, share in shares.items():
        lines += [f"p2_rise_code{code} = {rise_ns * 1e-9:e}", f"p2_fall_code{code} = {(rise_ns + high_ns) * 1e-9:e}",
                  f"p2d_rise_code{code} = {(rise_ns + high_ns * share / 100) * 1e-9:e}"]
    return "\n".join(lines) + "\n"


def test_log_is_read_for_every_code():
    shares = {code: 10.0 + code for code in trim.CODES}
    table = trim.delays(log_with(shares), trim.CODES)
    assert table == pytest.approx(shares, abs=1e-4)


def test_log_missing_a_code_raises():
    shares = {code: 10.0 + code for code in trim.CODES if code != 7}
    with pytest.raises(ngspice.SimulationError):
        trim.delays(log_with(shares), trim.CODES)


def test_garbled_log_raises():
    log = log_with({code: 10.0 + code for code in trim.CODES})
    garbled = "\n".join("p2d_rise_code4 = nan" if line.startswith("p2d_rise_code4 ") else line for line in log.split("\n"))
    with pytest.raises(ngspice.SimulationError):
        trim.delays(garbled, trim.CODES)


def test_delay_outside_the_gain_phase_raises():
    shares = {code: 10.0 + code for code in trim.CODES}
    shares[0] = 130.0
    with pytest.raises(ngspice.SimulationError):
        trim.delays(log_with(shares), trim.CODES)


def test_empty_log_raises():
    with pytest.raises(ngspice.SimulationError):
        trim.delays("", trim.CODES)
