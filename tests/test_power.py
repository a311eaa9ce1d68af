import pytest

from oroval import ngspice, power

CORE = """.subckt adc_core VINP VINN CLK VDD VSS
xclk CLK P1 P1B VDD VSS clock_gen
xladder VREFP VREFN TAP1 VSS ref_ladder
xs2 O1P O1N O2P O2N IB2 P2 P1 VDD VSS stage_backend
cwp1 P1 VSS 60f
.ends adc_core
"""


def test_each_supplied_block_gets_its_own_probe():
    body, probes = power.probed_core(CORE)
    assert probes == ["xclk", "xs2"]
    assert "vxclk VDD VDD_xclk 0\nxclk CLK P1 P1B VDD_xclk VSS clock_gen" in body
    assert "xs2 O1P O1N O2P O2N IB2 P2 P1 VDD_xs2 VSS stage_backend" in body
    assert "xladder VREFP VREFN TAP1 VSS ref_ladder" in body
    assert body.count(" VDD ") == 3          # the port and the two probes


def test_a_core_without_supplied_blocks_fails():
    with pytest.raises(ngspice.SimulationError):
        power.probed_core(".subckt adc_core A VSS\nxladder A TAP1 VSS ref_ladder\n.ends adc_core\n")
