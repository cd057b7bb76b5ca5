"""Switch map of the array: the connections each phase closes, from the slot weights and from the netlist."""

import math
from collections import Counter
from pathlib import Path

from measure import netlist

SLOTS = 10
PATHS = 5
CELL = "switch_array"
SWITCH = "sg13_lv_nmos"
RESISTOR = "rppd"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
BRANCH_PORTS = {"a_p", "a_n", "b_p", "b_n", "c_p", "c_n"}


class MapError(ValueError):
    pass


def weights():
    """Slot weights sin(36 deg j) / sin(36 deg), j = 0..9."""
    unit = math.sin(math.radians(36))
    return [math.sin(math.radians(36 * j)) / unit for j in range(SLOTS)]


def weight_branch(weight):
    """Branch and polarity of a weight: ("a", True) for +1, ("c", False) for -1, B for +-1.618, None for 0."""
    golden = (1 + math.sqrt(5)) / 2
    for value, branch in ((0, None), (1, ("a", True)), (-1, ("c", False)), (golden, ("b", True)), (-golden, ("b", False))):
        if abs(weight - value) < 1e-6:
            return branch
    raise MapError(f"weight {weight} is none of 0, +-1, +-1.618")


def expected():
    """Phase k -> Counter of the switches it closes, each ("connection", branch port, path port) or ("zero", if_pP, if_nP)."""
    table = {}
    w = weights()
    for k in range(SLOTS):
        closed = Counter()
        for p in range(PATHS):
            branch = weight_branch(w[(k - 2 * p) % SLOTS])
            if branch is None:
                closed[("zero", f"if_p{p}", f"if_n{p}")] += 1
                continue
            name, straight = branch
            to_p, to_n = (f"{name}_p", f"{name}_n") if straight else (f"{name}_n", f"{name}_p")
            closed[("connection", to_p, f"if_p{p}")] += 1
            closed[("connection", to_n, f"if_n{p}")] += 1
        table[k] = closed
    return table


def _logical_lines(text):
    try:
        lines = netlist.lines(text)
    except netlist.NetlistError as error:
        raise MapError(str(error)) from None
    return [" ".join(line.lower().replace(" =", "=").replace("= ", "=").split()) for line in lines]


def _subcircuits(text):
    circuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MapError(f"misplaced .subckt: {line}")
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MapError(".ends without .subckt")
            current = None
        elif words[0].startswith("."):
            continue
        elif current is None:
            raise MapError(f"element outside a subcircuit: {line}")
        else:
            circuits[current][1].append(words)
    if current is not None:
        raise MapError(f"subcircuit {current} has no .ends")
    return circuits


def _flatten(circuits, name, nets, prefix, devices, depth=0):
    if depth > 10:
        raise MapError(f"subcircuits nested too deep at {prefix}")
    ports, elements = circuits[name]
    if len(nets) != len(ports):
        raise MapError(f"{prefix or name}: {len(nets)} nets for {len(ports)} ports of {name}")
    local = dict(zip(ports, nets))

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return local.get(node, f"{prefix}{node}")

    for words in elements:
        instance = words[0]
        if instance.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MapError(f"instance {prefix}{instance} has no model")
            model, nodes = positional[-1], [net(node) for node in positional[:-1]]
            parameters = tuple(sorted(word for word in words[1:] if "=" in word))
            if model in circuits:
                _flatten(circuits, model, nodes, f"{prefix}{instance}.", devices, depth + 1)
            elif model in KIT_DEVICES:
                devices.append((f"{prefix}{instance}", model, nodes, parameters))
            else:
                raise MapError(f"instance {prefix}{instance} of unknown {model}")
        elif instance.startswith("c") and len(words) == 4:
            continue
        else:
            raise MapError(f"unexpected element {prefix}{instance}")


def read(path):
    """Phase k -> Counter of the switches that ph<k> closes in the netlist, classified as in expected().

    A switch whose sides do not each reach one port through rppd resistors is returned as
    ("other", side, side). A missing file, a missing switch_array, or a switch gated by anything
    but a phase port raises MapError.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MapError(f"{path}: {error.strerror}") from None
    circuits = _subcircuits(text)
    if CELL not in circuits:
        raise MapError(f"{path}: no subcircuit {CELL}")
    ports = circuits[CELL][0]
    devices = []
    _flatten(circuits, CELL, ports, "", devices)

    resistors = {}
    for name, model, nodes, _ in devices:
        if model == RESISTOR:
            if len(nodes) != 3:
                raise MapError(f"{name}: rppd needs three nodes")
            resistors.setdefault(nodes[0], []).append(nodes[1])
            resistors.setdefault(nodes[1], []).append(nodes[0])

    def reach(start):
        found, seen, stack = set(), {start}, [start]
        while stack:
            node = stack.pop()
            if node in ports:
                found.add(node)
                continue
            for other in resistors.get(node, []):
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return found

    table = {k: Counter() for k in range(SLOTS)}
    switches = [device for device in devices if device[1] == SWITCH]
    if not switches:
        raise MapError(f"{path}: {CELL} has no {SWITCH}")
    for name, _, nodes, _ in switches:
        if len(nodes) != 4:
            raise MapError(f"{name}: {SWITCH} needs four nodes")
        drain, gate, source, _ = nodes
        if not (gate.startswith("ph") and gate[2:].isdigit() and int(gate[2:]) < SLOTS and gate in ports):
            raise MapError(f"{name}: gate on {gate}, not a phase port")
        sides = [reach(drain), reach(source)]
        table[int(gate[2:])][_classify(sides)] += 1
    return table


def _classify(sides):
    words = [",".join(sorted(side)) or "none" for side in sides]
    if any(len(side) != 1 for side in sides):
        return ("other", *words)
    first, second = words
    if first in BRANCH_PORTS and second.startswith("if_"):
        return ("connection", first, second)
    if second in BRANCH_PORTS and first.startswith("if_"):
        return ("connection", second, first)
    pair = sorted(words)
    if pair[0].startswith("if_n") and pair[1].startswith("if_p") and pair[0][4:] == pair[1][4:]:
        return ("zero", pair[1], pair[0])
    return ("other", *words)


def slot_problems(table):
    """Rule breaks within each slot: eight connection switches, one zero switch, A and C once and B twice."""
    problems = []
    for k in range(SLOTS):
        closed = table.get(k, Counter())
        connections = [key for key in closed.elements() if key[0] == "connection"]
        zeros = [key for key in closed.elements() if key[0] == "zero"]
        others = [key for key in closed.elements() if key[0] == "other"]
        if len(connections) != 8:
            problems.append(f"ph{k}: {len(connections)} connection switches, not 8")
        if len(zeros) != 1:
            problems.append(f"ph{k}: {len(zeros)} zero-slot switches, not 1")
        for key in others:
            problems.append(f"ph{k}: switch between {key[1]} and {key[2]}")
        uses = Counter()
        for p in range(PATHS):
            pins = sorted((key[2], key[1]) for key in connections if key[2] in (f"if_p{p}", f"if_n{p}"))
            if not pins:
                continue
            if len(pins) != 2 or [pin for pin, _ in pins] != [f"if_n{p}", f"if_p{p}"]:
                problems.append(f"ph{k}: path {p} has {pins}")
                continue
            to_n, to_p = pins[0][1], pins[1][1]
            if to_n[0] != to_p[0] or {to_n[1:], to_p[1:]} != {"_p", "_n"}:
                problems.append(f"ph{k}: path {p} joins {to_p} and {to_n}")
                continue
            straight = to_p.endswith("_p")
            if (to_p[0], straight) not in (("a", True), ("c", False), ("b", True), ("b", False)):
                problems.append(f"ph{k}: path {p} takes branch {to_p[0]} {'straight' if straight else 'crossed'}")
            uses[to_p[0]] += 1
        if uses != Counter({"a": 1, "b": 2, "c": 1}):
            problems.append(f"ph{k}: branches used {dict(uses)}, not a once, b twice, c once")
    return problems


def differences(table, reference):
    """Switches present in one map and not in the other, by phase."""
    problems = []
    for k in range(SLOTS):
        have, want = table.get(k, Counter()), reference[k]
        for key in sorted((have - want).elements()):
            problems.append(f"ph{k}: extra {' '.join(key)}")
        for key in sorted((want - have).elements()):
            problems.append(f"ph{k}: missing {' '.join(key)}")
    return problems


def check(path):
    """Every problem of the netlist's switch map against the weights; an empty list means it matches."""
    table = read(path)
    return slot_problems(table) + differences(table, expected())
