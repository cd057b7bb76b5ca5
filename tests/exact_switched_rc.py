"""Exact periodic steady state of the switched path network, from the eigenvectors of each segment, with no time step.

The branch nodes stay in a full nodal matrix and are removed numerically, apart from the model's own elimination.
"""

import math
from pathlib import Path

import numpy as np

SIDES = ("ap", "an", "bp", "bn", "cp", "cn")
# weight index -> branch (0 a, 1 b, 2 c) and whether it is connected crossed
CONNECTION = {1: (0, False), 4: (0, False), 2: (1, False), 3: (1, False), 6: (2, True), 9: (2, True), 7: (1, True), 8: (1, True)}


def read(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            name, value = words
            values[name] = float(value)
    return values


def node_equations(values, mask):
    """conductance and drive of c dx/dt = -conductance x + drive v for the ten capacitors, with phases mask closed."""
    matrix = np.zeros((16, 16))
    sources = np.zeros((16, 6))

    def resistor(first, second, conductance):
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance

    for p in range(5):
        resistor(2 * p, 2 * p + 1, 1 / values["r_pair"])
    zero = set()
    for k in range(10):
        if mask >> k & 1:
            for p in range(5):
                index = (k - 2 * p) % 10
                if index in (0, 5):
                    zero.add(p)
                    continue
                branch, crossed = CONNECTION[index]
                resistor(10 + 2 * branch + crossed, 2 * p, 1 / values["r_conn"])
                resistor(10 + 2 * branch + (not crossed), 2 * p + 1, 1 / values["r_conn"])
    for p in zero:
        resistor(2 * p, 2 * p + 1, 1 / values["r_zero"])

    capacitors = list(range(10))
    driven = [10 + side for side in range(6) if values[f"r_out_{SIDES[side]}"] > 0]
    ideal = [side for side in range(6) if values[f"r_out_{SIDES[side]}"] == 0]
    for node in driven:
        conductance = 1 / values[f"r_out_{SIDES[node - 10]}"]
        matrix[node, node] += conductance
        sources[node, node - 10] = conductance
    for side in ideal:
        sources[:, side] -= matrix[:, 10 + side]

    inner = np.ix_(capacitors, capacitors)
    conductance, drive = matrix[inner], sources[capacitors]
    if driven:
        to_branch = np.ix_(capacitors, driven)
        solved = np.linalg.solve(matrix[np.ix_(driven, driven)],
                                 np.hstack([matrix[np.ix_(driven, capacitors)], sources[driven]]))
        conductance = conductance - matrix[to_branch] @ solved[:, :10]
        drive = drive - matrix[to_branch] @ solved[:, 10:]
    return conductance, drive


def segments(values):
    period = 1 / values["f_lo"]
    rise = [values[f"rise{k}"] for k in range(10)]
    fall = [values[f"fall{k}"] for k in range(10)]
    edges = sorted({0.0, period} | {time % period for time in rise + fall})
    for start, stop in zip(edges, edges[1:]):
        if stop - start > 1e-9 * period:
            middle = (start + stop) / 2
            mask = sum(1 << k for k in range(10) if (middle - rise[k]) % period < fall[k] - rise[k])
            yield start, stop - start, mask


def thevenin(values, tone, gr, cs):
    nominal = int(values["gr_nominal"])
    sources = np.zeros(6, complex)
    for side, name in enumerate(SIDES):
        def phasor(key):
            return values[f"v_{name}_h{tone}_{key}_re"] + 1j * values[f"v_{name}_h{tone}_{key}_im"]
        voltage = phasor(f"cs{cs}")
        if name[0] == "b":
            voltage *= phasor(f"gr{gr}") / phasor(f"gr{nominal}")
        load = values["r_conn"] / (2 if name[0] == "b" else 1)
        sources[side] = voltage * (1 + values[f"r_out_{name}"] / load)
    return sources


def tone_response(values, tone, gr, cs):
    """Each path's IF phasor and common-mode phasor at the tone, for a tone n f_lo + f_if of 1 V EMF."""
    period = 1 / values["f_lo"]
    omega = 2 * math.pi * (tone * values["f_lo"] + values["f_if"])
    omega_if = 2 * math.pi * values["f_if"]
    capacitance = values["c_path"] + values["c_pin"]
    sources = thevenin(values, tone, gr, cs)

    # x(t) = forced e^(j w t) + Q e^(lambda (t - start)) Q' (x(start) - forced e^(j w start))
    pieces = []
    for start, length, mask in segments(values):
        conductance, drive = node_equations(values, mask)
        rates, vectors = np.linalg.eigh(-conductance / capacitance)
        forced = np.linalg.solve(1j * omega * np.eye(10) + conductance / capacitance, drive @ sources / capacitance)
        pieces.append((start, length, rates, vectors, forced))

    def propagate(state, piece, with_source=True):
        start, length, rates, vectors, forced = piece
        if not with_source:
            return vectors @ (np.exp(rates * length) * (vectors.T @ state))
        free = state - forced * np.exp(1j * omega * start)
        return vectors @ (np.exp(rates * length) * (vectors.T @ free)) + forced * np.exp(1j * omega * (start + length))

    monodromy = np.eye(10, dtype=complex)
    for piece in pieces:
        monodromy = np.column_stack([propagate(column, piece, False) for column in monodromy.T])
    state = np.zeros(10, complex)
    for piece in pieces:
        state = propagate(state, piece)
    state = np.linalg.solve(np.exp(1j * omega * period) * np.eye(10) - monodromy, state)

    integrals = {omega_if: np.zeros(10, complex), omega: np.zeros(10, complex)}
    for piece in pieces:
        start, length, rates, vectors, forced = piece
        free = state - forced * np.exp(1j * omega * start)
        for frequency, total in integrals.items():
            exponent = rates - 1j * frequency
            total += np.exp(-1j * frequency * start) * (vectors @ ((np.exp(exponent * length) - 1) / exponent * (vectors.T @ free)))
            beat = omega - frequency
            total += forced * (length if beat == 0 else (np.exp(1j * beat * (start + length)) - np.exp(1j * beat * start)) / (1j * beat))
        state = propagate(state, piece)

    if_phasors = (integrals[omega_if][0::2] - integrals[omega_if][1::2]) / period
    common_phasors = (integrals[omega][0::2] + integrals[omega][1::2]) / 2 / period
    return if_phasors, common_phasors
