import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

PASSED = (CASES / "logic_pass.log").read_text()
SUMMARY = next(line for line in PASSED.splitlines() if " lanes, " in line)


def test_a_passing_run():
    found = logic.parse(PASSED)
    assert found["failures"] == 0
    assert (found["lanes"], found["releases"], found["slots"], found["samples"]) == (24, 48, 2680, 3584)


def test_a_failing_run_counts_its_failures_and_skips_the_messages():
    found = logic.parse((CASES / "logic_ring_b_rising_edge.log").read_text())
    assert found["failures"] == found["order"] == 2680
    assert found["width"] == found["overlap"] == 0


@pytest.mark.parametrize("text", [
    PASSED.replace(" lanes, 48 releases", " lanes, 48 resets"),
    PASSED.replace("unknown 0, ", ""),
    PASSED.replace("3584 samples", "3584.0 samples"),
    PASSED.replace(SUMMARY, SUMMARY[:60]),
], ids=["renamed", "short", "number", "cut"])
def test_a_garbled_summary_fails(text):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse(text)


def test_a_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.parse(PASSED.replace(SUMMARY, ""))


def test_two_summaries_fail():
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.parse(PASSED + SUMMARY + "\n")


def test_failures_that_do_not_add_up_fail():
    with pytest.raises(logic.LogicError, match="do not add up"):
        logic.parse(PASSED.replace("0 failures", "3 failures"))


def test_a_bench_that_checked_nothing_fails():
    with pytest.raises(logic.LogicError, match="checked no slots"):
        logic.parse(PASSED.replace("2680 slots", "0 slots"))


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run(tmp_path, [tmp_path / "phase_generator.sv"])


def test_a_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "phase_generator.sv"
    broken.write_text("module phase_generator (input logic clk\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run", [broken])
