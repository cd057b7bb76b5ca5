import pytest

from measure import netlist

CELL = """* a cell
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
+ ad=1p as=1p pd=3u ps=3u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
cw y vss 5f ; estimated wire load
.ends
vsup vdd 0 1.2
"""


def test_counts_transistors_and_allows_wire_loads():
    assert netlist.check_transistor_circuit(CELL, 2) == 2


@pytest.mark.parametrize("element", ["e1 y 0 a 0 10", "s1 y 0 a 0 sw", "r1 y 0 100", "v1 y 0 0.6", "b1 y 0 v=v(a)"])
def test_ideal_element_inside_a_cell_fails(element):
    with pytest.raises(netlist.NetlistError, match="ideal"):
        netlist.check_transistor_circuit(CELL.replace("cw y", element + "\ncw y"), 2)


def test_too_few_devices_or_a_broken_netlist_fail():
    with pytest.raises(netlist.NetlistError, match="only 2"):
        netlist.check_transistor_circuit(CELL, 3)
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.check_transistor_circuit(CELL.replace(".ends", ""), 2)
    with pytest.raises(netlist.NetlistError):
        netlist.check_transistor_circuit("", 1)
