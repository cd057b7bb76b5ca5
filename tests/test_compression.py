import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import compression  # noqa: E402
import linearity  # noqa: E402
import whole_circuit as circuit  # noqa: E402

FLO = circuit.FLO
LNA_GAIN, BRANCH_GAIN, SWITCH_GAIN = 4.0, 2.0, 0.6
# gain change (dB) of each level against the lowest, crossing -1 dB halfway between -13 and -10 dBm
STEEP = dict(zip(compression.LEVELS_DBM, (0.0, -0.1, -0.3, -0.6, -1.4, -3.0)))
FLAT = dict.fromkeys(compression.LEVELS_DBM, 0.0)


def record(dbm, lna=FLAT, switches=FLAT, paths=None, stop=circuit.STOP):
    """Tables of one level: rf_in, the LNA, branch and IF nodes as scaled tones, with the LNA's and the switches'
    gain changes given per level and every path's IF change scaled by paths."""
    time = np.linspace(0, stop, round(stop / 20e-12) + 1)
    rf = np.cos(2 * math.pi * (FLO + circuit.FIF) * time)
    available = linearity.source_emf(dbm) / 2
    lna_amplitude = available * LNA_GAIN * 10 ** (lna[dbm] / 20)
    table = {"time": time, "i(vsup)": np.zeros_like(time), "v(rf_in)": 0.3 + available * rf}
    table["v(xdut.lna_p)"], table["v(xdut.lna_n)"] = 0.6 + lna_amplitude * rf / 2, 0.6 - lna_amplitude * rf / 2
    for branch in compression.BRANCHES:
        table[f"v(xdut.{branch}_p)"] = 0.4 + BRANCH_GAIN * lna_amplitude * rf / 2
        table[f"v(xdut.{branch}_n)"] = 0.4 - BRANCH_GAIN * lna_amplitude * rf / 2
    for p in range(circuit.PATHS):
        scale = 1 if paths is None else paths[p]
        amplitude = SWITCH_GAIN * BRANCH_GAIN * lna_amplitude * 10 ** (switches[dbm] * scale / 20)
        output = amplitude * np.cos(2 * math.pi * circuit.FIF * time + p)
        table[f"v(if_p{p})"], table[f"v(if_n{p})"] = 0.2 + output / 2, 0.2 - output / 2
    return table


def tables(**options):
    return {dbm: record(dbm, **options) for dbm in compression.LEVELS_DBM}


def test_switches_that_compress_give_the_point_and_are_named():
    found, limiting = compression.figures(tables(switches=STEEP))
    assert found["ip1db_dbm"] == pytest.approx(-11.5, abs=1e-3)
    assert found["cg_db"] == pytest.approx(20 * math.log10(LNA_GAIN * BRANCH_GAIN * SWITCH_GAIN), abs=1e-3)
    assert limiting == "switches"
    assert found["switches_change_level_m10_db"] == pytest.approx(-1.4, abs=1e-3)
    assert found["lna_change_level_m10_db"] == pytest.approx(0, abs=1e-3)


def test_an_lna_that_compresses_is_named():
    found, limiting = compression.figures(tables(lna=STEEP))
    assert found["ip1db_dbm"] == pytest.approx(-11.5, abs=1e-3)
    assert limiting == "lna"
    assert found["lna_change_level_m10_db"] == pytest.approx(-1.4, abs=1e-3)
    assert found["switches_change_level_m10_db"] == pytest.approx(0, abs=1e-3)


def test_the_worst_path_is_picked_in_both_orders():
    for scales, path in (([1, 2, 1, 1, 1], 1), ([1, 1, 1, 1, 2], 4)):
        found, _ = compression.figures(tables(switches=STEEP, paths=scales))
        assert found["ip1db_worst_path"] == path
        assert found["ip1db_dbm"] < found["ip1db_path0_dbm"] - 1
        assert found["ip1db_path0_dbm"] == pytest.approx(-11.5, abs=1e-3)


def test_a_sweep_that_never_compresses_or_expands_fails():
    with pytest.raises(compression.CompressionError):
        compression.figures(tables())
    expanding = {dbm: -value for dbm, value in STEEP.items()}
    with pytest.raises(compression.CompressionError):
        compression.figures(tables(switches=expanding))
    with pytest.raises(compression.CompressionError):
        compression.figures({dbm: record(dbm) for dbm in compression.LEVELS_DBM[:2]})


def test_tables_are_read_and_a_missing_or_garbled_one_fails(tmp_path):
    names = ["time"] + compression.SAVED
    for dbm, table in tables(switches=STEEP).items():
        np.savetxt(tmp_path / f"{compression.run_name(dbm)}.txt", np.column_stack([table[name] for name in names]),
                   header=" ".join(names), comments="", fmt="%.12e")
    assert compression.measure(tmp_path)[0]["ip1db_dbm"] == pytest.approx(-11.5, abs=1e-3)

    garbled = tmp_path / f"{compression.run_name(-13)}.txt"
    text = garbled.read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(circuit.waves.WaveError):
        compression.measure(tmp_path)
    garbled.unlink()
    with pytest.raises(circuit.waves.WaveError):
        compression.measure(tmp_path)


def test_decks_save_the_chain_and_set_the_level(tmp_path):
    deck = compression.write_deck(tmp_path, -13, "/kit/header.spice", "/cells/netlist.spice", 16, 8, 0.2, FLO).read_text()
    assert f"rf_emf={linearity.source_emf(-13):.6g} " in deck
    save = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert "v(xdut.lna_p)" in save and "v(xdut.c_n)" in save and "v(if_n4)" in save and "v(rf_in)" in save
