import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import matching  # noqa: E402
from measure import extraction  # noqa: E402

SIDES = {"a_p": 100, "a_n": 100, "b_p": 195, "b_n": 195, "c_p": 100, "c_n": 100}


def netlist(sides=SIDES, extra=()):
    """A switch_array with each side's capacitance to ground in fF, 0.5 fF from every phase onto every side
    and any extra (net, net, fF) capacitors."""
    lines = [".subckt switch_array a_p a_n b_p b_n c_p c_n ph0 vss"]
    lines += [f"Cg{index} {side} vss {farads}f" for index, (side, farads) in enumerate(sides.items())]
    lines += [f"Cp{phase}{side} ph{phase} {side} 0.5f" for phase in range(10) for side in sides]
    lines += [f"Cx{index} {first} {second} {farads}f" for index, (first, second, farads) in enumerate(extra)]
    return "\n".join(lines + [".ends", ""])


def figures(text):
    return matching.figures(extraction.capacitances(text, "switch_array"))


def test_matched_sides_meet_every_criterion():
    result = figures(netlist())
    assert result["totals"]["b_p"] == pytest.approx(200e-15)
    assert result["side"]["a"] == pytest.approx(0)
    assert result["ratio"]["a"]["branch"] == pytest.approx(200 / 105)
    assert all(result["verdict"].values())


@pytest.mark.parametrize("heavy", ["a_p", "a_n"])
def test_unequal_sides_in_both_orders(heavy):
    result = figures(netlist({**SIDES, heavy: 104}))
    assert result["side"]["a"] == pytest.approx(4 / 105)
    assert not result["verdict"]["sides within 3 %"]
    assert figures(netlist({**SIDES, heavy: 102}))["verdict"]["sides within 3 %"]


@pytest.mark.parametrize("heavy, light", [("b_p", "b_n"), ("b_n", "b_p")])
def test_phase_coupling_difference_in_both_orders(heavy, light):
    result = figures(netlist(extra=[("ph3", heavy, 2.5)]))
    p, n, diff = result["phase"]["b", "ph3"]
    assert diff == pytest.approx(2.5e-15)
    assert (p > n) == (heavy == "b_p")
    assert not result["verdict"]["phase couplings within 2 fF"]
    assert figures(netlist(extra=[("ph3", heavy, 1.5)]))["verdict"]["phase couplings within 2 fF"]


def test_time_constant_ratio_off_by_more_than_five_percent():
    result = figures(netlist({**SIDES, "c_p": 90, "c_n": 90}))
    assert result["ratio"]["c"]["p"] == pytest.approx(200 / 95)
    assert result["ratio"]["a"]["p"] == pytest.approx(200 / 105)
    assert not result["verdict"]["C_b/C_a and C_b/C_c within 5 %"]


@pytest.mark.parametrize("first, second", [(20, 10), (10, 20)])
def test_cross_branch_average_in_both_orders(first, second):
    result = figures(netlist(extra=[("a_p", "b_p", first), ("b_n", "a_n", second), ("a_p", "b_n", 30)]))
    cross = result["cross"]["a", "b"]
    assert cross["average"] == pytest.approx(15e-15)
    assert cross["opposite"][0] == pytest.approx(30e-15)
    assert not result["verdict"]["cross-branch couplings at or below the first layout's"]
    assert figures(netlist(extra=[("a_p", "b_p", 14), ("a_n", "b_n", 14)]))["verdict"][
        "cross-branch couplings at or below the first layout's"]


def test_missing_side_fails():
    sides = {side: farads for side, farads in SIDES.items() if side != "c_n"}
    with pytest.raises(matching.MatchingError, match="c_n"):
        figures(netlist(sides))


def test_bad_input_exits_and_a_miss_does_not(tmp_path, capsys):
    with pytest.raises(SystemExit):
        matching.main([str(tmp_path / "none.spice")])
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(netlist().replace("switch_array", "nokit_array"))
    with pytest.raises(SystemExit):
        matching.main([str(wrong)])
    good = tmp_path / "good.spice"
    good.write_text(netlist({**SIDES, "a_p": 150}))
    matching.main([str(good)])
    assert "missed: sides within 3 %" in capsys.readouterr().out
