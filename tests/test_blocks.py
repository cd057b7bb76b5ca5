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
