"""Whole-circuit transients of isehr10, run side by side on one thread each, and their IF figures."""

import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
from measure import netlist, phasor, waves  # noqa: E402

PATHS = 5
FLO, FIF = blocks.F_LO, blocks.F_IF
START, STOP = 20e-9, 120e-9
WINDOW = (START, STOP)
# the IF phasors fit these LO harmonics, alone and offset by each IF line
LO_HARMONICS = 11
RF_EMF = 0.02
BLOCKS = ("lna", "amp", "bias", "switch_array", "phase_generator", "if_hold", "isehr10")
# A 20 ps step ceiling took 60 % of the time of ngspice's own 5 ps at reltol 1e-3, for the same
# conversion gain within 0.02 dB and worst-path HRR3 within 0.2 dB at tt. Single paths' HRR moves by up to
# 3 dB at ss_cold, so the receiver bench runs at its own finer ceiling.
CEILING = 20e-12
PINS = [f"if_p{p}" for p in range(PATHS)] + [f"if_n{p}" for p in range(PATHS)]
SAVED = [f"v({pin})" for pin in PINS] + ["i(vsup)"]

# KLU in place of ngspice's default sparse solver: the same time points and a supply current within
# 3 nA of 41 mA over a 12 ns transient at tt, and 68 s in place of 87 s for 30 ns (design notes, Solver)
OPTIONS = "method=gear reltol=1e-3 klu"

DECK = """{title}
.include "{header}"
.include "{netlist}"
{includes}.param {parameters}
.include "{circuit}"
{after}.options {options}
.save {saved}
.tran 5p {stop} 0 {ceiling}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {saved}
.endc
.end
"""


class RunError(RuntimeError):
    pass


def check_circuit(cells):
    """MOS count of the top level; fails unless the simulated netlist is the whole transistor circuit."""
    try:
        text = pathlib.Path(cells).read_text() + (ROOT / "spice/isehr10.spice").read_text()
        return netlist.check_transistor_circuit(text, BLOCKS)["isehr10"]
    except (OSError, netlist.NetlistError) as error:
        raise RunError(f"the simulated netlist is not the transistor circuit: {error}") from None


def parameter_line(values):
    return " ".join(f"{name}={value}" if isinstance(value, str) else f"{name}={value:g}" for name, value in values.items())


def transient_deck(folder, name, title, header, cells, circuit, parameters, after=(), includes=(), saved=SAVED,
                   options=OPTIONS, ceiling=CEILING, stop=STOP):
    """Write folder/name.sp, a transient to stop (s) that tabulates saved in name.txt.

    parameters go on one .param line ahead of the test circuit, after holds the lines behind it and
    includes the files between the netlist and the parameters.
    """
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text(DECK.format(title=title, header=header, netlist=cells, includes="".join(f'.include "{file}"\n' for file in includes),
                                parameters=parameter_line(parameters), circuit=circuit, after="".join(f"{line}\n" for line in after),
                                options=options, saved=" ".join(saved), stop=f"{stop * 1e9:g}n",
                                ceiling=f"{ceiling * 1e12:g}p", table=f"{name}.txt"))
    return deck


def receiver_deck(folder, name, title, header, cells, tone, emf, gr_code, cs_code, level, flo=FLO, sources=None,
                  ceiling=CEILING, stop=STOP, saved=SAVED):
    """A deck of the receiver's test circuit. level is the branch output level (V), emf the RF source's
    peak EMF (V), ceiling bounds the time step (s), stop ends the run (s) and saved lists the vectors kept.

    sources sets the RF source's parameters on a .param line behind the test circuit, which overrides its
    defaults because ngspice keeps the last value of a parameter. In reset every switch is open and the
    path capacitors hold their level by leakage alone, so the operating point fails at ss_cold unless the
    IF pins start near the branch output level.
    """
    if not 0 <= gr_code <= 31 or not 0 <= cs_code <= 15:
        raise RunError(f"no such run: gr_trim {gr_code}, cs_trim {cs_code}")
    parameters = {"tone": tone, "rf_emf": emf, "gr_code": gr_code, "cs_code": cs_code, "fclk": 5 * flo}
    after = [f".param {parameter_line(sources)}"] if sources else []
    after.append(".nodeset " + " ".join(f"v({pin})={level:.4g}" for pin in PINS))
    return transient_deck(folder, name, title, header, cells, ROOT / "benches/receiver_circuit.sp", parameters, after,
                          includes=[ROOT / "spice/isehr10.spice"], saved=saved, ceiling=ceiling, stop=stop)


def write_deck(folder, name, header, cells, tone, gr_code, cs_code, level, flo=FLO, ceiling=CEILING):
    """One transient deck with a tone at tone f_LO + IF."""
    if tone not in (1, 3, 5, 7):
        raise RunError(f"no such run: tone {tone}")
    title = f"isehr10 receiver, tone at {tone} f_lo + if, f_lo {flo:g} Hz, gr_trim {gr_code}, cs_trim {cs_code}"
    return receiver_deck(folder, name, title, header, cells, tone, RF_EMF, gr_code, cs_code, level, flo, ceiling=ceiling)


def run_side_by_side(folder, decks):
    """Start every deck at once, one ngspice process each, and wait; returns each run's minutes."""
    folder = pathlib.Path(folder)
    started, running = time.monotonic(), {}
    for name, deck in decks.items():
        log = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", pathlib.Path(deck).name], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    minutes, failed = {}, []
    for name, (process, log) in running.items():
        process.wait()
        log.close()
        minutes[name] = (time.monotonic() - started) / 60
        bad = blocks.log_failures((folder / f"{name}.log").read_text(errors="replace"))
        if process.returncode or bad:
            failed.append(f"{name}: exit {process.returncode}, {bad[0] if bad else 'no error line'}")
    if failed:
        raise RunError("ngspice failed: " + "; ".join(failed) + f" (logs in {folder})")
    return minutes


def read(folder, name):
    return waves.read(pathlib.Path(folder) / f"{name}.txt", ["time"] + SAVED)


def run_lo():
    """The LO frequency of this run (Hz), which sign-off passes as SIGNOFF_FLO when a run sets flo."""
    text = os.environ.get("SIGNOFF_FLO", str(FLO))
    try:
        return float(text)
    except ValueError:
        raise phasor.PhasorError(f"SIGNOFF_FLO is {text!r}, not a frequency in hertz") from None


def pin_lines(flo, lines, baseband=()):
    """Lines an IF pin carries: each IF line and baseband line, and every LO harmonic up to LO_HARMONICS
    alone and offset by each IF line."""
    found = list(lines) + [line for line in baseband if line not in lines]
    for k in range(1, LO_HARMONICS + 1):
        found += [k * flo] + [k * flo + sign * line for line in lines for sign in (-1, 1)]
    return found


def line_phasors(table, signals, frequencies, flo=None, lines=(FIF,), baseband=(), window=WINDOW):
    """Phasors of each of signals (sampled at table's time) at frequencies, from one fit on the lines the IF
    pins carry at flo, the run's LO unless given, as one row a signal keyed by frequency."""
    flo = run_lo() if flo is None else flo
    lowest = min(list(lines) + list(baseband))
    if (window[1] - window[0]) * lowest < 1 - 1e-6:
        raise phasor.PhasorError(f"the window {window[0]:g} to {window[1]:g} s is shorter than one period of {lowest:g} Hz")
    known = pin_lines(flo, lines, baseband)
    wanted = []
    for frequency in frequencies:
        near = [index for index, line in enumerate(known) if abs(line - frequency) < 1e-3]
        if not near:
            known.append(frequency)
        wanted.append(near[0] if near else len(known) - 1)
    fitted = phasor.fit(table["time"], signals, known, *window)
    return {frequency: list(fitted[:, index]) for frequency, index in zip(frequencies, wanted)}


def _differential(table, p):
    return table[f"v(if_p{p})"] - table[f"v(if_n{p})"]


def _common(table, p):
    return (table[f"v(if_p{p})"] + table[f"v(if_n{p})"]) / 2


def if_spectrum(table, frequencies, flo=None, lines=(FIF,), baseband=(), window=WINDOW):
    """Each path's differential IF phasors (V) at every one of frequencies, keyed by frequency.

    The phasors come from a least-squares fit on the lines the IF pins carry at flo (the run's LO unless
    given): the IF lines, each LO harmonic alone and offset by each of them, and the baseband lines, which
    are too weak to leave a ripple of note. They hold at an LO whose period does not divide the window. The
    window must keep a whole period of the lowest line, because the ripple does not average out over less.
    """
    return line_phasors(table, [_differential(table, p) for p in range(PATHS)], frequencies, flo, lines, baseband, window)


def if_phasors(table, frequency=FIF, flo=None, lines=(FIF,), baseband=(), window=WINDOW):
    """Each path's differential IF phasor at frequency, volts."""
    return if_spectrum(table, [frequency], flo, lines, baseband, window)[frequency]


def common_mode(table, frequency, flo=None, lines=(FIF,), baseband=(), window=WINDOW):
    """Each path's common-mode amplitude (if_p + if_n)/2 at frequency, volts."""
    signals = [_common(table, p) for p in range(PATHS)]
    return [abs(value) for value in line_phasors(table, signals, [frequency], flo, lines, baseband, window)[frequency]]


def supply_power(table, vdd):
    inside = (table["time"] >= START) & (table["time"] <= STOP)
    current = -phasor.np.trapezoid(table["i(vsup)"][inside], table["time"][inside]) / (STOP - START)
    return current * vdd
