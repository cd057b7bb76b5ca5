import cmath
import importlib.util
import math
import pathlib

import numpy as np
import pytest

from measure import front_end


def outputs(a, b, lna_p=1.0, lna_n=-1.0):
    return {"a_p": a / 2, "a_n": -a / 2, "b_p": b / 2, "b_n": -b / 2, "lna_p": lna_p, "lna_n": lna_n}


def test_rows_at_known_frequencies():
    scale = np.arange(200e6, 1410e6 + 1, 10e6)
    assert front_end.rows_at(scale, [200e6, 210e6, 610e6, 1410e6]) == [0, 1, 41, 121]


def test_rows_at_missing_frequency_fails():
    with pytest.raises(front_end.FrontEndError, match="no point at 2.05e"):
        front_end.rows_at(np.arange(200e6, 1410e6 + 1, 10e6), [205e6])


def test_ratio_and_delay_of_a_lagging_b():
    frequency, lag = 610e6, 2e-12
    ratio = front_end.b_over_a(outputs(0.8, 0.8 * 1.618 * cmath.exp(-2j * math.pi * frequency * lag)))
    assert abs(ratio) == pytest.approx(1.618, rel=1e-12)
    assert front_end.delay(ratio, frequency) == pytest.approx(2e-12, rel=1e-9)


def test_ratio_follows_the_sides_not_their_sum():
    voltages = outputs(1.0, 1.6)
    voltages["b_n"] = -voltages["b_n"]
    assert abs(front_end.b_over_a(voltages)) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(front_end.FrontEndError):
        front_end.b_over_a(outputs(0.0, 1.0))


def test_common_over_differential():
    # sum over difference, as the branches bench has it
    assert front_end.common_over_differential_db(outputs(1, 1, 1.01, -0.99)) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(front_end.FrontEndError):
        front_end.common_over_differential_db(outputs(1, 1, 0.5, 0.5))


def test_code_steps():
    values = [1.0, 1.01, 1.03, 1.04]
    mean, smallest, largest = front_end.code_steps_pct(values, 2)
    assert mean == pytest.approx(4 / 3 / 1.03, rel=1e-9)
    assert smallest == pytest.approx(1 / 1.03, rel=1e-9)
    assert largest == pytest.approx(2 / 1.03, rel=1e-9)
    assert front_end.code_steps_pct(list(reversed(values)), 1)[1] == pytest.approx(-2 / 1.03, rel=1e-9)


@pytest.mark.parametrize("values, code", [([-30, -45, -40, -35], 1), ([-30, -35, -40, -45], 3)])
def test_least_wherever_it_is(values, code):
    assert front_end.least(values) == (-45, code)


def test_least_refuses_nan():
    with pytest.raises(front_end.FrontEndError):
        front_end.least([-30, math.nan])


def test_side_ratios_keep_each_side_apart():
    voltages = {"a_p": 0.5, "a_n": -0.25, "b_p": 0.8, "b_n": -0.5}
    assert front_end.side_ratios(voltages) == pytest.approx({"p": 1.6, "n": 2.0})
    swapped = {"a_p": -0.25, "a_n": 0.5, "b_p": -0.5, "b_n": 0.8}
    assert front_end.side_ratios(swapped) == pytest.approx({"p": 2.0, "n": 1.6})


def test_side_ratios_fail_on_a_dead_side():
    with pytest.raises(front_end.FrontEndError, match="no output"):
        front_end.side_ratios({"a_p": 0.0, "a_n": -0.25, "b_p": 0.8, "b_n": -0.5})



def test_admittance_of_a_coupled_two_port():
    # 100 and 50 ohm sides with 10 ohm between them in common, seen as a y matrix
    admittance = np.array([[1 / 100 + 1 / 400, -1 / 400], [-1 / 800 + 2e-3j, 1 / 50 + 1 / 800]])
    impedance = np.linalg.inv(admittance)
    assert front_end.admittance_matrix(impedance) == pytest.approx(admittance, rel=1e-12)
    assert front_end.admittance_matrix(impedance.T) == pytest.approx(admittance.T, rel=1e-12)
    assert front_end.admittance_matrix([[72.0 - 3.6j]])[0][0] == pytest.approx(1 / (72.0 - 3.6j), rel=1e-12)


@pytest.mark.parametrize("impedance, message", [
    ([[1.0, 2.0], [2.0, 4.0]], "singular"),
    ([[1.0, 2.0, 3.0]], "square"),
    ([], "square"),
    ([[1.0, math.nan], [0.0, 1.0]], "not finite"),
])
def test_admittance_refuses_a_bad_matrix(impedance, message):
    with pytest.raises(front_end.FrontEndError, match=message):
        front_end.admittance_matrix(impedance)


def blocks_bench():
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks.py"
    spec = importlib.util.spec_from_file_location("blocks", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_impedance_tables(folder, blocks, impedances, tones):
    """One wrdata table a driven side, as the front-end bench writes them: every node at every tone."""
    names = ["frequency"] + [f"{node}_{part}" for node in blocks.NODES for part in ("re", "im")]
    sides = list(blocks.SIDE_NODES.values())
    for column, side in enumerate(blocks.SIDE_NODES):
        rows = []
        for index, tone in enumerate(tones):
            row = [tone]
            for node in blocks.NODES:
                value = impedances[index][sides.index(node), column] if node in sides else 0.5 + 0.1j
                row += [value.real, value.imag]
            rows.append(" ".join(f"{number:.15e}" for number in row))
        (folder / f"zout_{side}.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_side_admittances_keep_rows_and_columns(tmp_path):
    blocks = blocks_bench()
    tones = [210e6, 610e6, 1010e6, 1410e6]
    rng = np.random.default_rng(7)
    admittances = []
    for index, tone in enumerate(tones):
        coupling = (rng.normal(size=(6, 6)) + 1j * rng.normal(size=(6, 6))) * 1e-4
        coupling[1, 3] = 6e-4 * (index + 1) + 2j * math.pi * tone * 80e-15
        admittances.append(np.diag([0.014, 0.014, 0.029, 0.029, 0.014, 0.014]) + coupling)
    write_impedance_tables(tmp_path, blocks, [np.linalg.inv(matrix) for matrix in admittances], tones)
    found = blocks.side_admittances(tmp_path, tones)
    for expected, matrix in zip(admittances, found):
        assert matrix == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert found[2][1, 3] == pytest.approx(1.8e-3 + 2j * math.pi * 1010e6 * 80e-15, rel=1e-9)
    assert abs(found[2][3, 1] - found[2][1, 3]) > 1e-3


def test_side_admittances_refuse_a_missing_table(tmp_path):
    blocks = blocks_bench()
    tones = [210e6, 610e6, 1010e6, 1410e6]
    write_impedance_tables(tmp_path, blocks, [np.eye(6, dtype=complex) * 70] * 4, tones)
    (tmp_path / "zout_bn.txt").unlink()
    with pytest.raises(blocks.waves.WaveError, match="zout_bn.txt"):
        blocks.side_admittances(tmp_path, tones)
