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
    assert (found["lanes"], found["releases"], found["slots"], found["samples"]) == (48, 192, 10893, 13711)
    assert (found["settle_cycles"], found["pd_settle_cycles"]) == (3.0, 2.5)
    assert logic.figures(found) == ["failures = 0", "settle_cycles = 3.00", "pd_settle_cycles = 2.50"]


def test_a_failing_run_counts_its_failures_and_skips_the_messages():
    found = logic.parse((CASES / "logic_ring_b_rising_edge.log").read_text())
    assert found["failures"] == found["order"] == 10893
    assert found["width"] == found["overlap"] == found["gated"] == 0


@pytest.mark.parametrize("reset, pd", [("4.25", "17.50"), ("17.50", "4.25")])
def test_each_settle_figure_keeps_its_pin(reset, pd):
    found = logic.parse(PASSED.replace("3.00 cycles after rst_n and 2.50 after pd",
                                       f"{reset} cycles after rst_n and {pd} after pd"))
    assert (found["settle_cycles"], found["pd_settle_cycles"]) == (float(reset), float(pd))


def test_a_release_kind_without_a_first_phase_prints_no_figure():
    found = logic.parse(PASSED.replace("and 2.50 after pd", "and 0.00 after pd"))
    lines = logic.figures(found)
    assert "logic: no first phase after any release of pd" in lines
    assert not any(line.startswith("pd_settle_cycles") for line in lines)


@pytest.mark.parametrize("text", [
    PASSED.replace(" lanes, 192 releases", " lanes, 192 resets"),
    PASSED.replace("unknown 0, ", ""),
    PASSED.replace("13711 samples", "13711.0 samples"),
    PASSED.replace(SUMMARY, SUMMARY[:60]),
    PASSED.replace(", gated 0)", ")"),
    PASSED.replace("2.50 after pd", "2.5 after pd"),
    PASSED.replace("; first phase at most 3.00 cycles after rst_n and 2.50 after pd", ""),
], ids=["renamed", "short", "number", "cut", "no gated count", "settle digits", "no settle"])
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
        logic.parse(PASSED.replace(" 0 failures", " 3 failures"))


def test_a_bench_that_checked_nothing_fails():
    with pytest.raises(logic.LogicError, match="checked no slots"):
        logic.parse(PASSED.replace("10893 slots", "0 slots"))


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run(tmp_path, [tmp_path / "phase_generator.sv"])


def test_a_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "phase_generator.sv"
    broken.write_text("module phase_generator (input logic clk\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run", [broken])
