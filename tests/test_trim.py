import importlib.util
import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("trim", BENCHES / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)
blocks = trim.blocks
params = trim.params


def stand_ins(values, fail=None):
    """Block benches that write their share of a parameter set instead of simulating."""
    shares = {"front_end": params.front_end_names(), "edges": params.edge_names(), "connections": params.array_names()}

    def bench(name):
        def run(folder, header, netlist, vdd, flo=None):
            if name == fail:
                raise blocks.BenchError(f"{name} failed")
            params.write(pathlib.Path(folder) / f"{name}.params", {key: values[key] for key in shares[name]})
            return {"flo": flo}
        return run

    return {name: bench(name) for name in shares}


@pytest.fixture
def ideal():
    return params.read([pathlib.Path(__file__).parent / "cases" / "model_ideal.params"])


@pytest.mark.parametrize("side_by_side", [True, False])
def test_block_parameters_join_the_three_files(tmp_path, monkeypatch, ideal, side_by_side):
    monkeypatch.setattr(blocks, "BENCHES", stand_ins(ideal))
    figures, joined = trim.block_parameters(tmp_path, "header", "cells", 1.2, 300e6, side_by_side)
    assert params.read([joined], params.required_names()) == ideal
    assert figures["edges"] == {"flo": 300e6}
    assert figures["front_end"] == {"flo": 300e6}
    assert figures["connections"] == {"flo": None}


def test_a_failed_block_bench_stops_the_trim(tmp_path, monkeypatch, ideal):
    monkeypatch.setattr(blocks, "BENCHES", stand_ins(ideal, fail="edges"))
    with pytest.raises(trim.TrimError, match="edges failed"):
        trim.block_parameters(tmp_path, "header", "cells", 1.2, 200e6)


def test_an_incomplete_parameter_set_stops_the_trim(tmp_path, monkeypatch, ideal):
    benches = stand_ins(ideal)
    whole = benches["edges"]

    def short(folder, header, netlist, vdd, flo=None):
        whole(folder, header, netlist, vdd, flo)
        path = pathlib.Path(folder) / "edges.params"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("rise3 ")))
        return {}

    benches["edges"] = short
    monkeypatch.setattr(blocks, "BENCHES", benches)
    with pytest.raises(trim.TrimError, match="rise3"):
        trim.block_parameters(tmp_path, "header", "cells", 1.2, 200e6)


def model_figures():
    found = {f"gr_residue_{code}": -40.0 - code for code in range(32)}
    found |= {f"cs_cm_{code}": -60.0 + code for code in range(16)}
    found |= {"gr_code": 31, "cs_code": 0, "gr_end": 1, "cs_end": 1, "blocks_nominal": (16, 8)}
    for name in ("cg", "hrr3", "hrr5", "hrr7"):
        found[f"{name}_untrimmed_db"] = 40.0
        found[f"{name}_trimmed_db"] = 50.0
    return found


def test_residue_table_holds_every_code():
    table = trim.residue_table(model_figures()).splitlines()
    assert table[1] == "word code residue_db"
    assert table[2] == "gr_trim 0 -40.000" and table[33] == "gr_trim 31 -71.000"
    assert table[34] == "cs_trim 0 -60.000" and table[-1] == "cs_trim 15 -45.000"
    assert len(table) == 2 + 32 + 16


def test_residue_table_fails_on_a_missing_code():
    found = model_figures()
    del found["cs_cm_9"]
    with pytest.raises(trim.TrimError, match="cs_cm_9"):
        trim.residue_table(found)


def test_report_names_both_picks_their_margins_and_the_residue_file():
    found = model_figures()
    lines = {name: value for name, value in found.items()} | {"gr_margin": 0, "cs_margin": 0}
    report = trim.procedure_report(lines, found, "tt", 169.4e6, "/tmp/residues.txt")
    assert "f_lo 169.4 MHz" in report
    assert "gr_trim       31       0  yes" in report
    assert "cs_trim        0       0  yes" in report
    assert "HRR3 (dB)                    40.00     50.00" in report
    assert report.rstrip().endswith("every code's residue: /tmp/residues.txt")


def check_module():
    found = importlib.util.spec_from_file_location("trim_check", BENCHES / "trim_check.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def test_vertices_of_transistors_and_model():
    # fast cold: transistors -45.00, -51.20, -52.28 dB, model -42.70, -44.74, -44.52 dB at codes 15 to 17
    transistors = {15: 10 ** (-45.00 / 20), 16: 10 ** (-51.20 / 20), 17: 10 ** (-52.28 / 20)}
    found = check_module().vertex_codes(16, 31, transistors, {15: -42.70, 16: -44.74, 17: -44.52})
    assert found["vertex_transistors_code"] == pytest.approx(16.57, abs=0.005)
    assert found["vertex_model_code"] == pytest.approx(16.42, abs=0.005)
    assert found["vertex_difference_codes"] == pytest.approx(found["vertex_model_code"] - found["vertex_transistors_code"])


def test_vertex_of_an_end_pick_fails():
    module = check_module()
    with pytest.raises(module.codes.CodeError, match="end code"):
        module.vertex_codes(31, 31, {30: 2e-3, 31: 1e-3}, {30: -50.0, 31: -52.0})


def receiver_bench():
    spec = importlib.util.spec_from_file_location("receiver", BENCHES / "receiver.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("model_hrr3, transistor_hrr3, hrr3_error, largest",
                         [(48.7, 58.7, 10.0, 10.0), (58.7, 48.7, 10.0, 10.0), (57.7, 58.7, 1.0, 9.0)])
def test_model_errors_are_absolute_and_the_largest_is_kept(model_hrr3, transistor_hrr3, hrr3_error, largest):
    model = {"hrr3_trimmed_db": model_hrr3, "hrr5_trimmed_db": 62.4, "hrr7_trimmed_db": 68.2}
    transistors = {"hrr3_db": transistor_hrr3, "hrr5_db": 63.8, "hrr7_db": 59.2}
    errors = receiver_bench().model_errors(model, transistors)
    assert errors["model_hrr3_error_db"] == pytest.approx(hrr3_error)
    assert errors["model_hrr5_error_db"] == pytest.approx(1.4)
    assert errors["model_hrr7_error_db"] == pytest.approx(9.0)
    assert errors["model_hrr_error_db"] == pytest.approx(largest)


def test_model_errors_need_every_figure():
    with pytest.raises(KeyError):
        receiver_bench().model_errors({"hrr3_trimmed_db": 50.0, "hrr5_trimmed_db": 60.0}, {"hrr3_db": 50.0, "hrr5_db": 60.0})
