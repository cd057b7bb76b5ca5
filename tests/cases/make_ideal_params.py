"""Block parameter files of ideal and near-ideal receivers for the model's tests."""

import cmath
import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
GOLDEN = (1 + math.sqrt(5)) / 2
TONES = (1, 3, 5, 7)
SIDES = {"p": 1, "n": -1}

# branch side amplitude per volt of source EMF, and a delay common to every branch
SIDE_GAIN = 1.68
DELAY = 150e-12
GR_STEP = 0.0045
CS_STEP = 0.01


PLATES = tuple(f"if_{side}{path}" for path in range(5) for side in "pn")
NODES = PLATES + ("a_p", "a_n", "b_p", "b_n", "c_p", "c_n")

# the sides' outputs of an ideal receiver, small enough to leave every figure as with ideal sources
IDEAL_R_OUT = 1e-3


def spread(index, fraction):
    """A fixed pattern of relative deviations within +-fraction, unequal from one index to the next."""
    return 1 + fraction * ((index * 37 + 11) % 21 - 10) / 10


def wiring(bus=0.0):
    """Wiring near the extracted array's: plates to ground and to their neighbours, sides to ground and to each other."""
    values = {}
    for index, first in enumerate(NODES):
        on_bus = first in NODES[10:]
        values[f"c_wire_{first}_vss"] = bus * (0.4 if on_bus else 0.15) * spread(index, 0.5)
        for second in NODES[index + 1:]:
            both = on_bus and second in NODES[10:]
            near = not on_bus and second in NODES[index + 1:index + 3]
            values[f"c_wire_{first}_{second}"] = bus * (0.03 if both else 0.04 if near else 0.002) * spread(len(values), 0.5)
    return values


def side_admittance(frequency, r_conn, r_out, c_out, coupling):
    """The sides' admittance with the bench's loads on: each side's own r_out and c_out, then coupling, a map of
    (row, column) to a conductance and a capacitance added to that element."""
    omega = 2 * math.pi * frequency
    matrix = [[0j] * 6 for _ in range(6)]
    for index in range(6):
        branch = index // 2
        load = (2 if branch == 1 else 1) / r_conn
        matrix[index][index] = 1 / r_out[branch] + 1j * omega * c_out[branch] + load
    for (row, column), (conductance, capacitance) in coupling.items():
        matrix[row][column] += conductance + 1j * omega * capacitance
    return matrix


def entries(r_out=(IDEAL_R_OUT,) * 3, c_out=(0.0,) * 3, coupling=None, r_zero=500.0, gr_ideal=16, cs_zero=8, b_scale=1.0,
            swap=None, late_falls=None, offset=1.7e-9, link_spread=0.0, bus=0.0):
    """Name -> value of one receiver: the weights 1, 1.618 and 1 at gr_ideal, the LNA common mode crossing zero at cs_zero.

    link_spread varies the connections and zero slots about r_conn and r_zero, bus scales the wiring (1 for about
    half a picofarad on a side of B).
    """
    f_lo, f_if, r_conn = 200e6, 10e6, 250.0
    period = 1 / f_lo
    values = {"r_conn": r_conn, "c_path": 10e-12, "c_pin": 1e-12, "r_pair": 1e4, "f_lo": f_lo, "f_if": f_if,
              "gr_nominal": 16, "cs_nominal": 8}
    for k in range(10):
        values[f"r_zero_{k}"] = r_zero * spread(100 + k, link_spread)
        for path in range(5):
            if (k - 2 * path) % 5:
                for side in "pn":
                    values[f"r_conn_{k}_{path}{side}"] = r_conn * spread(len(values), link_spread)
    values |= wiring(bus * 1e-12)

    edges = {k: (offset + k * period / 10, offset + (k + 1) * period / 10) for k in range(10)}
    if swap:
        first, second = swap
        edges[first], edges[second] = edges[second], edges[first]
    for k, delay in (late_falls or {}).items():
        edges[k] = (edges[k][0], edges[k][1] + delay)
    for k, (rise, fall) in edges.items():
        values[f"rise{k}"] = rise
        values[f"fall{k}"] = fall

    names = [branch + side for branch in "abc" for side in SIDES]
    for tone in TONES:
        matrix = side_admittance(tone * f_lo + f_if, r_conn, r_out, c_out, coupling or {})
        for row, first in enumerate(names):
            for column, second in enumerate(names):
                values[f"y_{first}_{second}_h{tone}_re"] = matrix[row][column].real
                values[f"y_{first}_{second}_h{tone}_im"] = matrix[row][column].imag

    def side_voltage(weight, sign, tone, cs):
        common = CS_STEP * SIDE_GAIN * (cs - cs_zero)
        return weight * (sign * SIDE_GAIN + common) * cmath.exp(-2j * math.pi * (tone * f_lo + f_if) * DELAY)

    def put(name, value):
        values[f"{name}_re"] = value.real
        values[f"{name}_im"] = value.imag

    b_at_nominal = b_scale * GOLDEN * (1 + GR_STEP * (16 - gr_ideal))
    for branch, weight in (("a", 1.0), ("b", b_at_nominal), ("c", 1.0)):
        for side, sign in SIDES.items():
            for tone in TONES:
                for cs in range(16):
                    put(f"v_{branch}{side}_h{tone}_cs{cs}", side_voltage(weight, sign, tone, cs))
    for side, sign in SIDES.items():
        for tone in TONES:
            for gr in range(32):
                weight = b_scale * GOLDEN * (1 + GR_STEP * (gr - gr_ideal))
                put(f"v_b{side}_h{tone}_gr{gr}", side_voltage(weight, sign, tone, 8))
    return values


# couplings near the front end's: each side of A and C to its pair, and one way from b_n to a_n and c_n
COUPLING = {(0, 1): (-0.7e-3, 10e-15), (1, 0): (-0.7e-3, 10e-15), (4, 5): (-0.7e-3, 10e-15), (5, 4): (-0.7e-3, 10e-15),
            (1, 3): (0.3e-3, 80e-15), (5, 3): (0.3e-3, 80e-15), (3, 1): (0.1e-3, 60e-15), (2, 3): (-0.1e-3, 5e-15)}

CASES = {
    "model_ideal": ({}, "ideal sources, weights and edges"),
    "model_realistic": ({"r_out": (100.0, 50.0, 100.0), "r_zero": 700.0}, "branch outputs of 100, 50 and 100 ohm"),
    "model_edges": ({"r_out": (100.0, 50.0, 100.0), "r_zero": 700.0, "late_falls": {0: 30e-12, 4: -50e-12}},
                    "branch outputs of 100, 50 and 100 ohm, phase 0 overlapping phase 1 by 30 ps, 50 ps dead after phase 4"),
    "model_wiring": ({"r_out": (100.0, 50.0, 100.0), "r_zero": 700.0, "late_falls": {0: 30e-12, 4: -50e-12},
                      "link_spread": 0.01, "bus": 1.0},
                     "as model_edges, connections within 1 % of 250 ohm and 0.4 to 0.8 pF on each side"),
    "model_coupled": ({"r_out": (100.0, 50.0, 100.0), "c_out": (0.45e-12, 1.0e-12, 0.45e-12), "r_zero": 700.0,
                       "coupling": COUPLING, "late_falls": {0: 30e-12, 4: -50e-12}, "link_spread": 0.01, "bus": 1.0},
                      "as model_wiring, with the sides' own capacitance and couplings between sides"),
    "model_links": ({"r_out": (100.0, 50.0, 100.0), "r_zero": 700.0, "link_spread": 0.01},
                    "branch outputs of 100, 50 and 100 ohm, connections within 1 % of 250 ohm, no wiring"),
    "model_ba_error": ({"b_scale": 1.01}, "B's voltages 1.01 times the ideal"),
    "model_swap_0_1": ({"swap": (0, 1)}, "edge times of phases 0 and 1 swapped"),
    "model_swap_2_7": ({"swap": (2, 7)}, "edge times of phases 2 and 7 swapped"),
    "model_gr_20_cs_5": ({"gr_ideal": 20, "cs_zero": 5.3}, "ideal B/A at gr code 20, common mode through zero at cs 5.3"),
    "model_gr_34_cs_11": ({"gr_ideal": 34, "cs_zero": 10.7}, "ideal B/A at gr code 34, common mode through zero at cs 10.7"),
}


def text(name):
    changes, title = CASES[name]
    lines = [f"# generated by tests/cases/make_ideal_params.py, {title}"]
    lines += [f"{key} {value:.12g}" for key, value in entries(**changes).items()]
    return "\n".join(lines) + "\n"


def main():
    for name in CASES:
        (FOLDER / f"{name}.params").write_text(text(name))


if __name__ == "__main__":
    main()
