"""Wiring capacitance"""

import pytest

from delay_window.wiring import WiringError, capacitance, capacitors, nodes

NETLIST = """* two nets and a coupling
C1 p0__a 0 1f
C2 p0__b p4__c 0.5f
C3 p4 vss 2e-15
R1 p0__a p0__b 10
"""


def test_capacitors_add_up_on_both_nets_by_hand():
    # p0: 1 + 0.5 = 1.5 fF, p4: 0.5 + 2 = 2.5 fF, ground and vss take their own
    totals = capacitance(NETLIST)
    assert totals["p0"] == pytest.approx(1.5)
    assert totals["p4"] == pytest.approx(2.5)
    assert totals["vss"] == pytest.approx(2.0)


def test_units_are_read():
    totals = capacitance("C1 a 0 0.001p\nC2 b 0 500a\n")
    assert totals["a"] == pytest.approx(1.0)
    assert totals["b"] == pytest.approx(0.5)


def test_capacitor_within_one_net_counts_once():
    assert capacitance("C1 a__1 a__2 1f\n")["a"] == pytest.approx(1.0)


def test_garbled_value_fails():
    with pytest.raises(WiringError, match="line 2"):
        capacitance("C1 a 0 1f\nC2 b 0 wide\n")


def test_short_line_fails():
    with pytest.raises(WiringError, match="line 1"):
        capacitance("C1 a 0\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(WiringError, match="no capacitor"):
        capacitance("R1 a b 10\n")


def test_missing_node_fails():
    with pytest.raises(WiringError, match="p7"):
        nodes({"p0": 1.0}, ["p0", "p7"])


def test_total_counts_each_capacitor_once():
    assert sum(value for _, _, value in capacitors(NETLIST)) == pytest.approx(3.5)
