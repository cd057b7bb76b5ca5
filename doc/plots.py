"""Datasheet plots from the model's trim runs that `make plots` leaves under build/plots.

usage: plots.py RUNS OUT
RUNS holds one signoff sim folder a LO frequency, named flo_<hertz>, each with the trim bench at tt.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^(\w+) = (\S+)$")
GR_CODES = range(32)


def figures(folder):
    logs = list((folder / "spec" / "trim").glob("tt*/command.log"))
    if len(logs) != 1:
        sys.exit(f"plots: {folder} holds {len(logs)} trim logs at tt, not one")
    log = logs[0]
    try:
        text = log.read_text()
    except OSError as error:
        sys.exit(f"plots: {log}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, folder):
    if name not in found:
        sys.exit(f"plots: {folder} printed no {name}")
    return found[name]


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__.strip().splitlines()[1])
    runs, out = map(pathlib.Path, arguments)
    folders = sorted((path for path in runs.glob("flo_*") if path.is_dir()), key=lambda path: float(path.name[4:]))
    if not folders:
        sys.exit(f"plots: no flo_* runs in {runs}")
    results = {float(folder.name[4:]): (folder, figures(folder)) for folder in folders}
    out.mkdir(parents=True, exist_ok=True)

    # residue against gr_trim at 200 MHz
    if 200e6 not in results:
        sys.exit("plots: no run at 200 MHz")
    folder, found = results[200e6]
    residues = [need(found, f"gr_residue_{code}", folder) for code in GR_CODES]
    pick = int(need(found, "gr_code", folder))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(list(GR_CODES), residues, "o-", markersize=3)
    axes.plot([pick], [residues[pick]], "rs", label=f"pick, code {pick}")
    axes.set_xlabel("gr_trim code")
    axes.set_ylabel("IF residue of the 3 f_LO + IF tone (dB)")
    axes.set_title("model, tt, f_LO 200 MHz", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "residue_gr_trim.png")

    # gain and rejection against the LO frequency
    frequencies = sorted(results)
    megahertz = [frequency / 1e6 for frequency in frequencies]
    figure, (gain_axes, rejection_axes) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    gain_axes.plot(megahertz, [need(results[f][1], "cg_trimmed_db", results[f][0]) for f in frequencies], "o-")
    gain_axes.set_ylabel("conversion gain (dB)")
    gain_axes.set_title("model after trim, tt, worst path", fontsize=9)
    for harmonic in (3, 5, 7):
        values = [need(results[f][1], f"hrr{harmonic}_trimmed_db", results[f][0]) for f in frequencies]
        rejection_axes.plot(megahertz, values, "o-", label=f"HRR{harmonic}")
    rejection_axes.axhline(38, color="grey", linestyle="--", linewidth=1)
    rejection_axes.set_ylabel("rejection (dB)")
    rejection_axes.set_xlabel("f_LO (MHz)")
    rejection_axes.legend(fontsize=8)
    for axes in (gain_axes, rejection_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain_hrr_flo.png")
    for name in ("residue_gr_trim.png", "gain_hrr_flo.png"):
        print(out / name)


if __name__ == "__main__":
    main(sys.argv[1:])
