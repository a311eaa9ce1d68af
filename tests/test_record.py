import re

import pytest

from oroval import ngspice, record


def test_power_counts_every_source_at_its_own_voltage():
    # 1 mA out of VDD at 1.8 V and 10 uA out of VREFP at 1.1 V
    currents = {"ivdd": -1e-3, "irefp": -10e-6, "irefn": 0.0, "icm": 0.0}
    assert record.power_mw(currents, 1.8) == pytest.approx(1.8 + 0.011)


def test_power_sign_follows_the_source_direction():
    # current sunk by VREFN is power returned to it, and VDD at 1.62 V scales its share
    currents = {"ivdd": -2e-3, "irefp": 0.0, "irefn": 20e-6, "icm": 0.0}
    assert record.power_mw(currents, 1.62) == pytest.approx(3.24 - 0.01)


def test_power_needs_every_source():
    with pytest.raises(KeyError):
        record.power_mw({"ivdd": -1e-3}, 1.8)


def trim_levels(code, vdd=1.8):
    lines, _ = record.stimulus(vdd, conversions=100, cycles=49, spare=25, trim_code=code)
    levels = {}
    for line in lines:
        found = re.match(r"vtrim(\d) trim\d 0 pwl\(0 0 \S+ (\S+)\)", line)
        if found:
            levels[int(found[1])] = float(found[2])
    return [levels[bit] for bit in range(4)]


@pytest.mark.parametrize("code, expected", [(8, [0, 0, 0, 1.8]), (1, [1.8, 0, 0, 0]), (6, [0, 1.8, 1.8, 0])])
def test_trim_code_sets_pins_lsb_first(code, expected):
    assert trim_levels(code) == expected


def test_input_is_coherent_and_at_the_stated_level():
    lines, stop = record.stimulus(1.8, conversions=100, cycles=49, spare=25, trim_code=8)
    positive = next(line for line in lines if line.startswith("vinp "))
    offset, amplitude, frequency = map(float, re.search(r"sin\((\S+) (\S+) (\S+)\)", positive).groups())
    assert frequency == pytest.approx(4.9e6)
    # -0.5 dBFS of 1.2 V peak-to-peak differential is 0.566 V peak, half of it on each side
    assert 2 * amplitude == pytest.approx(0.6 * 10 ** (-0.5 / 20), rel=1e-4)
    assert stop == pytest.approx(12.5e-6)


def test_model_on_the_record_input_is_an_8_bit_converter():
    from dataclasses import replace

    from oroval import model

    ideal = record.model_sndr_db(model.Parameters(), 100, 49)
    assert 48.5 < ideal < 51.5
    noisy = replace(model.Parameters(), s1_ktc_v2=1e-3)
    assert record.model_sndr_db(noisy, 100, 49) == pytest.approx(ideal, abs=1e-9)
    worse = replace(model.Parameters(), s1_gain=2.1, s1_dac_step=0.63)
    assert record.model_sndr_db(worse, 100, 49) < ideal - 1


def core_log(delays_ns, high_ns=48.8, lead_ns=0.2):
    """The record's P2 and P2D measures, one period a value of DELAY_PERIODS, with P2 rising just after CLK."""
    lines = []
    for back, delay in zip(record.DELAY_PERIODS, delays_ns):
        rise = (112 - back + 0.5) * 100 + lead_ns
        lines += [f"core_p2_rise_{back} = {rise * 1e-9:.9e}", f"core_p2_fall_{back} = {(rise + high_ns) * 1e-9:.9e}",
                  f"core_p2d_rise_{back} = {(rise + delay) * 1e-9:.9e}"]
    return "\n".join(lines) + "\n"


def test_core_delay_is_the_mean_share_of_the_gain_phase():
    # 8.784, 8.54 and 9.028 ns of a 48.8 ns gain phase: 18 % on average
    assert record.core_delay_pct(core_log([8.784, 8.54, 9.028])) == pytest.approx(18.0, abs=1e-6)


def test_core_delay_search_starts_inside_p1():
    # each search starts a quarter period after CLK falls, ahead of the P2 that it reads
    lines = record.delay_measures(1.8, 112)
    starts = sorted({float(re.search(r"td=(\S+)", line)[1]) for line in lines})
    assert starts == pytest.approx([10.825e-6, 10.925e-6, 11.025e-6])
    assert all("=0.9 " in line for line in lines)


def test_core_delay_rejects_a_swapped_edge():
    log = core_log([8.784, 8.784, 8.784]).replace("core_p2d_rise_3", "core_p2d_was_3")
    log += f"core_p2d_rise_3 = {((112 - 3 + 0.5) * 100 - 5) * 1e-9:.9e}\n"
    with pytest.raises(ngspice.SimulationError):
        record.core_delay_pct(log)


def test_core_delay_missing_or_garbled_fails():
    log = core_log([8.784, 8.784, 8.784])
    with pytest.raises(ngspice.SimulationError):
        record.core_delay_pct(log.replace("core_p2_fall_2", "core_p2_fell_2"))
    with pytest.raises(ngspice.SimulationError):
        record.core_delay_pct(re.sub(r"core_p2d_rise_4 = \S+", "core_p2d_rise_4 = failed", log))
# INPUT ABOVE NYQUIST
@pytest.mark.parametrize("cycles, alias", [(149, 49), (151, 49), (49, 49), (51, 49), (251, 49), (13, 13)])
def test_alias_folds_into_the_first_zone(cycles, alias):
    assert record.alias_cycles(cycles, 100) == alias


@pytest.mark.parametrize("cycles", [100, 200, 50, 150])
def test_alias_at_dc_or_nyquist_fails(cycles):
    with pytest.raises(ValueError):
        record.alias_cycles(cycles, 100)


def test_frequency_gives_whole_coherent_cycles():
    assert record.input_cycles(14.9e6, 100) == 149
    assert record.input_cycles(4.9e6, 100) == 49


@pytest.mark.parametrize("frequency", [14.95e6, 15e6, 0.0, float("nan")])
def test_frequency_off_the_grid_or_sharing_a_factor_fails(frequency):
    with pytest.raises(ValueError):
        record.input_cycles(frequency, 100)


def test_stimulus_drives_the_true_frequency_above_nyquist():
    lines, _ = record.stimulus(1.8, conversions=100, cycles=149, spare=25, trim_code=8)
    positive = next(line for line in lines if line.startswith("vinp "))
    assert float(re.search(r"sin\(\S+ \S+ (\S+)\)", positive)[1]) == pytest.approx(14.9e6)


def test_model_above_nyquist_is_fitted_at_its_alias():
    from oroval import model

    # An ideal part gives the same codes for 14.9 MHz as for its 4.9 MHz alias, apart from the phase
    # of the sampling lead, so both land close to the 8-bit figure.
    base = record.model_sndr_db(model.Parameters(), 100, 49)
    high = record.model_sndr_db(model.Parameters(), 100, 149)
    assert 48.5 < high < 51.5
    assert high == pytest.approx(base, abs=1.5)
