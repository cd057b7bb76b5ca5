"""Exact periodic steady state of the switched path network, from the eigenvectors of each segment, with no time step.

All sixteen nodes stay in a full nodal matrix. A node without capacitance is removed numerically, and the rest
are solved in the eigenvectors of C^-1 G, which need not be symmetric because the branch sides couple one way.
"""

import math
from pathlib import Path

import numpy as np

SIDES = ("ap", "an", "bp", "bn", "cp", "cn")
NODES = tuple(f"if_{side}{path}" for path in range(5) for side in "pn") + ("a_p", "a_n", "b_p", "b_n", "c_p", "c_n")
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


def capacitance_matrix(values):
    """Maxwell matrix of the sixteen nodes: path capacitors on the plates, wiring from the c_wire entries."""
    matrix = np.zeros((16, 16))
    for index in range(10):
        matrix[index, index] += values["c_path"] + values["c_pin"]
    for first, name in enumerate(NODES):
        matrix[first, first] += values[f"c_wire_{name}_vss"]
        for second in range(first + 1, 16):
            farads = values[f"c_wire_{name}_{NODES[second]}"]
            matrix[first, first] += farads
            matrix[second, second] += farads
            matrix[first, second] -= farads
            matrix[second, first] -= farads
    return matrix


def bench_load(values):
    """Conductance of the front-end bench's connections on each side, two on B."""
    return np.diag([(2 if name[0] == "b" else 1) / values["r_conn"] for name in SIDES])


def side_admittance(values, tone):
    """The sides' admittance matrix at the tone, with the bench's loads on."""
    return np.array([[values[f"y_{row}_{column}_h{tone}_re"] + 1j * values[f"y_{row}_{column}_h{tone}_im"]
                      for column in SIDES] for row in SIDES])


def node_equations(values, mask, sides):
    """conductance and drive of the sixteen nodes, G x = drive i at rest, with phases mask closed and the sides'
    own conductance matrix."""
    matrix = np.zeros((16, 16))
    sources = np.zeros((16, 6))

    def resistor(first, second, resistance):
        conductance = 1 / resistance
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance

    for p in range(5):
        resistor(2 * p, 2 * p + 1, values["r_pair"])
    for k in range(10):
        if mask >> k & 1:
            for p in range(5):
                index = (k - 2 * p) % 10
                if index in (0, 5):
                    resistor(2 * p, 2 * p + 1, values[f"r_zero_{k}"])
                    continue
                branch, crossed = CONNECTION[index]
                resistor(10 + 2 * branch + crossed, 2 * p, values[f"r_conn_{k}_{p}p"])
                resistor(10 + 2 * branch + (not crossed), 2 * p + 1, values[f"r_conn_{k}_{p}n"])
    matrix[10:, 10:] += sides
    sources[10:, :] = np.eye(6)
    return matrix, sources


def reduced(values, mask, tone):
    """conductance, drive and capacitance of the nodes that hold charge, the others solved away."""
    own = side_admittance(values, tone) - bench_load(values)
    omega = 2 * math.pi * (tone * values["f_lo"] + values["f_if"])
    capacitance = capacitance_matrix(values)
    capacitance[10:, 10:] += own.imag / omega
    matrix, sources = node_equations(values, mask, own.real)
    kept = [node for node in range(16) if np.any(capacitance[node] != 0)]
    gone = [node for node in range(16) if node not in kept]
    conductance, drive = matrix[np.ix_(kept, kept)], sources[kept]
    if gone:
        solved = np.linalg.solve(matrix[np.ix_(gone, gone)], np.hstack([matrix[np.ix_(gone, kept)], sources[gone]]))
        conductance = conductance - matrix[np.ix_(kept, gone)] @ solved[:, :len(kept)]
        drive = drive - matrix[np.ix_(kept, gone)] @ solved[:, len(kept):]
    return conductance, drive, capacitance[np.ix_(kept, kept)], kept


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


def norton(values, tone, gr, cs):
    nominal = int(values["gr_nominal"])
    voltages = np.zeros(6, complex)
    for side, name in enumerate(SIDES):
        def phasor(key):
            return values[f"v_{name}_h{tone}_{key}_re"] + 1j * values[f"v_{name}_h{tone}_{key}_im"]
        voltage = phasor(f"cs{cs}")
        if name[0] == "b":
            voltage *= phasor(f"gr{gr}") / phasor(f"gr{nominal}")
        voltages[side] = voltage
    return side_admittance(values, tone) @ voltages


def tone_response(values, tone, gr, cs):
    """Each path's IF phasor and common-mode phasor at the tone, for a tone n f_lo + f_if of 1 V EMF."""
    period = 1 / values["f_lo"]
    omega = 2 * math.pi * (tone * values["f_lo"] + values["f_if"])
    omega_if = 2 * math.pi * values["f_if"]
    currents = norton(values, tone, gr, cs)

    # x(t) = forced e^(j w t) + V e^(lambda (t - start)) V^-1 (x(start) - forced e^(j w start))
    pieces = []
    for start, length, mask in segments(values):
        conductance, drive, capacitance, kept = reduced(values, mask, tone)
        rate_matrix = -np.linalg.solve(capacitance, conductance)
        rates, vectors = np.linalg.eig(rate_matrix)
        inverse = np.linalg.inv(vectors)
        size = len(kept)
        forced = np.linalg.solve(1j * omega * np.eye(size) - rate_matrix, np.linalg.solve(capacitance, drive @ currents))
        pieces.append((start, length, rates, vectors, inverse, forced))
    if kept[:10] != list(range(10)):
        raise ValueError("a path plate has no capacitance")

    def propagate(state, piece, with_source=True):
        start, length, rates, vectors, inverse, forced = piece
        if not with_source:
            return vectors @ (np.exp(rates * length) * (inverse @ state))
        free = state - forced * np.exp(1j * omega * start)
        return vectors @ (np.exp(rates * length) * (inverse @ free)) + forced * np.exp(1j * omega * (start + length))

    monodromy = np.eye(size, dtype=complex)
    for piece in pieces:
        monodromy = np.column_stack([propagate(column, piece, False) for column in monodromy.T])
    state = np.zeros(size, complex)
    for piece in pieces:
        state = propagate(state, piece)
    state = np.linalg.solve(np.exp(1j * omega * period) * np.eye(size) - monodromy, state)

    integrals = {omega_if: np.zeros(size, complex), omega: np.zeros(size, complex)}
    for piece in pieces:
        start, length, rates, vectors, inverse, forced = piece
        free = state - forced * np.exp(1j * omega * start)
        for frequency, total in integrals.items():
            exponent = rates - 1j * frequency
            total += np.exp(-1j * frequency * start) * (vectors @ ((np.exp(exponent * length) - 1) / exponent * (inverse @ free)))
            beat = omega - frequency
            total += forced * (length if beat == 0 else (np.exp(1j * beat * (start + length)) - np.exp(1j * beat * start)) / (1j * beat))
        state = propagate(state, piece)

    at_if, at_tone = integrals[omega_if][:10], integrals[omega][:10]
    if_phasors = (at_if[0::2] - at_if[1::2]) / period
    common_phasors = (at_tone[0::2] + at_tone[1::2]) / 2 / period
    return if_phasors, common_phasors
