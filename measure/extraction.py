"""Capacitors of one subcircuit of an extracted netlist, by the pair of nets they join."""

import re

from measure import netlist

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# a unit may follow a scale suffix (10pF), but letters after a bare number are taken as garbled (1x)
NUMBER = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?")
GROUND = ("vss", "0")


class ExtractionError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix (2.5f, 1meg, 3e-15)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    try:
        return netlist.lines(text)
    except netlist.NetlistError as error:
        raise ExtractionError(str(error)) from None


def capacitances(text, cell):
    """{(net, net): farads} of the plain capacitors inside .subckt cell, each pair sorted, ground named vss.

    A capacitor with both ends on one net is left out. Raises when the cell is missing or a capacitor line
    cannot be read.
    """
    found, inside, seen = {}, None, False
    for line in logical_lines(text):
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            inside = words[1].lower() == cell.lower() if inside is None else inside
            seen |= bool(inside)
            continue
        if word == ".ends":
            inside = None
            continue
        if not inside or word[0] != "c":
            continue
        plain = [part for part in words[1:] if "=" not in part]
        if len(plain) != 3:
            raise ExtractionError(f"capacitor {words[0]} is not 'name net net value': {line[:80]}")
        first, second = (("vss" if net.lower() in GROUND else net.lower()) for net in plain[:2])
        farads = number(plain[2])
        if not farads >= 0:
            raise ExtractionError(f"capacitor {words[0]} has {farads:g} F")
        if first != second:
            pair = tuple(sorted((first, second)))
            found[pair] = found.get(pair, 0.0) + farads
    if not seen:
        raise ExtractionError(f"no .subckt {cell}")
    return found


def ports(text, cell):
    """Port names of .subckt cell, in lower case."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ExtractionError(f"no .subckt {cell}")


def network(text, cell, nodes):
    """{(node, "vss"): farads, (first, second): farads} among the given ports of cell, each pair once in the order given.

    A node's capacitance to every net outside nodes counts as to ground (vss).
    """
    found = capacitances(text, cell)
    named = set(ports(text, cell))
    missing = [node for node in nodes if node not in named]
    if missing:
        raise ExtractionError(f".subckt {cell} has no port {', '.join(missing)}")
    result = {}
    for node in nodes:
        inside = sum(between(found, node, other) for other in nodes if other != node)
        result[(node, "vss")] = total(found, node) - inside
    for index, first in enumerate(nodes):
        for second in nodes[index + 1:]:
            result[(first, second)] = between(found, first, second)
    return result


def total(found, net):
    """Every capacitance on one net, to ground and to every other net."""
    return sum(farads for pair, farads in found.items() if net in pair)


def between(found, first, second):
    return found.get(tuple(sorted((first, second))), 0.0)
