from collections import Counter
from pathlib import Path

import pytest

from measure import switch_map

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "switch_array.spice"

# the map of the plan's switch-map table, typed in
PLAN = [
    ["zero", "-B", "-C", "A", "B"],
    ["A", "-C", "-B", "zero", "B"],
    ["B", "zero", "-B", "-C", "A"],
    ["B", "A", "-C", "-B", "zero"],
    ["A", "B", "zero", "-B", "-C"],
    ["zero", "B", "A", "-C", "-B"],
    ["-C", "A", "B", "zero", "-B"],
    ["-B", "zero", "B", "A", "-C"],
    ["-B", "-C", "A", "B", "zero"],
    ["-C", "-B", "zero", "B", "A"],
]


def plan_slot(row):
    closed = Counter()
    for p, entry in enumerate(row):
        if entry == "zero":
            closed[("zero", f"if_p{p}", f"if_n{p}")] += 1
            continue
        branch = entry[-1].lower()
        to_p, to_n = (f"{branch}_n", f"{branch}_p") if entry.startswith("-") else (f"{branch}_p", f"{branch}_n")
        closed[("connection", to_p, f"if_p{p}")] += 1
        closed[("connection", to_n, f"if_n{p}")] += 1
    return closed


def rewired(tmp_path, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    path = tmp_path / "switch_array.spice"
    path.write_text(text.replace(old, new))
    return path


def test_weights_give_the_plan_map():
    table = switch_map.expected()
    assert [table[k] for k in range(10)] == [plan_slot(row) for row in PLAN]
    assert sum(sum(closed.values()) for closed in table.values()) == 90
    assert switch_map.slot_problems(table) == []


def test_netlist_matches_the_weights():
    assert switch_map.check(NETLIST) == []


@pytest.mark.parametrize(
    "old, new",
    [
        ("xs3_1p a_p if_p1 ph3", "xs3_1p a_n if_p1 ph3"),
        ("xs6_0p c_n if_p0 ph6", "xs6_0p c_p if_p0 ph6"),
        ("xs2_0p b_p if_p0 ph2 vss switch_connection\nxs2_0n b_n if_n0 ph2",
         "xs2_0p b_p if_p0 ph7 vss switch_connection\nxs2_0n b_n if_n0 ph7"),
        ("xz1 if_p1 if_n1 ph2 ph7", "xz1 if_p1 if_n1 ph3 ph7"),
        ("xs9_4n a_n if_n4 ph9", "xs9_4n a_n if_n3 ph9"),
    ],
)
def test_rewired_copy_fails(tmp_path, old, new):
    assert switch_map.check(rewired(tmp_path, old, new)) != []


def test_resistor_bypassed_fails(tmp_path):
    path = rewired(tmp_path, "xr mid path vss rppd", "xr mid branch vss rppd")
    problems = switch_map.check(path)
    assert any("switch between" in problem for problem in problems)


@pytest.mark.parametrize(
    "old, new",
    [
        (".subckt switch_array ", ".subckt switch_arrays "),
        ("xs0_1p b_n if_p1 ph0 vss switch_connection", "xs0_1p b_n if_p1 ph0 vss switch_link"),
        ("xma mid_p gate_a mid_n", "xma mid_p path_p mid_n"),
        (".ends switch_zero_slot", ""),
    ],
)
def test_garbled_netlist_raises(tmp_path, old, new):
    with pytest.raises(switch_map.MapError):
        switch_map.read(rewired(tmp_path, old, new))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(switch_map.MapError):
        switch_map.check(tmp_path / "absent.spice")
