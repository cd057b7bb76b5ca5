"""Receiver bench: block benches and the model's trim search at this corner, then four whole-circuit
transients at the picked codes, one a tone at n f_LO + IF, side by side on one thread each.

Run by sign-off as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks  # noqa: E402
import trim  # noqa: E402
from measure import codes  # noqa: E402
import whole_circuit as circuit  # noqa: E402
from whole_circuit import phasor  # noqa: E402

TONES = (1, 3, 5, 7)
# At the whole circuit's 20 ps ceiling the phase edges land up to 1.9 ps off and vary from one LO period to
# the next, which moves single paths' HRR by up to 3 dB at ss_cold. At 10 ps they lie within 0.11 ps of the
# edges bench's.
CEILING = 10e-12


def transistor_figures(tables, vdd, flo):
    available = circuit.RF_EMF / 2
    outputs = {tone: circuit.if_phasors(table, flo=flo) for tone, table in tables.items()}
    gains = [phasor.conversion_gain_db(value, available) for value in outputs[1]]
    found = {"cg_db": phasor.worst(gains)[0]}
    found |= {f"cg_path{p}_db": gain for p, gain in enumerate(gains)}
    for tone in TONES[1:]:
        rejections = [phasor.rejection_db(main, residue) for main, residue in zip(outputs[1], outputs[tone])]
        found[f"hrr{tone}_db"] = phasor.worst(rejections)[0]
        found |= {f"hrr{tone}_path{p}_db": value for p, value in enumerate(rejections)}
    found["power_mw"] = circuit.supply_power(tables[1], vdd) * 1e3
    return found


def model_errors(model, transistors):
    """Absolute differences of the model's trimmed worst-path HRR from the transistors', and the largest of them."""
    errors = {f"model_hrr{tone}_error_db": abs(model[f"hrr{tone}_trimmed_db"] - transistors[f"hrr{tone}_db"])
              for tone in TONES[1:]}
    errors["model_hrr_error_db"] = max(errors.values())
    return errors


def main():
    bench = "receiver"
    folder, header, cells, vdd, flo = blocks.signoff_run(bench)
    try:
        devices = circuit.check_circuit(cells)
        model = trim.procedure(folder, header, cells, vdd, flo)
        gr_code, cs_code = model["gr_code"], model["cs_code"]
        level = model["blocks"]["edges"]["level_a_v"]
        decks = {f"tone{tone}": circuit.write_deck(folder, f"tone{tone}", header, cells, tone, gr_code, cs_code, level, flo,
                                                      ceiling=CEILING)
                 for tone in TONES}
        minutes = circuit.run_side_by_side(folder, decks)
        found = transistor_figures({tone: circuit.read(folder, f"tone{tone}") for tone in TONES}, vdd, flo)
    except (trim.TrimError, circuit.RunError, circuit.waves.WaveError, phasor.PhasorError) as error:
        sys.exit(f"{bench}: {error}")

    found["gr_code"], found["cs_code"] = gr_code, cs_code
    found["gr_margin"], found["cs_margin"] = codes.margin(gr_code, trim.GR_LAST), codes.margin(cs_code, trim.CS_LAST)
    for name in ("cg", "hrr3", "hrr5", "hrr7"):
        found[f"model_{name}_untrimmed_db"] = model[f"{name}_untrimmed_db"]
        found[f"model_{name}_db"] = model[f"{name}_trimmed_db"]
    found["model_cg_error_db"] = abs(model["cg_trimmed_db"] - found["cg_db"])
    found |= model_errors(model, found)
    for p in range(circuit.PATHS):
        found |= {f"model_hrr{tone}_path{p}_db": model[f"hrr{tone}_path{p}_trimmed_db"] for tone in TONES[1:]}
    found["mos_devices"] = devices
    found |= {f"run_minutes_{name}": value for name, value in minutes.items()}
    blocks.print_figures(bench, found)


if __name__ == "__main__":
    main()
