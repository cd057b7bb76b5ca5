"""The whole-circuit benches' copy of Magic's netlist of the array, which simulates at the schematic's cost.

usage: merge_fingers.py EXTRACTED OUTPUT [SCHEMATIC]

Fingers merge back into one device when they share model, gate, bulk, length and the pair of channel
nodes, in either order. Widths, finger counts and junction areas and perimeters add up. Magic also finds a
floating strip of poly in every rppd and ties it to ground through 1e15 ohm. Those nets carry a few fF, and
with them a whole-circuit transient took 1.7 times as long, so each is dropped and its capacitance to every
other net goes to ground at that net. Every other line stays as it is.

With SCHEMATIC, every device takes the name of the schematic's instance on the same model and nets, so
benches that probe a device inside the cell (@n.xlna.xcs...[ids], onoise_n.xlna.xrcg.nr1) still reach it.
Devices that only their order tells apart take their names in order, and must then agree in w and l.
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import extraction, netlist  # noqa: E402

MOS = re.compile(r"(?i)sg13_(lv|hv)_(nmos|pmos)")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


GROUND = "vss"
FLOATING_TIE_OHM = 1e12


class MergeError(ValueError):
    pass


def device(line):
    """(name, nodes, model, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or not MOS.fullmatch(plain[-1]):
        return None
    if len(plain) != 5:
        raise MergeError(f"{words[0]} has {len(plain) - 1} nodes, not four: {line[:80]}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    return words[0], plain[:4], plain[4], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    try:
        return merge_lines(netlist.lines(text, keep_comments=True))
    except (netlist.NetlistError, extraction.ExtractionError) as error:
        raise MergeError(str(error)) from None


def merge_lines(lines):
    out, groups, before = [], {}, 0
    scope = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1]
        found = device(line)
        if found is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = found
        if extraction.number(parameters.get("m", "1")) != 1:
            raise MergeError(f"{name} has m={parameters['m']}; only separate fingers are merged")
        if "w" not in parameters or "l" not in parameters:
            raise MergeError(f"{name} has no w or no l")
        length = round(extraction.number(parameters["l"]) * 1e12)
        key = (scope, model.lower(), gate, bulk, frozenset((drain, source)), length)
        numbers = {name: extraction.number(parameters.get(name, "1" if name == "ng" else "0")) for name in SUMMED}
        rest = {key_: text_ for key_, text_ in parameters.items() if key_ not in (*SUMMED, "l", "m")}
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "l": parameters["l"],
                           "numbers": numbers, "present": set(parameters) & set(SUMMED), "rest": rest,
                           "line": len(out)}
            out.append(None)
            continue
        group = groups[key]
        if rest != group["rest"]:
            raise MergeError(f"{name} and {group['name']} differ in {sorted(set(rest.items()) ^ set(group['rest'].items()))}")
        group["present"] |= set(parameters) & set(SUMMED)
        flipped = drain != group["nodes"][0]
        for name_, number in numbers.items():
            group["numbers"][SWAPPED.get(name_, name_) if flipped else name_] += number
    for group in groups.values():
        numbers = group["numbers"]
        sizes = " ".join(f"{name}={numbers[name]:.6g}" for name in SUMMED if name != "ng" and name in group["present"])
        rest = "".join(f" {key}={text}" for key, text in group["rest"].items())
        out[group["line"]] = (f"{group['name']} {' '.join(group['nodes'])} {group['model']} l={group['l']} "
                              f"ng={round(numbers['ng'])} {sizes}{rest}")
    return "\n".join(out) + "\n", before, len(groups)


def floating_nets(lines):
    """Nets that the extraction ties to ground through a resistor of 1 Tohm or more, and nothing else."""
    found = set()
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0].lower() == "r" and words[2] == "0":
            try:
                if extraction.number(words[3]) >= FLOATING_TIE_OHM:
                    found.add(words[1])
            except extraction.ExtractionError:
                continue
    return found


def drop_floating(text):
    """The netlist without floating nets, their capacitance moved to ground at the nets they face; and their count."""
    lines = text.splitlines()
    floating = floating_nets(lines)
    ports = next((line.split()[2:] for line in lines if line.lower().startswith(".subckt")), [])
    if floating and GROUND not in ports:
        raise MergeError(f"no {GROUND} port to take the capacitance of {len(floating)} floating nets")
    out, moved = [], {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "rc" or not {words[1], words[2]} & floating:
            if words and words[0].lower() == ".ends" and moved:
                out += [f"Cfloat{index} {net} {GROUND} {farads:.6g}" for index, (net, farads) in enumerate(sorted(moved.items()))]
                moved = {}
            out.append(line)
            continue
        if len(words) != 4:
            raise MergeError(f"unexpected element on a floating net: {line[:80]}")
        if words[0][0].lower() == "r":
            continue
        for net in words[1:3]:
            if net not in floating and net not in (GROUND, "0"):
                moved[net] = moved.get(net, 0.0) + extraction.number(words[3])
    if moved:
        raise MergeError("floating nets outside a subcircuit")
    for line in out:
        words = line.split()
        if words and words[0][0].lower() in "rcxm" and set(words[1:-1]) & floating:
            raise MergeError(f"a floating net reaches a device: {line[:80]}")
    return "\n".join(out) + "\n", len(floating)


def instances(lines):
    """(index, name, nodes, model, parameters) of every subcircuit instance in the first subcircuit."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise MergeError(f"a subcircuit inside a subcircuit: {line[:80]}")
            inside = True
        elif words[0].lower() == ".ends":
            if inside:
                return found
        elif inside and words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise MergeError(f"{words[0]} has too few nodes: {line[:80]}")
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found.append((index, words[0], plain[:-1], plain[-1].lower(), parameters))
    raise MergeError("no complete subcircuit")


def terminals(nodes, model):
    """What identifies a device apart from its name: a MOS's channel nodes and a resistor's ends in either order."""
    if MOS.fullmatch(model):
        if len(nodes) != 4:
            raise MergeError(f"a {model} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        return model, gate, bulk, frozenset((drain, source))
    if model.startswith("r"):
        return model, frozenset(nodes[:2]), tuple(nodes[2:])
    return model, tuple(nodes)


def rename(text, schematic):
    """The netlist with each device named as the schematic's instance on the same model and nets."""
    try:
        lines = text.splitlines()
        wanted = {}
        for _, name, nodes, model, parameters in instances(netlist.lines(schematic)):
            wanted.setdefault(terminals(nodes, model), []).append((name, parameters))
        placed = {}
        for index, name, nodes, model, _ in instances(lines):
            placed.setdefault(terminals(nodes, model), []).append(index)
    except (netlist.NetlistError, ValueError) as error:
        raise MergeError(str(error)) from None
    for key in wanted.keys() | placed.keys():
        names, indexes = wanted.get(key, []), placed.get(key, [])
        if len(names) != len(indexes):
            raise MergeError(f"{len(indexes)} extracted and {len(names)} schematic {key[0]} devices on "
                             f"{sorted(map(str, key[1:]))}")
        sizes = {tuple(extraction.number(parameters[size]) for size in ("w", "l") if size in parameters)
                 for _, parameters in names}
        if len(sizes) > 1:
            raise MergeError(f"{', '.join(name for name, _ in names)} share their nets but not their size")
        for (name, _), index in zip(names, indexes):
            lines[index] = name + lines[index][len(lines[index].split()[0]):]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit(__doc__.strip().splitlines()[2])
    source, target, *schematic = map(pathlib.Path, arguments)
    try:
        merged, before, after = merge(source.read_text())
        merged, floating = drop_floating(merged)
        if schematic:
            merged = rename(merged, schematic[0].read_text())
    except (OSError, MergeError, extraction.ExtractionError) as error:
        sys.exit(f"merge_fingers: {error}")
    if not before:
        sys.exit(f"merge_fingers: {source} holds no MOS device")
    names = f", names from {schematic[0].name}" if schematic else ""
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by layout/merge_fingers.py from {source.name}: {before} fingers merged into {after} devices, "
                      f"{floating} floating nets dropped{names}\n" + merged)
    print(f"{source}: {before} MOS fingers merged into {after} devices, {floating} floating nets dropped{names}, "
          f"written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
