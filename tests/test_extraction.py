import pytest

from measure import extraction

NETLIST = """* two cells
.subckt other a b vss
c1 a b 1p
.ends
.subckt switch_array a_p a_n ph0 vss
Cw0 a_n a_p 2.5f
Cw1 a_p a_n 0.5e-15
Cw2 a_p ph0 4f
Cw3 a_n 0 10f
+
Cw4 a_n vss 1e-15
Cw5 ph0 ph0 3f
X0 a_p ph0 mid vss sg13_lv_nmos w=56u l=0.13u
.ends
"""


def test_sums_each_pair_in_both_orders():
    found = extraction.capacitances(NETLIST, "switch_array")
    assert found[("a_n", "a_p")] == pytest.approx(3e-15)
    assert found[("a_n", "vss")] == pytest.approx(11e-15)
    assert ("a", "b") not in found
    assert ("ph0", "ph0") not in found


def test_totals_and_pairs():
    found = extraction.capacitances(NETLIST, "switch_array")
    assert extraction.total(found, "a_p") == pytest.approx(7e-15)
    assert extraction.total(found, "a_n") == pytest.approx(14e-15)
    assert extraction.between(found, "ph0", "a_p") == pytest.approx(4e-15)
    assert extraction.between(found, "a_p", "if_p0") == 0


@pytest.mark.parametrize("text, unit", [("2.5f", 2.5e-15), ("1meg", 1e6), ("3e-12", 3e-12), ("10pF", 1e-11)])
def test_numbers(text, unit):
    assert extraction.number(text) == pytest.approx(unit)


@pytest.mark.parametrize("text", ["1x", "f", "2.5.1f", ""])
def test_garbled_numbers_fail(text):
    with pytest.raises(extraction.ExtractionError, match="not a number"):
        extraction.number(text)


def test_missing_cell_fails():
    with pytest.raises(extraction.ExtractionError, match="no .subckt"):
        extraction.capacitances(NETLIST, "nokit_array")


def test_garbled_capacitor_fails():
    with pytest.raises(extraction.ExtractionError, match="not a number"):
        extraction.capacitances(NETLIST.replace("4f", "four"), "switch_array")
    with pytest.raises(extraction.ExtractionError, match="net net value"):
        extraction.capacitances(NETLIST.replace("Cw2 a_p ph0 4f", "Cw2 a_p 4f"), "switch_array")


ARRAY = """.subckt switch_array a_p a_n if_p0
+ vss
Cw0 a_p if_p0 2f
Cw1 if_p0 a_p 1f
Cw2 a_p a_n 0.5f
Cw3 a_p vss 7f
Cw4 a_p ph0 3f
Cw5 if_p0 x_mid 4f
Cw6 a_n 0 1f
.ends
"""


def test_network_counts_every_other_net_as_ground():
    found = extraction.network(ARRAY, "switch_array", ["if_p0", "a_p", "a_n"])
    assert list(found) == [("if_p0", "vss"), ("a_p", "vss"), ("a_n", "vss"), ("if_p0", "a_p"), ("if_p0", "a_n"),
                           ("a_p", "a_n")]
    assert found[("if_p0", "a_p")] == pytest.approx(3e-15)
    assert found[("a_p", "a_n")] == pytest.approx(0.5e-15)
    assert found[("if_p0", "a_n")] == 0
    assert found[("a_p", "vss")] == pytest.approx(10e-15)
    assert found[("if_p0", "vss")] == pytest.approx(4e-15)
    assert found[("a_n", "vss")] == pytest.approx(1e-15)


def test_network_of_a_cell_without_capacitors_is_zero():
    found = extraction.network(".subckt switch_array a_p if_p0 vss\nR1 a_p if_p0 1k\n.ends\n", "switch_array", ["a_p", "if_p0"])
    assert found == {("a_p", "vss"): 0, ("if_p0", "vss"): 0, ("a_p", "if_p0"): 0}


def test_network_without_the_cell_or_a_node_fails():
    with pytest.raises(extraction.ExtractionError, match="no .subckt switch_array"):
        extraction.network(NETLIST.replace("switch_array", "nokit_array"), "switch_array", ["a_p"])
    with pytest.raises(extraction.ExtractionError, match="has no port if_n0"):
        extraction.network(ARRAY, "switch_array", ["if_p0", "if_n0", "a_p"])
