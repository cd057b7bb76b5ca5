import pytest

from measure import netlist

CELLS = """* two cells
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
+ ad=1p as=1p pd=3u ps=3u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
cw y vss 5f ; estimated wire load
.ends
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xr m vss vss rppd w=1u l=1u
.ends
vsup vdd 0 1.2
"""


def test_counts_the_whole_hierarchy():
    assert netlist.check_transistor_circuit(CELLS, ["inv", "chain"]) == {"inv": 2, "chain": 4}


@pytest.mark.parametrize("element", ["e1 y 0 a 0 10", "s1 y 0 a 0 sw", "r1 y 0 100", "v1 y 0 0.6", "b1 y 0 v=v(a)"])
def test_ideal_element_inside_a_cell_fails(element):
    with pytest.raises(netlist.NetlistError, match="ideal"):
        netlist.check_transistor_circuit(CELLS.replace("cw y", element + "\ncw y"), ["inv"])


def test_missing_or_empty_block_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.check_transistor_circuit(CELLS, ["inv", "lna"])
    with pytest.raises(netlist.NetlistError, match="no MOS"):
        netlist.check_transistor_circuit(CELLS.replace("sg13_lv", "other"), ["inv"])


def test_broken_netlists_fail():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.check_transistor_circuit(CELLS.replace(".ends\n.subckt chain", ".subckt chain"), ["inv"])
    with pytest.raises(netlist.NetlistError, match="holds itself"):
        netlist.check_transistor_circuit(CELLS.replace("x2 m y vdd vss inv", "x2 m y vdd vss chain"), ["chain"])
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.check_transistor_circuit("+ w=1u\n" + CELLS, ["inv"])
    with pytest.raises(netlist.NetlistError):
        netlist.check_transistor_circuit("", ["inv"])


def test_lines_join_continuations_and_keep_comments_on_request():
    text = "* title\nx1 a b\n* between\n+ c ; wire\n\n+ d\nc1 a 0 1f $ load\n"
    assert netlist.lines(text) == ["x1 a b c d", "c1 a 0 1f"]
    assert netlist.lines(text, keep_comments=True) == ["* title", "x1 a b c d ; wire", "* between",
                                                       "c1 a 0 1f $ load"]
    with pytest.raises(netlist.NetlistError, match="nothing to continue"):
        netlist.lines("* title\n+ c\n", keep_comments=True)
