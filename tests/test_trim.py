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


def log_with(shares, high_ns=48.0, rise_ns=11.0, pin_shares=None, pin_high_ns=48.2, lag_ns=0.4):
    """A log as the deck writes it, each code's delay given in percent, inside and on the pin."""
    pin_shares = shares if pin_shares is None else pin_shares
    second = rise_ns + 100.0
    lines = []
    for code, share in shares.items():
        times = {
            "p2_rise": second, "p2_fall": second + high_ns, "p2d_rise": second + high_ns * share / 100,
            "phase_rise": rise_ns + lag_ns, "phase_fall": rise_ns + lag_ns + pin_high_ns,
            "window_rise": second + lag_ns, "window_fall": second + lag_ns + pin_high_ns * pin_shares[code] / 100,
        }
        lines += [f"{edge}_code{code} = {time * 1e-9:e}" for edge, time in times.items()]
    return "\n".join(lines) + "\n"


def test_log_is_read_for_every_code():
    shares = {code: 10.0 + code for code in trim.CODES}
    table = trim.delays(log_with(shares), trim.CODES)
    assert table == pytest.approx(shares, abs=1e-4)


def test_log_gives_the_pin_figure_apart_from_the_internal_one():
    shares = {code: 10.0 + code for code in trim.CODES}
    pin = {code: 30.0 - code for code in trim.CODES}
    found = trim.readings(log_with(shares, pin_shares=pin), trim.CODES)
    assert {code: reading.pin_pct for code, reading in found.items()} == pytest.approx(pin, abs=1e-4)
    assert {code: reading.internal_pct for code, reading in found.items()} == pytest.approx(shares, abs=1e-4)


def test_log_missing_a_code_raises():
    shares = {code: 10.0 + code for code in trim.CODES if code != 7}
    with pytest.raises(ngspice.SimulationError):
        trim.delays(log_with(shares), trim.CODES)


def test_log_missing_a_pin_edge_raises():
    log = log_with({code: 10.0 + code for code in trim.CODES})
    cut = "\n".join(line for line in log.split("\n") if not line.startswith("window_fall_code5 "))
    with pytest.raises(ngspice.SimulationError):
        trim.readings(cut, trim.CODES)


def test_garbled_log_raises():
    log = log_with({code: 10.0 + code for code in trim.CODES})
    for edge in ("p2d_rise_code4", "phase_fall_code4"):
        garbled = "\n".join(f"{edge} = nan" if line.startswith(edge + " ") else line for line in log.split("\n"))
        with pytest.raises(ngspice.SimulationError):
            trim.readings(garbled, trim.CODES)


def test_delay_outside_the_gain_phase_raises():
    shares = {code: 10.0 + code for code in trim.CODES}
    shares[0] = 130.0
    with pytest.raises(ngspice.SimulationError):
        trim.delays(log_with(shares), trim.CODES)


def test_empty_log_raises():
    with pytest.raises(ngspice.SimulationError):
        trim.delays("", trim.CODES)


# PIN FIGURE
def test_pin_ratio_known_answer():
    # P2 on the pin from 12.6 to 61.4 ns (48.8 ns), then a window of 8.784 ns: 18 %
    assert trim.pin_pct(12.6e-9, 61.4e-9, 112.6e-9, 121.384e-9) == pytest.approx(18.0, abs=1e-9)
    # divided by CLK's 50 ns instead, the same window would read 17.57 %
    assert trim.pin_pct(12.6e-9, 62.6e-9, 112.6e-9, 121.384e-9) == pytest.approx(17.568, abs=1e-3)


def test_pin_ratio_catches_a_factor_of_two():
    assert trim.pin_pct(12.6e-9, 61.4e-9, 112.6e-9, 130.168e-9) == pytest.approx(36.0, abs=1e-9)


def test_pin_edges_out_of_order_raise():
    with pytest.raises(ngspice.SimulationError):
        trim.pin_pct(61.4e-9, 12.6e-9, 112.6e-9, 121.384e-9)     # P2 falls before it rises
    with pytest.raises(ngspice.SimulationError):
        trim.pin_pct(12.6e-9, 61.4e-9, 121.384e-9, 112.6e-9)     # window falls before it rises
    with pytest.raises(ngspice.SimulationError):
        trim.pin_pct(112.6e-9, 161.4e-9, 12.6e-9, 21.384e-9)     # window read before the P2 state
    with pytest.raises(ngspice.SimulationError):
        trim.pin_pct(12.6e-9, 61.4e-9, 112.6e-9, 170.0e-9)       # window wider than P2
    with pytest.raises(ngspice.SimulationError):
        trim.pin_pct(12.6e-9, 61.4e-9, 112.6e-9, float("nan"))


def test_window_error_known_answer_and_sign():
    base = {"p2_rise": 112.3e-9, "p2_fall": 161.1e-9, "p2d_rise": 121.3e-9,
            "phase_rise": 12.6e-9, "phase_fall": 61.4e-9}
    wider = trim.reading(base | {"window_rise": 112.6e-9, "window_fall": 121.7e-9})
    narrower = trim.reading(base | {"window_rise": 112.6e-9, "window_fall": 121.5e-9})
    assert wider.window_error_ns == pytest.approx(0.1, abs=1e-6)
    assert narrower.window_error_ns == pytest.approx(-0.1, abs=1e-6)
    assert wider.internal_pct == pytest.approx(100 * 9.0 / 48.8, abs=1e-6)


def test_search_picks_on_the_pin(monkeypatch, tmp_path):
    # the internal figure would pick code 8 and the pin's picks code 10
    def measure(codes, vdd, temp, folder, name):
        assert (vdd, temp) == (trim.SEARCH_VDD, trim.SEARCH_TEMP)
        return {code: trim.Reading(internal_pct=50.0 - 4 * code, pin_pct=58.0 - 4 * code, window_error_ns=0.05)
                for code in codes}
    monkeypatch.setattr(trim, "measure", measure)
    code, table = trim.search(tmp_path)
    assert code == 10
    assert set(table) == set(trim.CODES)


def test_code_levels_set_each_bit_in_the_p1_before_its_window():
    sources = trim.code_levels((8, 3), 1.8)
    change = trim.CODE_CHANGE + trim.PERIOD
    assert sources[3] == f"vtrim3 trim3 vss pwl(0 1.8 {change:g} 1.8 {change + 150e-12:g} 0)"
    assert sources[0] == f"vtrim0 trim0 vss pwl(0 0 {change:g} 0 {change + 150e-12:g} 1.8)"
    assert 1.6 * trim.PERIOD < change < 2.1 * trim.PERIOD - 10e-9  # inside P1, clear of both edges


def test_deck_reads_each_code_in_its_own_gain_phase(monkeypatch):
    monkeypatch.setattr(trim.ngspice, "includes", lambda *names: "* includes")
    text = trim.deck((5, 8, 11), 1.8, 27)
    assert "meas tran p2d_rise_code5 when v(p2d)=0.9 rise=2" in text
    assert "meas tran window_fall_code11 when v(delay_out)=0.9 fall=4" in text
    assert "meas tran phase_rise_code8 when v(delay_out)=0.9 rise=1" in text
    assert "tran 0.1n 4e-07" in text
