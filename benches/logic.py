"""The phase generator's RTL bench and reset test in Icarus Verilog; prints the total of failed checks and the
latest first phase after a release of rst_n and of pd, in clock cycles."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "phase_generator.sv", ROOT / "rtl" / "phase_generator_tb.sv"]
TOP = "phase_generator_tb"
CHECKS = ("unknown", "overlap", "reset", "window", "order", "width", "gap", "settle", "gated")
COUNTS = ("lanes", "releases", "slots", "samples")
SUMMARY = re.compile(
    rf"{TOP}: (\d+) lanes, (\d+) releases, (\d+) slots, (\d+) samples, (\d+) failures "
    r"\(" + ", ".join(rf"{check} (\d+)" for check in CHECKS) + r"\); "
    r"first phase at most (\d+\.\d\d) cycles after rst_n and (\d+\.\d\d) after pd")
SETTLES = ("settle_cycles", "pd_settle_cycles")
SECONDS = 300
MESSAGES = 10


class LogicError(RuntimeError):
    pass


def parse(text):
    """Counts and failures from the bench's one summary line; raises LogicError on a missing or garbled one."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{TOP}: ") and " lanes, " in line]
    if not lines:
        raise LogicError("the bench printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"the bench printed {len(lines)} summary lines")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise LogicError(f"garbled summary line: {lines[0]!r}")
    numbers = [int(word) for word in match.groups()[:5 + len(CHECKS)]]
    found = dict(zip(COUNTS, numbers[:4]))
    found["failures"] = numbers[4]
    found.update(zip(CHECKS, numbers[5:]))
    found.update(zip(SETTLES, (float(word) for word in match.groups()[5 + len(CHECKS):])))
    if found["failures"] != sum(found[check] for check in CHECKS):
        raise LogicError(f"the failures on the summary line do not add up: {lines[0]!r}")
    empty = [name for name in COUNTS if found[name] == 0]
    if empty:
        raise LogicError(f"the bench checked no {', '.join(empty)}")
    return found


def run(folder, sources=SOURCES):
    """Compile and run the bench in folder; returns its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not pathlib.Path(path).is_file()]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    compiled = folder / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)
    steps = (["iverilog", "-g2012", "-s", TOP, "-o", compiled.name, *map(str, sources)],
             ["vvp", "-n", compiled.name])
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
        except OSError as error:
            raise LogicError(f"{command[0]} cannot run: {error}") from None
        except subprocess.TimeoutExpired:
            raise LogicError(f"{command[0]} did not finish in {SECONDS} s") from None
        output = result.stdout + result.stderr
        (folder / f"{command[0]}.log").write_text(output)
        if result.returncode != 0:
            raise LogicError(f"{command[0]} failed (exit {result.returncode}): {output.strip()[-2000:]}")
    return output


def figures(found):
    """The lines of figures that signoff reads, from parse's result."""
    lines = [f"failures = {found['failures']}"]

    # A release kind without any first phase leaves its figure at zero, which the settle failures count.
    for name, pin in zip(SETTLES, ("rst_n", "pd")):
        if found[name] > 0:
            lines.append(f"{name} = {found[name]:.2f}")
        else:
            lines.append(f"logic: no first phase after any release of {pin}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        output = run(folder)
        found = parse(output)
    except LogicError as error:
        sys.exit(f"logic: {error}")
    lines = [line for line in output.splitlines() if line.startswith(f"{TOP}: ")]
    messages = [line for line in lines if not SUMMARY.fullmatch(line)]
    for line in messages[:MESSAGES]:
        print(line)
    if len(messages) > MESSAGES:
        print(f"logic: {len(messages) - MESSAGES} more failure lines in {pathlib.Path(folder) / 'vvp.log'}")
    print(next(line for line in lines if SUMMARY.fullmatch(line)))
    for line in figures(found):
        print(line)


if __name__ == "__main__":
    main()
