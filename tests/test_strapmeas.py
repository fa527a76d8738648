import pytest

from tools.strapmeas import StrapError, strap_capacitance, wiring

NETLIST = """* two blocks and the top that joins them
.subckt core outp vss
X0 outp a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 outp vss 4e-15
Cw1 a outp 1e-15
.ends
.subckt bank out vss
Cw0 out vss 2e-15
.ends
.subckt top rfout vss
X0 rfout a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 rfout vss 9e-15
Cw1 a rfout 1e-15
Cw2 rfout other 2.5e-15
Cw3 other vss 7e-15
.ends
"""


def test_strap_is_the_top_less_its_blocks():
    value = strap_capacitance(NETLIST, "top", "rfout", [("core", "outp"), ("bank", "out")])
    assert value == pytest.approx(12.5e-15 - 5e-15 - 2e-15)


def test_wiring_counts_both_ends_and_skips_devices():
    body = NETLIST.split(".subckt top")[1]
    assert wiring(body, "rfout") == pytest.approx(12.5e-15)
    assert wiring(body, "other") == pytest.approx(9.5e-15)


def test_blocks_larger_than_top_fail():
    with pytest.raises(StrapError, match="less in top"):
        strap_capacitance(NETLIST, "top", "rfout", [("core", "outp")] * 3)


def test_missing_subcircuit_fails():
    with pytest.raises(StrapError, match="no subcircuit nemwakelna_analog"):
        strap_capacitance(NETLIST, "nemwakelna_analog", "rfout", [])


def test_garbled_value_fails():
    garbled = NETLIST.replace("Cw0 rfout vss 9e-15", "Cw0 rfout vss 9f")
    with pytest.raises(StrapError, match="no number"):
        strap_capacitance(garbled, "top", "rfout", [])
