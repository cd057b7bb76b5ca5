"""What a simulated netlist is made of, so that a bench can refuse one that is not the transistor circuit."""

import re

IDEAL = {"v": "voltage source", "i": "current source", "e": "controlled source", "f": "controlled source",
         "g": "controlled source", "h": "controlled source", "b": "behavioural source", "s": "switch", "w": "switch",
         "r": "ideal resistor", "l": "inductor", "a": "XSPICE model", "t": "transmission line", "o": "transmission line"}
TRANSISTOR = re.compile(r"(?i)sg13_(lv|hv)_(nmos|pmos)")


class NetlistError(ValueError):
    pass


def lines(text, keep_comments=False):
    """Logical lines, with continuations joined and blank lines and comments dropped.

    With keep_comments, comment lines stay in place and a comment after an element moves to the end of its
    logical line.
    """
    joined, element = [], None
    for line in text.splitlines():
        found = re.search(r"\s(\$|;).*", line)
        body, comment = (line[:found.start()], found.group(0).strip()) if found else (line, "")
        body = body.strip()
        if body.startswith("*"):
            if keep_comments:
                joined.append([line.strip(), []])
            continue
        if not body:
            continue
        if body.startswith("+"):
            if element is None:
                raise NetlistError("a continuation line has nothing to continue")
            element[0] += " " + body[1:].strip()
        else:
            element = [body, []]
            joined.append(element)
        if comment and keep_comments:
            element[1].append(comment)
    return [" ".join([body, *comments]) for body, comments in joined]


def subcircuits(text):
    """{name: [model of each X instance]}, lower case. Raises on an ideal element inside a subcircuit."""
    found, inside, ideal = {}, [], []
    for line in lines(text):
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            inside.append(words[1].lower())
            found[inside[-1]] = []
        elif word == ".ends":
            if not inside:
                raise NetlistError("an .ends has no .subckt")
            inside.pop()
        elif inside and word[0] in IDEAL:
            ideal.append(f"{IDEAL[word[0]]} '{line[:60]}'")
        elif inside and word[0] == "x":
            plain = [part for part in words[1:] if "=" not in part]
            found[inside[-1]].append(plain[-1].lower())
    if inside:
        raise NetlistError("a .subckt has no .ends")
    if ideal:
        raise NetlistError(f"{len(ideal)} ideal elements inside the blocks, first {ideal[0]}")
    return found


def mos_count(parts, name, above=()):
    """MOS devices in one instance of a subcircuit, its whole hierarchy counted."""
    if name in above:
        raise NetlistError(f"{name} holds itself")
    if name not in parts:
        raise NetlistError(f"no .subckt {name}")
    return sum(1 if TRANSISTOR.fullmatch(model) else mos_count(parts, model, (*above, name)) if model in parts else 0
               for model in parts[name])


def check_transistor_circuit(text, blocks):
    """MOS devices of each named block, each counted once. Raises unless every block is there and holds MOS devices.

    Plain capacitors are allowed inside the blocks: they are the estimated wire loads.
    """
    parts = subcircuits(text)
    counts = {name: mos_count(parts, name.lower()) for name in blocks}
    if empty := [name for name, count in counts.items() if not count]:
        raise NetlistError(f"{', '.join(empty)} holds no MOS device")
    return counts
