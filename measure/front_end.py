"""Figures of the front end from its branch-side and LNA phasors against the trim codes."""

import cmath
import math

import numpy as np


class FrontEndError(ValueError):
    pass


def rows_at(scale, frequencies, tolerance=1.0):
    """Index of the sweep point at each wanted frequency; one farther than tolerance (Hz) is an error."""
    scale = np.asarray(scale, dtype=float)
    rows = []
    for frequency in frequencies:
        row = int(np.abs(scale - frequency).argmin())
        if abs(scale[row] - frequency) > tolerance:
            raise FrontEndError(f"the sweep has no point at {frequency:g} Hz (nearest {scale[row]:g} Hz)")
        rows.append(row)
    return rows


def b_over_a(voltages):
    """Differential output of B over that of A, from the node phasors of one point."""
    differential_a = voltages["a_p"] - voltages["a_n"]
    if differential_a == 0:
        raise FrontEndError("branch A has no differential output")
    return (voltages["b_p"] - voltages["b_n"]) / differential_a


def side_ratios(voltages):
    """|B / A| on each output side alone, {"p": ..., "n": ...}."""
    if voltages["a_p"] == 0 or voltages["a_n"] == 0:
        raise FrontEndError("a side of branch A has no output")
    return {side: abs(voltages[f"b_{side}"] / voltages[f"a_{side}"]) for side in ("p", "n")}


def delay(ratio, frequency):
    """Group-delay-like lag of B behind A, from the phase of their ratio at one frequency (s)."""
    return -cmath.phase(ratio) / (2 * math.pi * frequency)


def common_over_differential_db(voltages):
    plus, minus = voltages["lna_p"], voltages["lna_n"]
    if plus == minus or plus + minus == 0:
        raise FrontEndError("the LNA's common or differential output is zero")
    return 20 * math.log10(abs((plus + minus) / (plus - minus)))


def code_steps_pct(values, nominal):
    """Mean, least and largest step from code to code, in % of the value at the nominal code."""
    if len(values) < 2 or not values[nominal]:
        raise FrontEndError("need two codes and a nonzero value at the nominal one")
    steps = [(after - before) / values[nominal] * 100 for before, after in zip(values, values[1:])]
    return sum(steps) / len(steps), min(steps), max(steps)


def least(values):
    """The least value and its code (the first, if two are equal)."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise FrontEndError("no values, or one is not finite")
    smallest = min(values)
    return smallest, values.index(smallest)


def admittance_matrix(impedances):
    """Admittance matrix of an n-port from its impedance matrix, whose element [row][column] is the voltage at
    row per ampere into column."""
    matrix = np.asarray(impedances, dtype=complex)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise FrontEndError(f"an impedance matrix must be square, not of shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise FrontEndError("the impedance matrix holds a value that is not finite")
    if np.linalg.cond(matrix) > 1e12:
        raise FrontEndError("the impedance matrix is singular")
    return np.linalg.inv(matrix)
