"""Whole-circuit receiver bench: four transients, one a tone at n f_LO + IF, side by side on one thread each.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
Prints the conversion gain and harmonic rejection of the worst path, power, and the trim codes used.
"""

import math
import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import netlist, phasor, waves  # noqa: E402

TONES = (1, 3, 5, 7)
PATHS = 5
FLO, FIF = 200e6, 10e6
START, STOP = 20e-9, 120e-9
RF_EMF = 0.02
BLOCKS = ("lna", "amp", "bias", "switch_array", "phase_generator", "isehr10")
ROOT = pathlib.Path(__file__).resolve().parent.parent

# nominal codes until the trim search on the model exists
GR_CODE, CS_CODE = 16, 8

DECK = """receiver, tone at {tone} f_lo + if
.include "{header}"
.include "{netlist}"
.include "{root}/spice/isehr10.spice"
.param tone={tone} rf_emf={emf} gr_code={gr_code} cs_code={cs_code}
.include "{root}/benches/receiver_circuit.sp"
.options method=gear reltol=1e-3
.save {saved}
.tran 5p {stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {saved}
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"receiver: {name} is not set; run this bench through signoff")
    return value


def write_decks(folder, header, cells):
    saved = " ".join([f"v(if_p{p}) v(if_n{p})" for p in range(PATHS)] + ["i(vsup)"])
    decks = {}
    for tone in TONES:
        deck = folder / f"tone{tone}.sp"
        deck.write_text(DECK.format(tone=tone, header=header, netlist=cells, root=ROOT, emf=RF_EMF, gr_code=GR_CODE,
                                    cs_code=CS_CODE, saved=saved, stop=f"{STOP * 1e9:g}n", table=f"tone{tone}.txt"))
        decks[tone] = deck
    return decks


def run_side_by_side(folder, decks):
    """Start every deck at once, one ngspice thread each; return each run's seconds. Exits on any failure."""
    started, running = time.monotonic(), {}
    for tone, deck in decks.items():
        log = open(folder / f"tone{tone}.log", "w")
        running[tone] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
    seconds, failed = {}, []
    for tone, (process, log) in running.items():
        process.wait()
        log.close()
        seconds[tone] = time.monotonic() - started
        text = (folder / f"tone{tone}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line
               or "simulation(s) aborted" in line]
        if process.returncode or bad:
            failed.append(f"tone {tone}: exit {process.returncode}, {bad[0] if bad else 'no error line'}")
    if failed:
        sys.exit("receiver: ngspice failed: " + "; ".join(failed) + f" (logs in {folder})")
    return seconds


def path_phasors(table):
    time_axis = table["time"]
    return [phasor.phasor(time_axis, table[f"v(if_p{p})"] - table[f"v(if_n{p})"], FIF, START, STOP) for p in range(PATHS)]


def figures(tables, vdd):
    available = RF_EMF / 2
    outputs = {tone: path_phasors(table) for tone, table in tables.items()}
    gains = [phasor.conversion_gain_db(value, available) for value in outputs[1]]
    found = {"cg_db": phasor.worst(gains)[0]}
    for p, gain in enumerate(gains):
        found[f"cg_path{p}_db"] = gain
    for tone in TONES[1:]:
        rejections = [phasor.rejection_db(main, residue) for main, residue in zip(outputs[1], outputs[tone])]
        found[f"hrr{tone}_db"] = phasor.worst(rejections)[0]
        for p, value in enumerate(rejections):
            found[f"hrr{tone}_path{p}_db"] = value
    main = tables[1]
    inside = (main["time"] >= START) & (main["time"] <= STOP)
    current = -phasor.np.trapezoid(main["i(vsup)"][inside], main["time"][inside]) / (STOP - START)
    found["power_mw"] = current * vdd * 1e3
    return found


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, cells, vdd = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDD"))
    try:
        devices = netlist.check_transistor_circuit(pathlib.Path(cells).read_text() + (ROOT / "spice/isehr10.spice").read_text(), BLOCKS)
    except (OSError, netlist.NetlistError) as error:
        sys.exit(f"receiver: the simulated netlist is not the transistor circuit: {error}")
    seconds = run_side_by_side(folder, write_decks(folder, header, cells))
    try:
        tables = {tone: waves.read(folder / f"tone{tone}.txt", ["time", "v(if_p0)", "i(vsup)"]) for tone in TONES}
        found = figures(tables, vdd)
    except (waves.WaveError, phasor.PhasorError) as error:
        sys.exit(f"receiver: {error}")
    found |= {"gr_code": GR_CODE, "cs_code": CS_CODE, "mos_devices": devices["isehr10"]}
    found |= {f"run_minutes_tone{tone}": value / 60 for tone, value in seconds.items()}
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not all(math.isfinite(value) for value in found.values()):
        sys.exit("receiver: a figure is not finite")


if __name__ == "__main__":
    main()
