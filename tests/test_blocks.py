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


def test_sweep_holds_the_lo_and_every_tone():
    grid = [blocks.SWEEP_START + index * blocks.SWEEP_STEP for index in range(blocks.SWEEP_POINTS)]
    assert grid[-1] == pytest.approx(1410e6)
    for frequency in [200e6, 210e6, 610e6, 1010e6, 1410e6]:
        assert min(abs(point - frequency) for point in grid) < 1e-3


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


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit, match="usage"):
        blocks.main(["array"])


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(blocks.BenchError, match="unknown subckt"):
        blocks.simulate(tmp_path, "broken", "broken\nv1 a 0 1\nx1 a 0 absent\n.op\n.end\n")
