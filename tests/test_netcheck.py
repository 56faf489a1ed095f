import pytest

import netcheck

GOOD = """* two blocks
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_rvt l=20n
+ nfin=2
Cw y vss {cwire}
.ends inv
.subckt level a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends level
"""


def test_good_blocks_and_level():
    blocks = netcheck.check_blocks(GOOD, ["inv"])
    assert blocks["inv"]["ports"] == ["a", "y", "vdd", "vss"]
    netcheck.check_level(GOOD, "level")


@pytest.mark.parametrize("element", [
    "Bideal y vss v=v(a)>0.35 ? 0.7 : 0",
    "Eamp y vss a vss 4",
    "Sswitch y vss a vss sw",
    "Aadc [a] [y] bridge",
    "Vdc y vss 0.35",
])
def test_ideal_elements_fail(element):
    text = GOOD.replace("Cw y vss {cwire}", element)
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_blocks(text, ["inv"])


def test_missing_block_and_empty_block_fail():
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_blocks(GOOD, ["inv", "slicer"])
    empty = ".subckt slicer a b vdd vss\nR1 a b 1k\n.ends\n"
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_blocks(empty, ["slicer"])


def test_level_with_a_device_fails():
    text = GOOD.replace("X2 m y vdd vss inv", "X2 m y vdd vss inv\nR1 m y 1k")
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_level(text, "level")


def test_unclosed_subcircuit_fails():
    with pytest.raises(netcheck.NetlistError):
        netcheck.subcircuits(".subckt a x\nR1 x 0 1\n")
