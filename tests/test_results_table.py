import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("results_table", pathlib.Path(__file__).resolve().parent.parent / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

VALUES = """row,where,value,unit,netlist
hrr3,tt,55.5,dB,configured
hrr3,ss_cold,61.25,dB,configured
phase_settle,tt fclk=1.0g,4,,configured
phase_settle,tt fclk=1.5g,5,,configured
mismatch_yield,"ss_cold, mean of 40 samples",0.975,,configured
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_each_row_and_condition_gets_its_line(tmp_path):
    entries = results_table.read(write(tmp_path, VALUES))
    bounds = {"hrr3": "at least 38", "phase_settle": "at most 20", "mismatch_yield": "at least 0.9"}
    lines = results_table.table("test run", entries, bounds)
    assert lines[2] == "| hrr3 | at least 38 dB | 55.5 | 61.25 |  |  | " + results_table.EXTRACTED + " |"
    assert lines[3].startswith("| phase_settle (fclk=1.0g) | at most 20 | 4 |")
    assert lines[4].startswith("| phase_settle (fclk=1.5g) | at most 20 | 5 |")
    assert lines[5].startswith("| mismatch_yield (mean of 40 samples) | at least 0.9 |  | 0.975 |")
    assert lines[-1] == "Figures from the test run."


def test_a_stretch_limit_keeps_its_unit_by_the_number():
    lines = results_table.table("run", [("nf", "tt", "", 4.6, "dB")], {"nf": "at most 5, stretch"})
    assert lines[2].startswith("| nf | at most 5 dB, stretch | 4.6 |")


def test_limits_from_the_rows(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "nf"\nmax = 5\nstretch = true\n[[spec]]\nname = "gain"\nmin = 9\n')
    assert results_table.limits([path]) == {"nf": "at most 5, stretch", "gain": "at least 9"}


@pytest.mark.parametrize("text, words", [
    ("row,where\nhrr3,tt\n", "no header"),
    (VALUES.replace("ss_cold,61.25", "nokit_cold,61.25"), "no corner"),
    (VALUES.replace("55.5", "high"), "'high'"),
])
def test_garbled_values_fail(tmp_path, text, words):
    with pytest.raises(results_table.TableError, match=words):
        results_table.read(write(tmp_path, text))


def test_a_row_without_a_limit_or_source_fails(tmp_path):
    entries = results_table.read(write(tmp_path, VALUES))
    with pytest.raises(results_table.TableError, match="no limit"):
        results_table.table("run", entries, {"hrr3": "at least 38", "phase_settle": "at most 20"})
    with pytest.raises(results_table.TableError, match="no source"):
        results_table.table("run", [("nokit_row", "tt", "", 1.0, "")], {"nokit_row": "at most 1"})


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="No such file"):
        results_table.read(tmp_path / "none.csv")
