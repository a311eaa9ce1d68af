import pytest

from oroval import coupling

UNIT = 2e-15 * 7.05 ** 2 * 1e15     # fF of a 6.9 um unit

NETLIST = """* stage 1 cut down to its capacitors
.subckt stage1 VGP VGN OUTP OUTN
X1 vgp t1p sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X2 vgp tpp sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X3 vgn t1n sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X4 vgn tpn sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
Cw1 t1p vgp 2e-15
Cw2 OUTP vgp 1e-15
Cw3 vgn OUTP 2e-15
Cw4 VSS vgn 5e-15
.ends
"""


def test_own_output_adds_to_c2_and_the_other_subtracts():
    sides = coupling.stage1_ratios(NETLIST)
    assert sides["P"]["c1_ff"] == pytest.approx(UNIT + 2)
    assert sides["P"]["c2_ff"] == pytest.approx(UNIT + 1)
    assert sides["P"]["ratio_error_pct"] == pytest.approx(100 * ((UNIT + 2) / (UNIT + 1) - 1))
    assert sides["N"]["c2_ff"] == pytest.approx(UNIT - 2)
    assert sides["N"]["ratio_error_pct"] == pytest.approx(100 * (UNIT / (UNIT - 2) - 1))
    assert sides["N"]["other_ff"] == pytest.approx(2)


def test_swapped_outputs_change_the_sign():
    swapped = NETLIST.replace("Cw2 OUTP vgp", "Cw2 OUTN vgp")
    sides = coupling.stage1_ratios(swapped)
    assert sides["P"]["c2_ff"] == pytest.approx(UNIT - 1)
    assert sides["P"]["ratio_error_pct"] > 0
    assert coupling.stage1_ratios(NETLIST)["P"]["ratio_error_pct"] < sides["P"]["ratio_error_pct"]


def test_ground_wiring_leaves_the_ratio_alone():
    assert coupling.stage1_ratios(NETLIST.replace("Cw4 VSS vgn 5e-15", "Cw4 VSS vgn 5e-13")) == \
        coupling.stage1_ratios(NETLIST)


def test_missing_unit_or_garbled_value_fails():
    with pytest.raises(ValueError):
        coupling.stage1_ratios(NETLIST.replace("X2 vgp tpp", "X2 vgp tpx"))
    with pytest.raises(ValueError):
        coupling.stage1_ratios(NETLIST.replace("2e-15", "2e-15x", 1))
    with pytest.raises(ValueError):
        coupling.stage1_ratios("* nothing\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        coupling.main([str(tmp_path / "stage1.spice")])
