"""Block benches that write the parameter files of the real-number model: front end, phase edges, switch array.

Each runs at the corner of its signoff run: python3 benches/blocks.py front_end|edges|connections.
"""

import math
import os
import pathlib
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import extraction, front_end, params, phases, switch_map, waves  # noqa: E402

F_LO, F_IF = 200e6, 10e6
GR_NOMINAL, CS_NOMINAL = 16, 8
SIDE_NODES = {branch + side: f"{branch}_{side}" for branch in params.BRANCHES for side in params.SIDES}
NODES = list(SIDE_NODES.values()) + ["lna_p", "lna_n"]

# the tones n f_lo + f_if of odd n lie 2 f_lo apart, so one four-point sweep holds them all exactly
SWEEP_POINTS = 4

# edges run
# A mismatch sample can leave reset one clock cycle later (ss_cold), so the stop leaves about 1.2 ns after the
# last pulse that the measurement needs in such a run. Gear with a 10 ps ceiling keeps every edge within 0.7 ps
# of the same run at a 2 ps ceiling and reltol 1e-4 (edges bench, tt and ss_cold, schematic). A 20 ps ceiling
# ran 1.2 times faster but put edges up to 2.2 ps off, because each edge then gets too few points. KLU solves
# the matrix, as in the whole-circuit decks.
EDGE_RAMP, EDGE_RELEASE = 0.3e-9, 0.35e-9
EDGE_STOP = 12e-9
EDGE_OPTIONS = "method=gear klu"
EDGE_MAX_STEP = 10e-12


class BenchError(RuntimeError):
    pass


def log_failures(text):
    """Lines of an ngspice log that report an error, a time step that collapsed or an aborted run."""
    return [line.strip() for line in text.splitlines()
            if line.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in line.lower()
            or "simulation(s) aborted" in line]


def simulate(folder, name, text):
    """Write the deck name.sp, run it in batch mode and return its wall time; raises BenchError on any failure."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    started = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    failures = log_failures(log_path.read_text(errors="replace"))
    if result.returncode or failures:
        reason = failures[0] if failures else "no error line"
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): {reason}; see {log_path}")
    return seconds


def deck_head(title, header, netlist):
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n'


def front_end_lines():
    """Deck lines of the front end at the nominal trim codes, as front_end_circuit.sp builds it."""
    return [f".param gr_code={GR_NOMINAL} cs_code={CS_NOMINAL}", f'.include "{ROOT}/benches/front_end_circuit.sp"']


def write_params(path, values, names, title):
    """Write a parameter file and read it back against the names it must hold."""
    params.write(path, values, f"{title}, {os.environ.get('SIGNOFF_CORNER', 'corner not set')}")
    params.read([path], names)


# front end

def trim_alters(gr_code, cs_code, vdd):
    lines = [f"alter vgr{bit} dc = {vdd * (gr_code >> bit & 1):g}" for bit in range(5)]
    lines += [f"alter vcs{bit} dc = {vdd * (cs_code >> bit & 1):g}" for bit in range(4)]
    return lines


def complex_table(name):
    """Control lines that write every saved node's real and imaginary parts to name."""
    lines = [f"let {node}_{part} = {function}(v({node}))" for node in NODES for part, function in (("re", "real"), ("im", "imag"))]
    columns = " ".join(f"{node}_{part}" for node in NODES for part in ("re", "im"))
    return lines + [f"wrdata {name} {columns}", "destroy"]


def sweep(flo):
    """Points, first and last frequency of the ac sweep, exactly on the tones f_lo + f_if to 7 f_lo + f_if."""
    if not (math.isfinite(flo) and flo > 2 * F_IF):
        raise BenchError(f"f_lo of {flo:g} Hz must be a finite frequency above twice the {F_IF:g} Hz IF")
    return SWEEP_POINTS, flo + F_IF, 7 * flo + F_IF


def front_end_deck(header, netlist, vdd, runs, flo):
    lines = [deck_head("isehr10 front end, branch sides against trim codes", header, netlist), *front_end_lines(), "",
             "* current injected into each branch side for its output resistance"]
    lines += [f"iout_{side} 0 {node} dc 0 ac 0" for side, node in SIDE_NODES.items()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(NODES)]
    for name, (gr_code, cs_code) in runs.items():
        lines += trim_alters(gr_code, cs_code, vdd)
        points, first, last = sweep(flo)
        lines.append(f"ac lin {points} {first!r} {last!r}")
        lines += complex_table(f"{name}.txt")

    # 1 hz leaves the 1 nf path capacitors open
    lines += trim_alters(GR_NOMINAL, CS_NOMINAL, vdd) + ["alter vrf ac = 0"]
    for side, node in SIDE_NODES.items():
        lines += [f"alter iout_{side} ac = 1", "ac lin 1 1 1", f"let r_re = real(v({node}))", f"let r_im = imag(v({node}))",
                  f"wrdata rout_{side}.txt r_re r_im", "destroy", f"alter iout_{side} ac = 0"]

    # impedance at each tone with the loads on, every node recorded for the couplings between sides
    points, first, last = sweep(flo)
    for side in SIDE_NODES:
        lines += [f"alter iout_{side} ac = 1", f"ac lin {points} {first!r} {last!r}", *complex_table(f"zout_{side}.txt"),
                  f"alter iout_{side} ac = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def complex_entries(name, value):
    return {f"{name}_re": value.real, f"{name}_im": value.imag}


def node_voltages(table, row):
    return {node: complex(table[f"{node}_re"][row], table[f"{node}_im"][row]) for node in NODES}


def front_end_bench(folder, header, netlist, vdd, flo=F_LO):
    folder = pathlib.Path(folder)
    runs = {f"cs{code}": (GR_NOMINAL, code) for code in range(params.CS_CODES)}
    runs |= {f"gr{code}": (code, CS_NOMINAL) for code in range(params.GR_CODES)}
    seconds = simulate(folder, "front_end", front_end_deck(header, netlist, vdd, runs, flo))

    columns = ["frequency"] + [f"{node}_{part}" for node in NODES for part in ("re", "im")]
    tones = [n * flo + F_IF for n in params.TONES]
    at_tones = {}
    for name in runs:
        table = waves.read(folder / f"{name}.txt", columns)
        rows = front_end.rows_at(table["frequency"], tones)
        at_tones[name] = [node_voltages(table, row) for row in rows]
    r_out = {}
    for side in SIDE_NODES:
        table = waves.read(folder / f"rout_{side}.txt", ["frequency", "r_re", "r_im"])
        r_out[side] = abs(complex(table["r_re"][0], table["r_im"][0]))
        if not r_out[side] > 0:
            raise BenchError(f"the output resistance of side {side} is {r_out[side]:g} ohm")
    admittances = side_admittances(folder, tones)

    values = {"f_if": F_IF, "gr_nominal": GR_NOMINAL, "cs_nominal": CS_NOMINAL}
    for n, matrix in zip(params.TONES, admittances):
        for row, first in enumerate(SIDE_NODES):
            for column, second in enumerate(SIDE_NODES):
                values |= complex_entries(f"y_{first}_{second}_h{n}", matrix[row][column])
    for index, n in enumerate(params.TONES):
        for side, node in SIDE_NODES.items():
            for code in range(params.CS_CODES):
                values |= complex_entries(f"v_{side}_h{n}_cs{code}", at_tones[f"cs{code}"][index][node])
        for side in params.SIDES:
            for code in range(params.GR_CODES):
                values |= complex_entries(f"v_b{side}_h{n}_gr{code}", at_tones[f"gr{code}"][index][f"b_{side}"])
    write_params(folder / "front_end.params", values, params.front_end_names(), "front end")
    return front_end_figures(at_tones, tones, r_out) | admittance_figures(admittances, tones) | {"run_seconds": seconds}


def front_end_figures(at_tones, tones, r_out):
    """Figures at the nominal codes, and against each code at the main tone f_lo + f_if."""
    at_main = {name: voltages[0] for name, voltages in at_tones.items()}
    nominal = at_main[f"cs{CS_NOMINAL}"]
    figures = {"gain_a_emf_db": 20 * math.log10(abs(nominal["a_p"] - nominal["a_n"]))}
    figures |= {f"gain_{side}_emf_db": 20 * math.log10(abs(nominal[node])) for side, node in SIDE_NODES.items()}
    figures |= {f"ratio_ba_{side}": value for side, value in front_end.side_ratios(nominal).items()}
    for n, tone, voltages in zip(params.TONES, tones, at_tones[f"cs{CS_NOMINAL}"]):
        ratio = front_end.b_over_a(voltages)
        figures[f"ratio_ba_h{n}"] = abs(ratio)
        figures[f"delay_ba_h{n}_ps"] = front_end.delay(ratio, tone) * 1e12

    ratios = [abs(front_end.b_over_a(at_main[f"gr{code}"])) for code in range(params.GR_CODES)]
    figures |= {f"ratio_ba_gr{code}": ratio for code, ratio in enumerate(ratios)}
    mean, smallest, largest = front_end.code_steps_pct(ratios, GR_NOMINAL)
    figures |= {"ratio_step_pct": mean, "ratio_step_min_pct": smallest, "ratio_step_max_pct": largest}

    common = [front_end.common_over_differential_db(at_main[f"cs{code}"]) for code in range(params.CS_CODES)]
    figures |= {f"lna_cm_db_cs{code}": value for code, value in enumerate(common)}
    figures["lna_cm_least_db"], figures["lna_cm_least_code"] = front_end.least(common)
    return figures | {f"r_out_{side}_ohm": r_out[side] for side in SIDE_NODES}


def side_admittances(folder, tones):
    """The six sides' admittance matrix at each tone, the bench's loads on, from one current into each side in turn."""
    columns = ["frequency"] + [f"{node}_{part}" for node in NODES for part in ("re", "im")]
    impedances = numpy.zeros((len(tones), len(SIDE_NODES), len(SIDE_NODES)), dtype=complex)
    for column, side in enumerate(SIDE_NODES):
        table = waves.read(pathlib.Path(folder) / f"zout_{side}.txt", columns)
        for index, row in enumerate(front_end.rows_at(table["frequency"], tones)):
            for place, node in enumerate(SIDE_NODES.values()):
                impedances[index, place, column] = complex(table[f"{node}_re"][row], table[f"{node}_im"][row])
    return [front_end.admittance_matrix(matrix) for matrix in impedances]


def admittance_figures(admittances, tones):
    """Each side's parallel resistance and capacitance at each tone, and the largest coupling from another side
    relative to its own conductance."""
    figures = {}
    for n, tone, matrix in zip(params.TONES, tones, admittances):
        for index, side in enumerate(SIDE_NODES):
            own = matrix[index][index]
            figures[f"r_node_{side}_h{n}_ohm"] = 1 / own.real
            figures[f"c_node_{side}_h{n}_ff"] = own.imag / (2 * math.pi * tone) * 1e15
            others = [abs(matrix[index][other]) for other in range(len(SIDE_NODES)) if other != index]
            figures[f"coupling_{side}_h{n}_pct"] = 100 * max(others) / own.real
    return figures


# phase edges

LEVELS_CONTROL = """
.control
set num_threads=1
op
let level_a = v(a_p)
let level_b = v(b_p)
print level_a
print level_b
.endc
.end
"""


def branch_levels(folder, header, netlist):
    """Output levels of branch A (and C) and branch B from an operating point of the front end, and the run time."""
    deck = "\n".join([deck_head("isehr10 branch output levels", header, netlist), *front_end_lines(), LEVELS_CONTROL])
    seconds = simulate(folder, "levels", deck)
    found = waves.printed((folder / "levels.log").read_text(errors="replace"), ("level_a", "level_b"))
    return found["level_a"], found["level_b"], seconds


def edges_deck(header, netlist, levels, options, max_step, stop, flo):
    saved = " ".join(["v(clk)", "v(rst_n)", "v(vdd)"] + [f"v(ph{k})" for k in range(phases.PHASES)])
    return "\n".join([
        deck_head("isehr10 phase edges, one steady lo period after reset", header, netlist),
        f".param fclk={5 * flo:g} ramp={EDGE_RAMP:g} release={EDGE_RELEASE:g}",
        f".param level_a={levels[0]!r} level_b={levels[1]!r}",
        f'.include "{ROOT}/benches/edges_circuit.sp"',
        f".options {options}",
        f".tran 1p {stop:g} 0 {max_step:g} uic",
        f".save {saved}",
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata edges.txt {saved}", ".endc", ".end", ""])


def edges_bench(folder, header, netlist, vdd, flo=F_LO, options=EDGE_OPTIONS, max_step=EDGE_MAX_STEP, stop=None):
    folder = pathlib.Path(folder)
    if stop is None:
        stop = EDGE_STOP * max(1.0, F_LO / flo)
    level_a, level_b, level_seconds = branch_levels(folder, header, netlist)
    seconds = level_seconds + simulate(folder, "edges", edges_deck(header, netlist, (level_a, level_b), options, max_step, stop, flo))
    rises, falls, lo_period = phases.steady_edges(waves.read(folder / "edges.txt", phases.COLUMNS))
    if abs(lo_period * flo - 1) > 1e-3:
        raise BenchError(f"the LO period is {lo_period:g} s, not 1/{flo:g} Hz")

    values = {"f_lo": flo} | {f"rise{k}": value for k, value in enumerate(rises)}
    values |= {f"fall{k}": value for k, value in enumerate(falls)}
    write_params(folder / "edges.params", values, params.edge_names(), "phase edges")

    slot = lo_period / phases.PHASES
    figures = {"level_a_v": level_a, "level_b_v": level_b}
    for k in range(phases.PHASES):
        figures[f"rise{k}_ps"] = rises[k] * 1e12
        figures[f"rise{k}_error_ps"] = (rises[k] - k * slot) * 1e12
    for k in range(phases.PHASES):
        figures[f"fall{k}_ps"] = falls[k] * 1e12
        figures[f"fall{k}_error_ps"] = (falls[k] - (k + 1) * slot) * 1e12
    figures |= {f"{name}_ps": value * 1e12 for name, value in phases.edge_figures(rises, falls, lo_period).items()}
    return figures | {"run_seconds": seconds}


# switch array

LEVEL_OF = {"a": "level_a", "b": "level_b", "c": "level_a"}
CONNECTIONS_CONTROL = """
* 1 MHz, where the path capacitor is far below its switches' resistance
alter vrf ac = 0
ac lin 1 1meg 1meg
let c_path = -imag(i(voff_if_p0)) / (2*pi*1meg)
print c_path
.endc
.end
"""


def closed_connections(phase):
    """(plate, side) of every connection that phase closes, from the switch map."""
    return [(plate, side) for kind, side, plate in switch_map.expected()[phase] if kind == "connection"]


def connection_name(phase, plate):
    return f"r_conn_{phase}_{plate[4:]}{plate[3]}"


def connection_lines():
    """Ten arrays with one phase closed each, and the control lines that print every connection's and zero slot's resistance."""
    lines, control = [], [".control", "set num_threads=1", "op", "let level_a = v(level_a)", "let level_b = v(level_b)",
                          "print level_a", "print level_b"]
    for phase in range(params.PHASES):
        node = {name: f"k{phase}_{name}" for name in params.NODES}
        lines.append(f"* phase {phase}")
        for side in params.BUS_SIDES:
            lines.append(f"v{node[side]} {node[side]} {LEVEL_OF[side[0]]} 5m")
        connected = dict(closed_connections(phase))
        zero = params.zero_path(phase)
        for plate in params.PLATES:
            if plate in connected:
                level, offset = LEVEL_OF[connected[plate][0]], "-5m"
            else:
                level, offset = "level_a", "5m" if plate == f"if_p{zero}" else "-5m"
            lines.append(f"v{node[plate]} {node[plate]} {level} {offset}")
        gates = " ".join("vdd" if k == phase else "0" for k in range(params.PHASES))
        pins = " ".join(node[name] for name in params.BUS_SIDES) + f" {gates} " + " ".join(node[name] for name in params.PLATES)
        lines += [f"xk{phase} {pins} 0 switch_array", ""]

        for plate, side in connected.items():
            name = connection_name(phase, plate)
            control += [f"let {name} = (v({node[side]}) - v({node[plate]})) / i(v{node[plate]})", f"print {name}"]
        first, second = node[f"if_p{zero}"], node[f"if_n{zero}"]
        control += [f"let r_zero_{phase} = (v({first}) - v({second})) / -i(v{first})", f"print r_zero_{phase}"]
    return lines, control


def spread(values):
    """Least and largest value and the standard deviation in percent of the mean, to 1e-9 %."""
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return min(values), max(values), round(100 * deviation / mean, 9)


def array_wiring(netlist):
    """Capacitance among the model's sixteen nodes and to ground, by node pair, from switch_array in netlist."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    try:
        return extraction.network(text, "switch_array", params.NODES)
    except extraction.ExtractionError as error:
        raise BenchError(f"{netlist}: {error}") from None


def connections_bench(folder, header, netlist, vdd):
    folder = pathlib.Path(folder)
    wiring = array_wiring(netlist)

    arrays, control = connection_lines()
    deck = "\n".join([deck_head("isehr10 connections at the branch output level", header, netlist), *front_end_lines(),
                      f'.include "{ROOT}/benches/connections_circuit.sp"', *arrays, *control, CONNECTIONS_CONTROL])
    seconds = simulate(folder, "connections", deck)
    links = params.connection_names() + params.zero_slot_names()
    found = waves.printed((folder / "connections.log").read_text(errors="replace"), ["level_a", "level_b", "c_path", *links])
    for name in ["c_path", *links]:
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise BenchError(f"{name} is {found[name]:g}")

    # The bench's plate sees its own wiring, which the model adds from the extraction, so only the devices stay in c_path.
    plate_wiring = extraction.total(wiring, "if_p0")
    c_path = found["c_path"] - plate_wiring
    if not c_path > 0:
        raise BenchError(f"if_p0 has {found['c_path']:g} F, less than its {plate_wiring:g} F of wiring")

    connections = [found[name] for name in params.connection_names()]
    on_b = [found[connection_name(phase, plate)] for phase in range(params.PHASES)
            for plate, side in closed_connections(phase) if side[0] == "b"]
    zeros = [found[name] for name in params.zero_slot_names()]
    values = {"r_conn": sum(connections) / len(connections), "c_path": c_path, "c_pin": 1e-12, "r_pair": 1e4}
    values |= {name: found[name] for name in links}
    values |= {params.wiring_name(*pair): farads for pair, farads in wiring.items()}
    write_params(folder / "connections.params", values, params.array_names(), "switch array")

    side_wiring = [extraction.total(wiring, side) for side in params.BUS_SIDES]
    plate_totals = [extraction.total(wiring, plate) for plate in params.PLATES]
    least, most, sigma = spread(connections)
    zero_least, zero_most, zero_sigma = spread(zeros)
    return {"level_a_v": found["level_a"], "level_b_v": found["level_b"], "r_conn_ohm": values["r_conn"],
            "r_conn_at_level_b_ohm": sum(on_b) / len(on_b), "r_zero_ohm": sum(zeros) / len(zeros),
            "r_conn_min_ohm": least, "r_conn_max_ohm": most, "r_conn_sigma_pct": sigma,
            "r_zero_min_ohm": zero_least, "r_zero_max_ohm": zero_most, "r_zero_sigma_pct": zero_sigma,
            "c_path_pf": c_path * 1e12, "c_plate_wiring_max_ff": max(plate_totals) * 1e15,
            "c_side_wiring_min_ff": min(side_wiring) * 1e15, "c_side_wiring_max_ff": max(side_wiring) * 1e15,
            "run_seconds": seconds}


BENCHES = {"front_end": front_end_bench, "edges": edges_bench, "connections": connections_bench}
AT_LO = ("front_end", "edges")


FAILURES = (BenchError, waves.WaveError, phases.PhaseError, params.ParamError, front_end.FrontEndError, OSError)


def environment(bench, name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def signoff_run(bench):
    """Run folder, header, netlist, supply and LO frequency of a command bench that signoff runs.

    The LO frequency is the specification's 200 MHz unless the run sets flo (signoff sim --at flo=...).
    """
    folder, header, netlist, supply = (environment(bench, name) for name in
                                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    flo = os.environ.get("SIGNOFF_FLO", str(F_LO))
    try:
        supply = float(supply)
    except ValueError:
        sys.exit(f"{bench}: SIGNOFF_VDD is {supply!r}, not a number")
    try:
        return pathlib.Path(folder), header, netlist, supply, float(flo)
    except ValueError:
        sys.exit(f"{bench}: SIGNOFF_FLO is {flo!r}, not a frequency in hertz")


def print_figures(bench, found):
    """Print each figure as name = value; exits non-zero, naming them, if any figure is not finite."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        sys.exit(f"{bench}: {', '.join(bad)} not finite")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: blocks.py {'|'.join(BENCHES)}")
    bench = arguments[0]
    folder, header, netlist, vdd, flo = signoff_run(bench)
    try:
        found = BENCHES[bench](folder, header, netlist, vdd, **({"flo": flo} if bench in AT_LO else {}))
    except FAILURES as error:
        sys.exit(f"{bench}: {error}")
    print_figures(bench, found)


if __name__ == "__main__":
    main(sys.argv[1:])
