"""Linearity bench: the model's trim search at this corner, then two whole-circuit transients side by side on
one thread each, both with two equal tones at f_LO + 20 MHz and f_LO + 30 MHz, at two levels 6 dB apart.
Prints the input-referred IIP3 of the worst path from the third-order product 2 f1 - f2 at f_LO + 10 MHz.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
import trim  # noqa: E402
import whole_circuit as circuit  # noqa: E402
from whole_circuit import phasor, waves  # noqa: E402

SOURCE_OHMS = 50

# Available power per tone. At -30 and -24 dBm the product at 10 MHz lay no higher than the content of
# the 50 and 60 MHz bins, where no third-order product falls, 55 to 59 dB below the tones, so it was not
# measured there. At -18 dBm it stands 25 dB below the tones and alike on all five paths, but the tones
# have lost 0.9 dB of gain there, so the slope to -12 dBm falls below 2.5.
LEVELS_DBM = {"lower": -18.0, "upper": -12.0}

# IF frequencies in multiples of f_IF: the tones, and their products 2 f1 - f2 and 2 f2 - f1
TONES = (2, 3)
PRODUCT, UPPER_PRODUCT = 1, 4
SLOPE_RANGE = (2.5, 3.5)


class LinearityError(ValueError):
    pass


def source_emf(dbm):
    """Peak EMF (V) of a source whose available power into SOURCE_OHMS is dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    """Power (dBm) that a peak available amplitude (V, half the EMF) carries into SOURCE_OHMS."""
    if not amplitude > 0:
        raise LinearityError(f"an amplitude of {amplitude:g} V has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def gain_at_product(gain_low, gain_high):
    """Amplitude gain at f_IF from the gains at 2 f_IF and 3 f_IF, by a one-pole fit.

    A single pole makes 1/|G|^2 a straight line in f^2, which is extrapolated from 4 and 9 f_IF^2 to 1 f_IF^2.
    """
    inverse = [1 / gain ** 2 for gain in (gain_low, gain_high)]
    slope = (inverse[1] - inverse[0]) / (TONES[1] ** 2 - TONES[0] ** 2)
    at_product = inverse[0] + slope * (PRODUCT ** 2 - TONES[0] ** 2)
    if not at_product > 0:
        raise LinearityError(f"the gains {gain_low:g} and {gain_high:g} at {TONES[0]} and {TONES[1]} f_IF fit no pole")
    return 1 / math.sqrt(at_product)


def if_outputs(table):
    """Each path's IF amplitudes (V) at 1 to 4 f_IF."""
    return {n: [abs(value) for value in circuit.if_phasors(table, n * circuit.FIF)] for n in (PRODUCT, *TONES, UPPER_PRODUCT)}


def figures(tables, emfs):
    """Linearity figures from the lower and upper level's tables, and the source EMF per tone (V) of each."""
    if set(tables) != set(LEVELS_DBM) or set(emfs) != set(LEVELS_DBM):
        raise LinearityError(f"the runs are {', '.join(tables)}, not {', '.join(LEVELS_DBM)}")
    outputs = {level: if_outputs(table) for level, table in tables.items()}
    power = {level: available_dbm(emf / 2) for level, emf in emfs.items()}
    if not power["upper"] > power["lower"]:
        raise LinearityError("the upper level is not above the lower")
    found = {"p_in_lower_dbm": power["lower"], "p_in_upper_dbm": power["upper"]}

    lower, upper = outputs["lower"], outputs["upper"]
    available = emfs["lower"] / 2
    iip3, slopes = [], []
    for p in range(circuit.PATHS):
        gains = [lower[n][p] / available for n in TONES]
        gain = gain_at_product(*gains)
        product_in = available_dbm(lower[PRODUCT][p] / gain)
        iip3.append((3 * power["lower"] - product_in) / 2)
        slopes.append((phasor.db(upper[PRODUCT][p]) - phasor.db(lower[PRODUCT][p])) / (power["upper"] - power["lower"]))
        found |= {f"cg_{n}0mhz_path{p}_db": phasor.db(value) for n, value in zip(TONES, gains)}
        found[f"cg_10mhz_path{p}_db"] = phasor.db(gain)
        found[f"compression_path{p}_db"] = phasor.db(upper[TONES[0]][p] / lower[TONES[0]][p] * emfs["lower"] / emfs["upper"])
        found[f"im3_10mhz_path{p}_dbc"] = phasor.db(lower[PRODUCT][p] / lower[TONES[0]][p])
        found[f"im3_40mhz_path{p}_dbc"] = phasor.db(lower[UPPER_PRODUCT][p] / lower[TONES[1]][p])

    found["iip3_dbm"], path = phasor.worst(iip3)
    found["iip3_worst_path"] = path
    found |= {f"iip3_path{p}_dbm": value for p, value in enumerate(iip3)}
    found["cg_10mhz_db"] = found[f"cg_10mhz_path{path}_db"]
    found["im3_slope"] = slopes[path]
    found |= {f"im3_slope_path{p}": value for p, value in enumerate(slopes)}
    found["weakly_nonlinear"] = int(all(SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1] for value in slopes))
    return found


def measure(folder, emfs):
    return figures({level: circuit.read(folder, level) for level in LEVELS_DBM}, emfs)


def main():
    bench = "linearity"
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    emfs = {level: float(f"{source_emf(dbm):.6g}") for level, dbm in LEVELS_DBM.items()}
    try:
        devices = circuit.check_circuit(cells)
        # block benches one at a time, so that the bench never holds more than two ngspice processes
        model = trim.procedure(folder, header, cells, vdd, flo, side_by_side=False)
        gr_code, cs_code = model["gr_code"], model["cs_code"]
        level = model["blocks"]["edges"]["level_a_v"]
        decks = {}
        for name, emf in emfs.items():
            title = (f"isehr10 two tones at f_lo + {TONES[0]} and {TONES[1]} if, {emf:g} V emf each, f_lo {flo:g} Hz, "
                     f"gr_trim {gr_code}, cs_trim {cs_code}")
            sources = {"ftone": f"{{flo + {TONES[0]}*fif}}", "rf_emf2": emf, "ftone2": f"{{flo + {TONES[1]}*fif}}"}
            decks[name] = circuit.receiver_deck(folder, name, title, header, cells, 1, emf, gr_code, cs_code, level, flo,
                                                sources=sources)
        minutes = circuit.run_side_by_side(folder, decks)
        found = measure(folder, emfs)
    except (trim.TrimError, circuit.RunError, waves.WaveError, phasor.PhasorError, LinearityError) as error:
        sys.exit(f"{bench}: {error}")

    found["gr_code"], found["cs_code"] = gr_code, cs_code
    found["mos_devices"] = devices
    found |= {f"run_minutes_{name}": value for name, value in minutes.items()}
    blocks.print_figures(bench, found)
    print(f"gain at the product: cg_10mhz_db from a one-pole fit through cg_20mhz_db and cg_30mhz_db of each path "
          f"at {LEVELS_DBM['lower']:g} dBm per tone")
    if not found["weakly_nonlinear"]:
        worst = max(range(circuit.PATHS), key=lambda p: abs(found[f"im3_slope_path{p}"] - 3))
        print(f"not weakly nonlinear: the IM3 slope of path {worst} is {found[f'im3_slope_path{worst}']:.3g} dB/dB "
              f"between {LEVELS_DBM['lower']:g} and {LEVELS_DBM['upper']:g} dBm per tone, outside "
              f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}")


if __name__ == "__main__":
    main()
