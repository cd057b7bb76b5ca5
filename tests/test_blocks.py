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


@pytest.mark.parametrize("flo", [100e6, 200e6, 300e6])
def test_sweep_holds_the_lo_and_every_tone(flo):
    points, first, last = blocks.sweep(flo)
    grid = [first + index * blocks.SWEEP_STEP for index in range(points)]
    assert grid[-1] == pytest.approx(7 * flo + 10e6)
    for frequency in [flo, flo + 10e6, 3 * flo + 10e6, 5 * flo + 10e6, 7 * flo + 10e6]:
        assert min(abs(point - frequency) for point in grid) < 1e-3


def test_sweep_refuses_an_lo_off_its_grid():
    with pytest.raises(blocks.BenchError, match="no multiple"):
        blocks.sweep(205e6)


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


def test_figures_are_printed_and_a_non_finite_one_fails(capsys):
    blocks.print_figures("bench", {"gain_db": 12.3456789, "code": 7})
    assert capsys.readouterr().out == "gain_db = 12.3457\ncode = 7\n"
    with pytest.raises(SystemExit, match="bench: rejection_db not finite"):
        blocks.print_figures("bench", {"gain_db": 1.0, "rejection_db": float("nan")})
