"""hrr3_core bench: the switch array alone, with two transients side by side, one a tone at f_LO + IF and
one at 3 f_LO + IF, on one thread each. Prints the worst path's 3rd-harmonic rejection.

Run by sign-off as a command bench of the drawn core, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD. SIGNOFF_NETLIST holds the array as sign-off simulates it (extracted where it is drawn).
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
import whole_circuit as circuit  # noqa: E402
from whole_circuit import phasor, waves  # noqa: E402

TONES = (1, 3)
LEVEL = 0.2
AMPLITUDE = 0.02
# same step ceiling and tolerance as the whole-circuit runs
CEILING = circuit.CEILING

SAVED = [f"v({pin})" for pin in circuit.PINS]


def write_deck(folder, tone, header, cells, vdd, flo):
    parameters = {"tone": tone, "vdd": vdd, "level": LEVEL, "amp": AMPLITUDE, "flo": flo, "fif": circuit.FIF}
    return circuit.transient_deck(folder, f"tone{tone}", f"switch array alone, tone at {tone} f_lo + if", header, cells,
                                  circuit.ROOT / "benches/core_circuit.sp", parameters, saved=SAVED, ceiling=CEILING)


def rejections(main, residue):
    """Each path's 3rd-harmonic rejection from the IF phasors of the two runs, and the worst of them."""
    values = [phasor.rejection_db(wanted, unwanted) for wanted, unwanted in zip(main, residue)]
    return values, phasor.worst(values)


def main():
    bench = "array"
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    try:
        decks = {f"tone{tone}": write_deck(folder, tone, header, cells, vdd, flo) for tone in TONES}
        minutes = circuit.run_side_by_side(folder, decks)
        outputs = {tone: circuit.if_phasors(waves.read(folder / f"tone{tone}.txt", ["time"] + SAVED), flo=flo) for tone in TONES}
        paths, (worst, index) = rejections(outputs[1], outputs[3])
    except (circuit.RunError, waves.WaveError, phasor.PhasorError, OSError) as error:
        sys.exit(f"{bench}: {error}")

    found = {"hrr3_db": worst, "hrr3_worst_path": index}
    found |= {f"hrr3_path{p}_db": value for p, value in enumerate(paths)}
    found |= {f"if_path{p}_mv": abs(value) * 1e3 for p, value in enumerate(outputs[1])}
    found |= {f"run_minutes_{name}": value for name, value in minutes.items()}
    blocks.print_figures(bench, found)


if __name__ == "__main__":
    main()
