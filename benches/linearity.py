"""Linearity bench: the model's trim search at this corner, then two whole-circuit transients side by side on
one thread each, both with two equal tones at f_LO + 15 MHz and f_LO + 20 MHz, at two levels 6 dB apart.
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

# Available power per tone. At -36 dBm the product is only 7 to 9 uV, near the start-up content that
# remains in the window, and above -24 dBm the gain starts to fall.
LEVELS_DBM = {"lower": -30.0, "upper": -24.0}

# IF lines in multiples of 5 MHz: the tones, their products 2 f1 - f2 and 2 f2 - f1, and every line up to
# 40 MHz, which the fit holds. The second-order products (f2 - f1, 2 f1, f1 + f2, 2 f2) fall on 1, 6, 7 and
# 8, clear of the product's own IF. Only the tones are strong enough to leave a ripple at k f_LO +- f.
BIN = 5e6
TONES = (3, 4)
PRODUCT, UPPER_PRODUCT = 2, 5
BASEBAND = tuple(n * BIN for n in range(1, 9))

# The tones start at 0 ns. The circuit's start-up content falls below 9 uV from 40 ns on, so the window
# opens at 60 ns and holds one whole period of 5 MHz.
WINDOW = (60e-9, 260e-9)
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


def megahertz(n):
    return f"{n * BIN / 1e6:g}mhz"


def gain_at_product(gain_low, gain_high):
    """Amplitude gain at the product's IF from the gains at the two tones' IFs, by a one-pole fit.

    A single pole makes 1/|G|^2 a straight line in f^2, which is extrapolated from the tones to the product.
    """
    inverse = [1 / gain ** 2 for gain in (gain_low, gain_high)]
    slope = (inverse[1] - inverse[0]) / (TONES[1] ** 2 - TONES[0] ** 2)
    at_product = inverse[0] + slope * (PRODUCT ** 2 - TONES[0] ** 2)
    if not at_product > 0:
        raise LinearityError(f"the gains {gain_low:g} and {gain_high:g} at {megahertz(TONES[0])} and "
                             f"{megahertz(TONES[1])} fit no pole")
    return 1 / math.sqrt(at_product)


def if_outputs(table, flo):
    """Each path's IF amplitudes (V) at the tones and both products, keyed by multiple of BIN."""
    wanted = (PRODUCT, *TONES, UPPER_PRODUCT)
    spectrum = circuit.if_spectrum(table, [n * BIN for n in wanted], flo, [n * BIN for n in TONES], BASEBAND, WINDOW)
    return {n: [abs(value) for value in spectrum[n * BIN]] for n in wanted}


def figures(tables, emfs, flo=circuit.FLO):
    """Linearity figures from the lower and upper level's tables, and the source EMF per tone (V) of each."""
    if set(tables) != set(LEVELS_DBM) or set(emfs) != set(LEVELS_DBM):
        raise LinearityError(f"the runs are {', '.join(tables)}, not {', '.join(LEVELS_DBM)}")
    outputs = {level: if_outputs(table, flo) for level, table in tables.items()}
    power = {level: available_dbm(emf / 2) for level, emf in emfs.items()}
    if not power["upper"] > power["lower"]:
        raise LinearityError("the upper level is not above the lower")
    found = {"p_in_lower_dbm": power["lower"], "p_in_upper_dbm": power["upper"]}

    lower, upper = outputs["lower"], outputs["upper"]
    available = {level: emf / 2 for level, emf in emfs.items()}
    iip3, slopes, changes = [], [], []
    for p in range(circuit.PATHS):
        gains = [lower[n][p] / available["lower"] for n in TONES]
        gain = gain_at_product(*gains)
        product_in = available_dbm(lower[PRODUCT][p] / gain)
        iip3.append((3 * power["lower"] - product_in) / 2)
        slopes.append((phasor.db(upper[PRODUCT][p]) - phasor.db(lower[PRODUCT][p])) / (power["upper"] - power["lower"]))
        change = [phasor.db(upper[n][p] / available["upper"] / gains[index]) for index, n in enumerate(TONES)]
        changes.append(max(change, key=abs))
        found |= {f"cg_{megahertz(n)}_path{p}_db": phasor.db(value) for n, value in zip(TONES, gains)}
        found[f"cg_{megahertz(PRODUCT)}_path{p}_db"] = phasor.db(gain)
        found[f"gain_change_path{p}_db"] = changes[-1]
        found[f"im3_{megahertz(PRODUCT)}_path{p}_dbc"] = phasor.db(lower[PRODUCT][p] / lower[TONES[0]][p])
        found[f"im3_{megahertz(UPPER_PRODUCT)}_path{p}_dbc"] = phasor.db(lower[UPPER_PRODUCT][p] / lower[TONES[1]][p])
        found[f"im3_{megahertz(PRODUCT)}_path{p}_uv"] = lower[PRODUCT][p] * 1e6

    found["iip3_dbm"], path = phasor.worst(iip3)
    found["iip3_worst_path"] = path
    found |= {f"iip3_path{p}_dbm": value for p, value in enumerate(iip3)}
    found[f"cg_{megahertz(PRODUCT)}_db"] = found[f"cg_{megahertz(PRODUCT)}_path{path}_db"]
    found["im3_slope"] = slopes[path]
    found |= {f"im3_slope_path{p}": value for p, value in enumerate(slopes)}
    found["gain_change_db"] = max(changes, key=abs)
    found["weakly_nonlinear"] = int(all(SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1] for value in slopes))
    return found


def measure(folder, emfs, flo=circuit.FLO):
    return figures({level: circuit.read(folder, level) for level in LEVELS_DBM}, emfs, flo)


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
            title = (f"isehr10 two tones at f_lo + {megahertz(TONES[0])} and {megahertz(TONES[1])}, {emf:g} V emf each, "
                     f"f_lo {flo:g} Hz, gr_trim {gr_code}, cs_trim {cs_code}")
            sources = {"ftone": f"{{flo + {TONES[0] * BIN / circuit.FIF:g}*fif}}", "rf_emf2": emf,
                       "ftone2": f"{{flo + {TONES[1] * BIN / circuit.FIF:g}*fif}}"}
            decks[name] = circuit.receiver_deck(folder, name, title, header, cells, 1, emf, gr_code, cs_code, level,
                                                flo, sources=sources, stop=WINDOW[1])
        minutes = circuit.run_side_by_side(folder, decks)
        found = measure(folder, emfs, flo)
    except (trim.TrimError, circuit.RunError, waves.WaveError, phasor.PhasorError, LinearityError) as error:
        sys.exit(f"{bench}: {error}")

    found["gr_code"], found["cs_code"] = gr_code, cs_code
    found["mos_devices"] = devices
    found |= {f"run_minutes_{name}": value for name, value in minutes.items()}
    blocks.print_figures(bench, found)
    print(f"gain at the product: cg_{megahertz(PRODUCT)}_db from a one-pole fit through cg_{megahertz(TONES[0])}_db "
          f"and cg_{megahertz(TONES[1])}_db of each path at {LEVELS_DBM['lower']:g} dBm per tone")
    if not found["weakly_nonlinear"]:
        worst = max(range(circuit.PATHS), key=lambda p: abs(found[f"im3_slope_path{p}"] - 3))
        print(f"not weakly nonlinear: the IM3 slope of path {worst} is {found[f'im3_slope_path{worst}']:.3g} dB/dB "
              f"between {LEVELS_DBM['lower']:g} and {LEVELS_DBM['upper']:g} dBm per tone, outside "
              f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}")


if __name__ == "__main__":
    main()
