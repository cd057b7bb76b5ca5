"""What a simulated netlist is made of, so that a bench can refuse one that is not the transistor circuit."""

import re

IDEAL = {"v": "voltage source", "i": "current source", "e": "controlled source", "f": "controlled source",
         "g": "controlled source", "h": "controlled source", "b": "behavioural source", "s": "switch", "w": "switch",
         "r": "ideal resistor", "l": "inductor", "a": "XSPICE model", "t": "transmission line", "o": "transmission line"}
TRANSISTOR = re.compile(r"(?i)\bsg13_(lv|hv)_(nmos|pmos)\b")


class NetlistError(ValueError):
    pass


def lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def check_transistor_circuit(text, least_transistors):
    """The number of MOS devices inside the subcircuits. Raises on an ideal element inside one, or too few devices.

    Plain capacitors are allowed there: they are the estimated wire loads.
    """
    depth, devices, ideal = 0, 0, []
    for line in lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth and word[0] in IDEAL:
            ideal.append(f"{IDEAL[word[0]]} '{line[:60]}'")
        elif depth and word[0] == "x" and TRANSISTOR.search(line):
            devices += 1
    if depth:
        raise NetlistError("a .subckt has no .ends")
    if ideal:
        raise NetlistError(f"{len(ideal)} ideal elements inside the blocks, first {ideal[0]}")
    if devices < least_transistors:
        raise NetlistError(f"only {devices} MOS devices, where the circuit has at least {least_transistors}")
    return devices
