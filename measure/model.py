"""The receiver's real-number model in Icarus Verilog: build it, run it on a block parameter file, read its figures."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "model").glob("*.sv"))
TOP = "receiver_model"
PATHS = 5
GR_CODES = 32
CS_CODES = 16
HARMONICS = (3, 5, 7)
LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the model once into folder; returns the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SOURCES:
        raise ModelError(f"no model sources in {ROOT / 'model'}")
    compiled = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(compiled), *map(str, SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog cannot run: {error}") from None
    if result.returncode != 0 or not compiled.is_file():
        raise ModelError(f"iverilog failed (exit {result.returncode}): {(result.stderr or result.stdout).strip()}")
    return compiled


def expected_names(gr=None, cs=None):
    """Every name the model prints, given the fixed codes (None for a searched word)."""
    names = [f"gr_residue_{code}" for code in (range(GR_CODES) if gr is None else [gr])]
    names += [f"cs_cm_{code}" for code in (range(CS_CODES) if cs is None else [cs])]
    names += ["gr_code", "cs_code", "gr_end", "cs_end", "cg_db", "search_seconds"]
    for label in ("untrimmed", "trimmed"):
        names.append(f"cg_{label}_db")
        names += [f"hrr{tone}_{label}_db" for tone in HARMONICS]
        for p in range(PATHS):
            names.append(f"cg_path{p}_{label}_db")
            names += [f"hrr{tone}_path{p}_{label}_db" for tone in HARMONICS]
    for p in range(PATHS):
        names += [f"if_path{p}_re", f"if_path{p}_im"]
    return names


def parse(text, names):
    """name -> value from the model's output, which must hold exactly the given names, once each."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ModelError(f"output line {number} is not 'name = value': {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"output line {number}: {name} has the value {word!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"output line {number}: {name} is {word}")
        if name in found:
            raise ModelError(f"output line {number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    unexpected = sorted(set(found) - set(names))
    if unexpected:
        raise ModelError(f"the model printed unexpected {', '.join(unexpected[:5])}")
    return found


def run(compiled, parameter_file, gr=None, cs=None, step=None):
    """Figures of the model on one block parameter file, searching each word whose code is None."""
    if not Path(compiled).is_file():
        raise ModelError(f"{compiled}: no compiled model; build() it first")
    command = ["vvp", "-n", str(compiled), f"+params={parameter_file}"]
    if gr is not None:
        command.append(f"+gr={gr}")
    if cs is not None:
        command.append(f"+cs={cs}")
    if step is not None:
        command.append(f"+step={step!r}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"vvp cannot run: {error}") from None
    text = result.stdout
    if result.returncode != 0 or "FATAL" in text or result.stderr.strip():
        reason = next((line for line in text.splitlines() if "FATAL" in line), None)
        raise ModelError(f"the model failed (exit {result.returncode}): {reason or (result.stderr or text).strip()[-500:]}")
    return parse(text, expected_names(gr, cs))
