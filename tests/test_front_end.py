import cmath
import math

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
