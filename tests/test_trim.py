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
