import pytest

from gavia.fingers import NetlistError
from gavia.node_caps import format_table, node_capacitance, spread, switching_nodes

CASE = "tests/cases/node_caps.spice"


def table():
    return switching_nodes(node_capacitance(open(CASE).readlines()))


def test_a_capacitor_between_two_nodes_counts_on_both():
    found = table()
    assert found[("dp", 0, "a")] == pytest.approx(12e-15)
    assert found[("dp", 0, "b")] == pytest.approx(11e-15)
    assert found[("keep", 2, "a")] == pytest.approx(1e-15)
    assert found[("keep", 2, "b")] == pytest.approx(1e-15)


def test_spread_is_largest_less_smallest_in_either_order():
    found = table()
    assert spread(found, "dp") == pytest.approx(3e-15)
    assert spread(found, "swap") == pytest.approx(4.5e-15)
    found[("swap", 0, "a")], found[("swap", 2, "b")] = found[("swap", 2, "b")], found[("swap", 0, "a")]
    assert spread(found, "swap") == pytest.approx(4.5e-15)


def test_table_prints_femtofarads():
    text = format_table(table())
    assert "| dp (fF) | 12.00 | 11.00 | 11.00 | 11.00 | 12.00 | 14.00 | 3.00 |" in text


def test_missing_node_fails():
    lines = [line for line in open(CASE) if "swapb1" not in line]
    with pytest.raises(NetlistError, match="swapb1"):
        switching_nodes(node_capacitance(lines))


def test_garbled_value_fails():
    lines = open(CASE).readlines() + ["C99 dpa0 AVSS lots\n"]
    with pytest.raises(NetlistError):
        node_capacitance(lines)


def test_capacitor_without_value_fails():
    with pytest.raises(NetlistError):
        node_capacitance(["C1 dpa0 AVSS\n"])
