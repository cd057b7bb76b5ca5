"""Block parameter files: one `name value` pair a line, SI units, `#` comment lines."""

import math
import re

PATHS = 5
PHASES = 10
TONES = (1, 3, 5, 7)
BRANCHES = ("a", "b", "c")
SIDES = ("p", "n")
CS_CODES = 16
GR_CODES = 32

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class ParamError(ValueError):
    pass


# the model's sixteen nodes, ten path plates then six branch sides
PLATES = tuple(f"if_{side}{path}" for path in range(PATHS) for side in SIDES)
BUS_SIDES = tuple(f"{branch}_{side}" for branch in BRANCHES for side in SIDES)
NODES = PLATES + BUS_SIDES


def zero_path(phase):
    """The path whose zero slot the phase closes."""
    return next(path for path in range(PATHS) if (phase - 2 * path) % PHASES in (0, 5))


def connection_names():
    """One resistance for each closed connection, r_conn_K_PS for slot K, path P and plate side S."""
    return [f"r_conn_{phase}_{path}{side}" for phase in range(PHASES) for path in range(PATHS) if path != zero_path(phase)
            for side in SIDES]


def zero_slot_names():
    """One resistance for each phase's zero slot, plate to plate."""
    return [f"r_zero_{phase}" for phase in range(PHASES)]


def wiring_pairs():
    """Node pairs of the wiring capacitance, each node to ground (vss) and every pair once, in node order."""
    pairs = [(node, "vss") for node in NODES]
    pairs += [(first, second) for index, first in enumerate(NODES) for second in NODES[index + 1:]]
    return pairs


def wiring_name(first, second):
    return f"c_wire_{first}_{second}"


def wiring_names():
    return [wiring_name(first, second) for first, second in wiring_pairs()]


def array_names():
    names = ["r_conn", "c_path", "c_pin", "r_pair"]
    return names + connection_names() + zero_slot_names() + wiring_names()


def edge_names():
    return ["f_lo"] + [f"rise{k}" for k in range(PHASES)] + [f"fall{k}" for k in range(PHASES)]


def admittance_names():
    """The branch sides' admittance matrix at each tone, y_ROW_COLUMN_hN, current into ROW per volt on COLUMN."""
    sides = [f"{x}{s}" for x in BRANCHES for s in SIDES]
    return [f"y_{row}_{column}_h{n}_{part}" for n in TONES for row in sides for column in sides for part in ("re", "im")]


def front_end_names():
    names = ["f_if", "gr_nominal", "cs_nominal"]
    names += admittance_names()
    for x in BRANCHES:
        for s in SIDES:
            for n in TONES:
                for code in range(CS_CODES):
                    names += [f"v_{x}{s}_h{n}_cs{code}_re", f"v_{x}{s}_h{n}_cs{code}_im"]
    for s in SIDES:
        for n in TONES:
            for code in range(GR_CODES):
                names += [f"v_b{s}_h{n}_gr{code}_re", f"v_b{s}_h{n}_gr{code}_im"]
    return names


def required_names():
    """Every name of one corner's whole set, front end, edges and array together."""
    return front_end_names() + edge_names() + array_names()


def read(paths, required=None):
    """name -> value over several files. With required, a name missing from it or absent from the files is an error."""
    values, origin = {}, {}
    for path in paths:
        try:
            with open(path) as stream:
                lines = stream.read().splitlines()
        except OSError as error:
            raise ParamError(f"{path}: {error.strerror}") from None
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            where = f"{path}:{number}"
            if len(words) != 2:
                raise ParamError(f"{where}: expected `name value`, found {line.strip()!r}")
            name, text = words
            if not NAME.match(name):
                raise ParamError(f"{where}: {name!r} is not a parameter name")
            try:
                value = float(text)
            except ValueError:
                raise ParamError(f"{where}: {name} has the value {text!r}, which is not a number") from None
            if not math.isfinite(value):
                raise ParamError(f"{where}: {name} is not finite ({text})")
            if name in values:
                raise ParamError(f"{where}: {name} is given again (first at {origin[name]})")
            values[name] = value
            origin[name] = where
    if required is not None:
        wanted = set(required)
        unknown = [name for name in values if name not in wanted]
        if unknown:
            raise ParamError(f"unknown parameter {unknown[0]} at {origin[unknown[0]]}" + _more(unknown))
        missing = [name for name in required if name not in values]
        if missing:
            raise ParamError(f"no parameter {missing[0]} in {', '.join(str(path) for path in paths)}" + _more(missing))
    return values


def write(path, values, comment=None):
    """Write name -> value, in the order given, with full precision."""
    lines = [f"# {comment}"] if comment else []
    for name, value in values.items():
        if not NAME.match(name):
            raise ParamError(f"{name!r} is not a parameter name")
        value = float(value)
        if not math.isfinite(value):
            raise ParamError(f"{name} is not finite ({value})")
        lines.append(f"{name} {value!r}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def _more(names):
    return f" and {len(names) - 1} more" if len(names) > 1 else ""
