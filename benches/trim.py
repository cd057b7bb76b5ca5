"""The production trim at one corner: block benches, then the model's search over both trim words.

`trim.py procedure` is the tester procedure (make trim); it fails when a pick is an end code of its
word. `trim.py mismatch` runs the same chain on one mismatch sample and prints whether the sample's
trimmed harmonic rejection passes.
"""

import os
import pathlib
import sys
import time
from concurrent import futures

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
from measure import codes, model, params  # noqa: E402

GR_LAST, CS_LAST = 31, 15
MISMATCH_FLOOR_DB = 35


class TrimError(RuntimeError):
    pass


def block_parameters(folder, header, cells, vdd, flo, side_by_side=True):
    """Runs the three block benches in folder/blocks and returns their figures and the joined parameter file."""
    where = pathlib.Path(folder) / "blocks"
    where.mkdir(parents=True, exist_ok=True)
    workers = len(blocks.BENCHES) if side_by_side else 1
    try:
        with futures.ThreadPoolExecutor(workers) as pool:
            started = {name: pool.submit(bench, where, header, cells, vdd, **({"flo": flo} if name in blocks.AT_LO else {}))
                       for name, bench in blocks.BENCHES.items()}
            figures = {name: job.result() for name, job in started.items()}
        joined = pathlib.Path(folder) / "corner.params"
        joined.write_text("".join((where / f"{name}.params").read_text() for name in blocks.BENCHES))
        params.read([joined], params.required_names())
    except blocks.FAILURES as error:
        raise TrimError(f"block benches: {error}") from None
    return figures, joined


def search(folder, parameter_file, gr=None, cs=None):
    try:
        compiled = model.build(pathlib.Path(folder) / "model")
        return model.run(compiled, parameter_file, gr=gr, cs=cs)
    except model.ModelError as error:
        raise TrimError(f"model: {error}") from None


def procedure(folder, header, cells, vdd, flo, side_by_side=True):
    """Block benches and the model's search; returns the model's figures, with the block figures under 'blocks'."""
    figures, joined = block_parameters(folder, header, cells, vdd, flo, side_by_side)
    found = search(folder, joined)
    for word in ("gr_code", "cs_code", "gr_end", "cs_end"):
        found[word] = int(found[word])
    found["blocks"] = figures
    return found


def model_residue_db(found, kind, code):
    name = f"gr_residue_{code}" if kind == "ratio" else f"cs_cm_{code}"
    if name not in found:
        raise TrimError(f"the model printed no {name}")
    return found[name]


def report(found):
    """The model's figures, the code margins, the edge figures and the connections' spread from the block benches."""
    lines = {name: value for name, value in found.items() if name != "blocks"}
    lines["gr_margin"] = codes.margin(found["gr_code"], GR_LAST)
    lines["cs_margin"] = codes.margin(found["cs_code"], CS_LAST)
    edges = found["blocks"]["edges"]
    for name in ("spread_ps", "dead_min_ps", "slot_min_ps", "slot_max_ps", "level_a_v", "level_b_v"):
        lines[f"edge_{name}" if name.endswith("_ps") else name] = edges[name]
    connections = found["blocks"]["connections"]
    for name in ("r_conn_ohm", "r_conn_min_ohm", "r_conn_max_ohm", "r_conn_sigma_pct", "r_zero_sigma_pct"):
        lines[name] = connections[name]
    return lines


def residue_table(found):
    """Every code's model residue, gr_trim at cs_trim nominal and cs_trim at the gr_trim pick, as text."""
    lines = ["# model residues at each code: gr_trim by the 3 f_lo + f_if tone's IF (dB), cs_trim by the common mode (dB)",
             "word code residue_db"]
    lines += [f"gr_trim {code} {model_residue_db(found, 'ratio', code):.3f}" for code in range(GR_LAST + 1)]
    lines += [f"cs_trim {code} {model_residue_db(found, 'cs', code):.3f}" for code in range(CS_LAST + 1)]
    return "\n".join(lines) + "\n"


def procedure_report(lines, found, corner, flo, residues):
    """The tester's report: both picks with their margins, and the worst-path figures before and after trim."""
    rows = [f"isehr10 production trim at {corner}, f_lo {flo / 1e6:g} MHz, on the model with this part's block parameters", ""]
    rows += [f"{'word':<10}{'pick':>6}{'margin':>8}  end code"]
    for word, code, margin, end in (("gr_trim", "gr_code", "gr_margin", "gr_end"), ("cs_trim", "cs_code", "cs_margin", "cs_end")):
        rows.append(f"{word:<10}{found[code]:>6}{lines[margin]:>8}  {'yes' if found[end] else 'no'}")
    rows += ["", f"{'worst path':<24}{'untrimmed':>10}{'trimmed':>10}"]
    for label, name in (("conversion gain (dB)", "cg"), ("HRR3 (dB)", "hrr3"), ("HRR5 (dB)", "hrr5"), ("HRR7 (dB)", "hrr7")):
        rows.append(f"{label:<24}{lines[f'{name}_untrimmed_db']:>10.2f}{lines[f'{name}_trimmed_db']:>10.2f}")
    rows += ["", f"untrimmed is gr_trim {found['blocks_nominal'][0]}, cs_trim {found['blocks_nominal'][1]}",
             f"every code's residue: {residues}"]
    return "\n".join(rows) + "\n"


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else None
    if mode not in ("procedure", "mismatch"):
        sys.exit("usage: trim.py procedure|mismatch")
    bench = "trim" if mode == "procedure" else "mismatch"
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    started = time.monotonic()
    try:
        found = procedure(folder, header, cells, vdd, flo, side_by_side=mode == "procedure")
        lines = report(found)
    except TrimError as error:
        sys.exit(f"{bench}: {error}")
    if mode == "mismatch":
        trimmed = [lines[f"hrr{n}_trimmed_db"] for n in (3, 5, 7)]
        lines["hrr_pass"] = int(all(value >= MISMATCH_FLOOR_DB for value in trimmed))
        lines["end_code"] = int(bool(found["gr_end"] or found["cs_end"]))
    lines["minutes"] = (time.monotonic() - started) / 60
    for name, value in lines.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if mode == "procedure":
        residues = folder / "trim_residues.txt"
        found["blocks_nominal"] = (blocks.GR_NOMINAL, blocks.CS_NOMINAL)
        try:
            residues.write_text(residue_table(found))
            (folder / "trim_report.txt").write_text(
                procedure_report(lines, found, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"), flo, residues.resolve()))
        except (TrimError, OSError) as error:
            sys.exit(f"{bench}: report: {error}")
        ends = [word for word, flag in (("gr_code", "gr_end"), ("cs_code", "cs_end")) if found[flag]]
        if ends:
            sys.exit(f"trim: the {' and '.join(ends)} pick is an end code of its word, so the optimum may lie outside it")


if __name__ == "__main__":
    main()
