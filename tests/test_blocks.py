import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("blocks", pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def test_trim_bits_least_significant_first():
    lines = blocks.trim_alters(5, 12, 1.2)
    assert lines[:5] == ["alter vgr0 dc = 1.2", "alter vgr1 dc = 0", "alter vgr2 dc = 1.2", "alter vgr3 dc = 0", "alter vgr4 dc = 0"]
    assert lines[5:] == ["alter vcs0 dc = 0", "alter vcs1 dc = 0", "alter vcs2 dc = 1.2", "alter vcs3 dc = 1.2"]


@pytest.mark.parametrize("flo", [100e6, 169.4e6, 200e6, 234.5678e6, 300e6])
def test_sweep_lands_on_every_tone(flo):
    points, first, last = blocks.sweep(flo)
    grid = [first + index * (last - first) / (points - 1) for index in range(points)]
    assert len(grid) == 4
    for point, n in zip(grid, (1, 3, 5, 7)):
        assert point == pytest.approx(n * flo + 10e6, abs=1e-3)


@pytest.mark.parametrize("flo", [0.0, -200e6, 15e6, float("nan")])
def test_sweep_refuses_an_lo_outside_reason(flo):
    with pytest.raises(blocks.BenchError, match="above twice"):
        blocks.sweep(flo)


def test_sweep_is_written_exactly():
    deck = blocks.front_end_deck("header.lib", "cells.spice", 1.2, {"gr0": (0, 8)}, 169.4e6)
    assert "ac lin 4 179400000.0 1195800000.0" in deck


def test_unset_environment_is_a_clear_error(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]:
        monkeypatch.setenv(name, "1.2")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is not set"):
        blocks.main(["edges"])
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD is 'high'"):
        blocks.main(["edges"])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FLO", "fast")
    with pytest.raises(SystemExit, match="SIGNOFF_FLO is 'fast'"):
        blocks.main(["edges"])


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit, match="usage"):
        blocks.main(["array"])


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(blocks.BenchError, match="unknown subckt"):
        blocks.simulate(tmp_path, "broken", "broken\nv1 a 0 1\nx1 a 0 absent\n.op\n.end\n")


def test_log_failures_finds_errors_collapsed_steps_and_aborts():
    log = "Circuit: deck\n  Error: no such vector\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nsimulation(s) aborted\n"
    assert blocks.log_failures(log) == ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                        "simulation(s) aborted"]
    assert blocks.log_failures("Note: no errors\nrun time 3 s\n") == []


def test_closed_connections_follow_the_array():
    drawn = {}
    for line in (pathlib.Path(__file__).resolve().parent.parent / "spice" / "switch_array.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xs") and words[-1] == "switch_connection":
            drawn.setdefault(int(words[3][2:]), set()).add((words[2], words[1]))
    assert len(drawn) == 10
    for phase in range(10):
        assert set(blocks.closed_connections(phase)) == drawn[phase]
    assert blocks.connection_name(7, "if_n3") == "r_conn_7_3n"


def test_each_plate_source_sits_below_its_side():
    lines, control = blocks.connection_lines()
    sources = {words[0]: words[2:] for words in map(str.split, lines) if words and words[0].startswith("v")}
    assert sources["vk0_b_n"] == ["level_b", "5m"]
    assert sources["vk0_if_p1"] == ["level_b", "-5m"]
    assert sources["vk0_if_p3"] == ["level_a", "-5m"]
    assert sources["vk0_if_p0"] == ["level_a", "5m"] and sources["vk0_if_n0"] == ["level_a", "-5m"]
    assert sources["vk6_if_p3"] == ["level_a", "5m"] and sources["vk6_if_p4"] == ["level_b", "-5m"]
    assert len(sources) == 160
    assert "let r_conn_0_1p = (v(k0_b_n) - v(k0_if_p1)) / i(vk0_if_p1)" in control
    assert "let r_zero_6 = (v(k6_if_p3) - v(k6_if_n3)) / -i(vk6_if_p3)" in control
    assert sum(line.startswith("print r_") for line in control) == 90
    assert sum(line.startswith("xk") for line in lines) == 10


def test_spread_in_both_orders():
    assert blocks.spread([240.0, 250.0, 260.0]) == pytest.approx((240.0, 260.0, 100 * (200 / 3) ** 0.5 / 250))
    assert blocks.spread([260.0, 250.0, 240.0]) == blocks.spread([240.0, 250.0, 260.0])


def test_spread_of_equal_values_is_zero():
    assert blocks.spread([699.4412345678] * 10) == (699.4412345678, 699.4412345678, 0)


ARRAY_PORTS = "a_p a_n b_p b_n c_p c_n " + " ".join(f"ph{k}" for k in range(10)) + " " + \
    " ".join(f"if_p{p} if_n{p}" for p in range(5)) + " vss"


def test_array_wiring_of_a_known_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt switch_array {ARRAY_PORTS}\nC0 b_p vss 200f\nC1 b_p ph4 21f\nC2 b_p if_n3 2f\n"
                       "C3 if_n3 if_p3 23f\nC4 if_p0 xs1_0p_mid 1f\n.ends\n")
    wiring = blocks.array_wiring(netlist)
    assert len(wiring) == 136
    assert wiring[("b_p", "vss")] == pytest.approx(221e-15)
    assert wiring[("if_n3", "b_p")] == pytest.approx(2e-15)
    assert wiring[("if_p3", "if_n3")] == pytest.approx(23e-15)
    assert wiring[("if_p0", "vss")] == pytest.approx(1e-15)
    assert wiring[("if_n3", "vss")] == 0 and wiring[("a_p", "c_n")] == 0
    assert [blocks.params.wiring_name(*pair) for pair in wiring] == blocks.params.wiring_names()


def test_array_wiring_without_the_cell_a_node_or_the_file_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt nokit_array {ARRAY_PORTS}\n.ends\n")
    with pytest.raises(blocks.BenchError, match="no .subckt switch_array"):
        blocks.array_wiring(netlist)
    netlist.write_text(f".subckt switch_array {ARRAY_PORTS.replace(' if_n4', '')}\n.ends\n")
    with pytest.raises(blocks.BenchError, match="has no port if_n4"):
        blocks.array_wiring(netlist)
    with pytest.raises(blocks.BenchError, match="absent.spice"):
        blocks.array_wiring(tmp_path / "absent.spice")

def test_figures_are_printed_and_a_non_finite_one_fails(capsys):
    blocks.print_figures("bench", {"gain_db": 12.3456789, "code": 7})
    assert capsys.readouterr().out == "gain_db = 12.3457\ncode = 7\n"
    with pytest.raises(SystemExit, match="bench: rejection_db not finite"):
        blocks.print_figures("bench", {"gain_db": 1.0, "rejection_db": float("nan")})
