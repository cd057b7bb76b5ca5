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
