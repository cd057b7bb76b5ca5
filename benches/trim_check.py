"""Transistor check of the model's trim picks: whole-circuit transients at the picked code and both
one-LSB neighbours. `trim_check.py ratio` checks gr_trim by the IF residue of a tone at 3 f_LO + IF,
`trim_check.py cs` checks cs_trim by the common mode at the IF pins for a tone at f_LO + IF.
The ratio check also prints where the parabola through the three residues in power has its vertex, on
transistors and on the model, and fails on an end-code pick instead of extrapolating.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
import trim  # noqa: E402
from measure import codes  # noqa: E402
import whole_circuit as circuit  # noqa: E402
from whole_circuit import phasor  # noqa: E402

# the picked cs code runs once more at half the step ceiling
REPEAT_CEILING = circuit.CEILING / 2

WORDS = {
    "ratio": {"bench": "trim_ratio", "code": "gr_code", "last": 31, "tone": 3},
    "cs": {"bench": "trim_cs", "code": "cs_code", "last": 15, "tone": 1},
}


def residue(kind, table, flo):
    """Largest residue over the five paths per volt of source EMF: the IF of the harmonic's tone for
    gr_trim, the common mode at the tone frequency for cs_trim."""
    if kind == "ratio":
        values = [abs(value) for value in circuit.if_phasors(table, flo=flo)]
    else:
        values = circuit.common_mode(table, flo + circuit.FIF, flo=flo)
    return max(values) / circuit.RF_EMF


def main():
    kind = sys.argv[1] if len(sys.argv) == 2 else None
    if kind not in WORDS:
        sys.exit("usage: trim_check.py ratio|cs")
    word = WORDS[kind]
    bench = word["bench"]
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    try:
        circuit.check_circuit(cells)
        model = trim.procedure(folder, header, cells, vdd, flo)
        pick = model[word["code"]]
        level = model["blocks"]["edges"]["level_a_v"]
        checked = [pick] + codes.neighbours(pick, word["last"])
        runs = {}
        for code in checked:
            gr_code = code if kind == "ratio" else model["gr_code"]
            cs_code = code if kind == "cs" else model["cs_code"]
            runs[f"code{code}"] = circuit.write_deck(folder, f"code{code}", header, cells, word["tone"], gr_code, cs_code, level, flo)
        if kind == "cs":
            runs["repeat"] = circuit.write_deck(folder, "repeat", header, cells, word["tone"], model["gr_code"], pick, level, flo,
                                                ceiling=REPEAT_CEILING)
        minutes = circuit.run_side_by_side(folder, runs)
        residues = {code: residue(kind, circuit.read(folder, f"code{code}"), flo) for code in checked}
        repeat = residue(kind, circuit.read(folder, "repeat"), flo) if kind == "cs" else None
        model_residues = {code: trim.model_residue_db(model, kind, code) for code in checked}
    except (trim.TrimError, circuit.RunError, circuit.waves.WaveError, phasor.PhasorError) as error:
        sys.exit(f"{bench}: {error}")

    print(f"{word['code']} = {pick}")
    for code in checked:
        print(f"residue_db_code{code} = {phasor.db(residues[code]):.6g}")
        print(f"model_residue_db_code{code} = {model_residues[code]:.6g}")
    for name, value in minutes.items():
        print(f"run_minutes_{name} = {value:.4g}")
    if repeat is not None:
        change = abs(repeat - residues[pick])
        print(f"repeat_residue_db = {phasor.db(repeat):.6g}")
        print(f"step_change_db = {phasor.db(change) if change > 0 else -math.inf:.6g}")
        steps = [abs(residues[code] - residues[pick]) for code in codes.neighbours(pick, word["last"])]
        if not all(step > change for step in steps):
            sys.exit(f"{bench}: a code-to-code difference ({min(steps):.3g}) does not exceed the change between two "
                     f"time-step settings ({change:.3g}), so the ranking is numerical noise")
    print(f"lower_neighbours = {codes.lower_neighbours(pick, word['last'], residues)}")
    if kind == "ratio":
        try:
            vertices = vertex_codes(pick, word["last"], residues, model_residues)
        except codes.CodeError as error:
            sys.exit(f"{bench}: {error}")
        for name, value in vertices.items():
            print(f"{name} = {value:.4g}")


def vertex_codes(pick, last, residues, model_residues_db):
    """Fractional optimum of the transistors and of the model, from the residues in power, and their difference."""
    transistors = codes.vertex(pick, last, {code: value ** 2 for code, value in residues.items()})
    model = codes.vertex(pick, last, {code: 10 ** (value / 10) for code, value in model_residues_db.items()})
    return {"vertex_transistors_code": transistors, "vertex_model_code": model,
            "vertex_difference_codes": model - transistors}


if __name__ == "__main__":
    main()
