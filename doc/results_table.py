"""The README's results table, from the values.csv files that `signoff run` leaves for each configuration.

usage: results_table.py RUN

RUN names the run (for example "sign-off run of .ci/run on a clean clone of 1588f94"). Every row of both
configurations is printed, one line for each row and condition, with its limit and a column for each corner.
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATIONS = {"isehr10": ["signoff/isehr10.limits.toml", "signoff/isehr10.toml"],
                  "switch_array": ["signoff/switch_array.limits.toml"], "lna": ["signoff/lna.limits.toml"]}

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
EXTRACTED = "whole circuit on transistors, switch array and LNA extracted"
BLOCKS = "block benches, switch array and LNA extracted"
SOURCES = {
    "hrr3": EXTRACTED, "hrr5": EXTRACTED, "hrr7": EXTRACTED, "gain_typical": EXTRACTED, "gain": EXTRACTED,
    "power": EXTRACTED, "trim_ratio": EXTRACTED, "trim_cs": EXTRACTED, "iip3": EXTRACTED,
    "model_gain": "model against the whole circuit, switch array and LNA extracted",
    "model_hrr_error": "model against the whole circuit, switch array and LNA extracted",
    "gr_margin": "model's search on " + BLOCKS, "cs_margin": "model's search on " + BLOCKS,
    "mismatch_yield": "model on mismatch samples of " + BLOCKS,
    "trim_end_codes": "model on mismatch samples of " + BLOCKS,
    "s11": "LNA extracted, branch schematics", "nf": "LNA extracted, branch schematics, .noise",
    "phase_settle": "phase generator schematic on the extracted array's gates",
    "phase_overlap": "phase generator schematic on the extracted array's gates",
    "bias_startup": "bias schematic",
    "pd_current": EXTRACTED, "pd_current_typical": EXTRACTED, "pd_current_clock": EXTRACTED,
    "wakeup": "bias, LNA extracted and branch amplifiers, 1 nF board capacitor",
    "pd_phase_settle": "phase generator schematic on the extracted array's gates",
    "logic_bench": "RTL in Icarus", "logic_setup": "routed layout, OpenROAD", "logic_hold": "routed layout, OpenROAD",
    "logic_route": "routed layout, OpenROAD",
    "hrr3_core": "switch array alone, Magic's extraction",
    "s11_lna": "LNA alone, Magic's extraction, branch schematics",
}


class TableError(ValueError):
    pass


def read(path):
    """[(row, corner, condition, value, unit)] of one values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: no header row,where,value,unit")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 4:
            raise TableError(f"{path}:{number}: expected row,where,value,unit")
        row, where, value, unit = line[:4]
        corner, _, condition = where.replace(",", " ").partition(" ")
        condition = condition.strip()
        if corner not in CORNERS:
            raise TableError(f"{path}:{number}: {corner!r} is no corner of the specification")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: {row} has the value {value!r}") from None
        found.append((row, corner, condition, number_value, unit))
    return found


def limits(paths):
    """{row: "at least 38" or "at most 40", with "stretch" for a stretch row} from the configurations' [[spec]] rows."""
    bounds = {}
    for path in paths:
        try:
            rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in rows:
            words = [f"at {word} {row[key]:g}" for key, word in (("min", "least"), ("max", "most")) if key in row]
            if not words:
                raise TableError(f"{path}: row {row.get('name')} has no limit")
            bounds[row["name"]] = ", ".join(words) + ", stretch" * bool(row.get("stretch"))
    return bounds


def table(run, entries, bounds):
    """Markdown lines: a line for each row and condition, its limit, the value at each corner and its source."""
    keyed = {}
    for row, corner, condition, value, unit in entries:
        keyed.setdefault((row, condition), {"unit": unit, "values": {}})["values"].setdefault(corner, []).append(value)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for (row, condition), found in keyed.items():
        if row not in SOURCES:
            raise TableError(f"row {row} has no source in the table's list")
        name = f"{row} ({condition})" if condition else row
        cells = []
        for corner in CORNERS:
            values = found["values"].get(corner)
            cells.append(" / ".join(f"{value:.4g}" for value in values) if values else "")
        if row not in bounds:
            raise TableError(f"row {row} has no limit in the configurations")
        bound, stretch = bounds[row].removesuffix(", stretch"), bounds[row].endswith(", stretch")
        limit = f"{bound} {found['unit']}".rstrip() + ", stretch" * stretch
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {SOURCES[row]} |")
    return lines + ["", f"Figures from the {run}."]


def main(arguments):
    if len(arguments) != 1:
        sys.exit(__doc__.strip().splitlines()[2])
    try:
        entries = [entry for name in CONFIGURATIONS for entry in read(ROOT / "build/signoff" / name / "spec/values.csv")]
        bounds = limits([ROOT / path for paths in CONFIGURATIONS.values() for path in paths])
        print("\n".join(table(arguments[0], entries, bounds)))
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
