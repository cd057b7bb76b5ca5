"""Compression bench: the model's trim search at this corner, then whole-circuit transients of one tone at
f_LO + IF over a sweep of levels, a few side by side on one thread each. Prints the input 1 dB compression
point of the worst path and the gain change of each block along the chain, from the LNA outputs, the three
branch outputs and the IF pins of the same runs.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
import linearity  # noqa: E402
import trim  # noqa: E402
import whole_circuit as circuit  # noqa: E402
from whole_circuit import phasor, waves  # noqa: E402

# Available power of the tone. The lowest level is the small-signal reference and sits where the
# linearity bench's lower level does, so its gain checks that bench's gain at the product.
LEVELS_DBM = (-30.0, -20.0, -16.0, -13.0, -10.0, -7.0)
# levels run at once, one ngspice process each
BATCH = 3

BRANCHES = ("a", "b", "c")
NODES = {"rf_in": ["v(rf_in)"], "lna": ["v(xdut.lna_p)", "v(xdut.lna_n)"]}
NODES |= {f"branch_{branch}": [f"v(xdut.{branch}_p)", f"v(xdut.{branch}_n)"] for branch in BRANCHES}
SAVED = circuit.SAVED + [node for pair in NODES.values() for node in pair]
BLOCKS = ("lna", "branches", "switches")


class CompressionError(ValueError):
    pass


def run_name(dbm):
    return f"level_m{-dbm:g}" if dbm < 0 else f"level_{dbm:g}"


def rf_amplitudes(table, flo):
    """Amplitude (V) at f_LO + IF of rf_in and of each differential node pair, from a fit on the pins' lines."""
    frequency = flo + circuit.FIF
    signals = [table[pair[0]] - table[pair[1]] if len(pair) == 2 else table[pair[0]] for pair in NODES.values()]
    fitted = circuit.line_phasors(table, signals, [frequency], flo)[frequency]
    return {name: abs(value) for name, value in zip(NODES, fitted)}


def crossing(powers, changes, drop=-1.0):
    """Input power (dBm) where the gain change first falls through drop, linear between the levels run."""
    for index in range(1, len(powers)):
        if changes[index] <= drop < changes[index - 1]:
            low, high = changes[index - 1], changes[index]
            return powers[index - 1] + (drop - low) / (high - low) * (powers[index] - powers[index - 1])
    raise CompressionError(f"the gain change runs {min(changes):.3g} to {max(changes):.3g} dB over the sweep, "
                           f"so it does not fall through {drop:g} dB between two levels")


def figures(tables, flo=circuit.FLO):
    """Compression figures from each level's table, keyed by available power (dBm) per tone."""
    powers = sorted(tables)
    if len(powers) < 3:
        raise CompressionError(f"{len(powers)} levels are too few for a compression point")
    emfs = {dbm: linearity.source_emf(dbm) for dbm in powers}
    outputs = {dbm: [abs(value) for value in circuit.if_phasors(tables[dbm], flo=flo)] for dbm in powers}
    nodes = {dbm: rf_amplitudes(tables[dbm], flo) for dbm in powers}

    # gains against the available amplitude, then each level's change against the lowest
    def change(values):
        return [phasor.db(values[dbm] / emfs[dbm] * emfs[powers[0]] / values[powers[0]]) for dbm in powers]

    found, points = {}, []
    for p in range(circuit.PATHS):
        found[f"cg_path{p}_db"] = phasor.conversion_gain_db(outputs[powers[0]][p], emfs[powers[0]] / 2)
        path_changes = change({dbm: outputs[dbm][p] for dbm in powers})
        points.append(crossing(powers, path_changes))
        found[f"ip1db_path{p}_dbm"] = points[-1]
        found |= {f"gain_change_path{p}_{run_name(dbm)}_db": value for dbm, value in zip(powers, path_changes)}
    found["ip1db_dbm"], path = phasor.worst(points)
    found["ip1db_worst_path"] = path
    found["cg_db"] = found[f"cg_path{path}_db"]

    # each block's own gain change: the LNA's from the source, a branch's from the LNA outputs, and the
    # switches' from the mean branch output to the worst path's IF
    node_changes = {name: change({dbm: nodes[dbm][name] for dbm in powers}) for name in NODES}
    branch_mean = [sum(node_changes[f"branch_{branch}"][index] for branch in BRANCHES) / len(BRANCHES)
                   for index in range(len(powers))]
    own = {"rf_in": node_changes["rf_in"], "lna": node_changes["lna"]}
    own |= {f"branch_{branch}": [high - low for high, low in zip(node_changes[f"branch_{branch}"], node_changes["lna"])]
            for branch in BRANCHES}
    own["switches"] = [found[f"gain_change_path{path}_{run_name(dbm)}_db"] - mean for dbm, mean in zip(powers, branch_mean)]
    for name, values in own.items():
        found |= {f"{name}_change_{run_name(dbm)}_db": value for dbm, value in zip(powers, values)}
    for dbm in powers:
        found[f"rf_in_{run_name(dbm)}_mv"] = nodes[dbm]["rf_in"] * 1e3
        found[f"lna_{run_name(dbm)}_mv"] = nodes[dbm]["lna"] * 1e3
        found[f"if_{run_name(dbm)}_mv"] = outputs[dbm][path] * 1e3

    # the block that has lost the most at the first level past the compression point
    past = next(index for index, dbm in enumerate(powers) if dbm >= found["ip1db_dbm"])
    shares = {"lna": own["lna"][past], "branches": min(own[f"branch_{branch}"][past] for branch in BRANCHES),
              "switches": own["switches"][past]}
    limiting = min(shares, key=shares.get)
    found["limiting_block"] = BLOCKS.index(limiting)
    found["limiting_level_dbm"] = powers[past]
    return found, limiting


def measure(folder, flo=circuit.FLO):
    return figures({dbm: waves.read(pathlib.Path(folder) / f"{run_name(dbm)}.txt", ["time"] + SAVED) for dbm in LEVELS_DBM},
                   flo)


def write_deck(folder, dbm, header, cells, gr_code, cs_code, level, flo):
    """A receiver deck with a tone at f_LO + IF of available power dbm, saving the chain's inner nodes too."""
    emf = float(f"{linearity.source_emf(dbm):.6g}")
    title = f"isehr10 compression, tone at f_lo + if, {emf:g} V emf, f_lo {flo:g} Hz, gr_trim {gr_code}, cs_trim {cs_code}"
    return circuit.receiver_deck(folder, run_name(dbm), title, header, cells, 1, emf, gr_code, cs_code, level, flo,
                                 saved=SAVED)


def main():
    bench = "compression"
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    try:
        devices = circuit.check_circuit(cells)
        model = trim.procedure(folder, header, cells, vdd, flo, side_by_side=False)
        gr_code, cs_code = model["gr_code"], model["cs_code"]
        level = model["blocks"]["edges"]["level_a_v"]
        decks = {run_name(dbm): write_deck(folder, dbm, header, cells, gr_code, cs_code, level, flo) for dbm in LEVELS_DBM}
        names = list(decks)
        minutes = {}
        for first in range(0, len(names), BATCH):
            minutes |= circuit.run_side_by_side(folder, {name: decks[name] for name in names[first:first + BATCH]})
        found, limiting = measure(folder, flo)
    except (trim.TrimError, circuit.RunError, waves.WaveError, phasor.PhasorError, CompressionError) as error:
        sys.exit(f"{bench}: {error}")

    found["gr_code"], found["cs_code"] = gr_code, cs_code
    found["mos_devices"] = devices
    found |= {f"run_minutes_{name}": value for name, value in minutes.items()}
    blocks.print_figures(bench, found)
    print(f"limiting block: {limiting} (limiting_block {BLOCKS.index(limiting)} of {', '.join(BLOCKS)}), the largest "
          f"own gain loss at {found['limiting_level_dbm']:g} dBm, the first level past ip1db_dbm")


if __name__ == "__main__":
    main()
