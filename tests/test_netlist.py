import pytest

from rimec.netlist import count_transistors, instance_counts

TWO_LEVELS = """
* a cell, a row of cells and a top
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
Cw y vss {wire_cap}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Nextra y vss vss vss nmos_rvt nfin=1
.ends pair
.subckt top a y vdd vss
X1 a b vdd vss pair
X2 b c vdd vss pair
X3 c
+ y vdd vss inv
.ends top
"""


def test_counts_through_the_hierarchy():
    assert count_transistors(TWO_LEVELS, "inv") == 2
    assert count_transistors(TWO_LEVELS, "pair") == 5
    assert count_transistors(TWO_LEVELS, "TOP") == 12


def test_instances_are_counted_with_their_parents():
    counts = instance_counts(TWO_LEVELS, "top")
    assert counts["pair"] == 2
    assert counts["inv"] == 5


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        count_transistors(TWO_LEVELS.replace("X3 c", "X3 c x").replace("+ y vdd vss inv", "+ y vdd vss buf"), "top")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        count_transistors(TWO_LEVELS.replace(".ends top", ""), "top")


def test_a_subcircuit_that_holds_itself_fails():
    looped = TWO_LEVELS.replace("X1 a m vdd vss inv", "X1 a m vdd vss pair")
    with pytest.raises(ValueError, match="holds itself"):
        count_transistors(looped, "top")
