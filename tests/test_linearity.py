import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import linearity  # noqa: E402
import whole_circuit as circuit  # noqa: E402

GAIN = 5.0
EMFS = {level: float(f"{linearity.source_emf(dbm):.6g}") for level, dbm in (("lower", -30), ("upper", -24))}
STOP = linearity.WINDOW[1]


def record(emf, cubics, pole_hz=None, stop=STOP, square=0.0, flo=None, step=40e-12):
    """IF pins of five paths driven by two tones of available amplitude emf/2 at 15 and 20 MHz through
    y = GAIN x + square x^2 + cubic x^3, each output line then scaled by a one-pole response. With flo
    given, the pins also carry a ripple of tens of mV at every k flo and k flo +- each tone."""
    time = np.linspace(0, stop, round(stop / step) + 1)
    amplitude = emf / 2
    low, high = linearity.TONES
    table = {"time": time, "i(vsup)": np.zeros_like(time)}
    for p, cubic in enumerate(cubics):
        # the polynomial's terms of two equal tones, by frequency in multiples of 5 MHz
        tone = GAIN * amplitude + 2.25 * cubic * amplitude ** 3
        terms = {2 * low - high: 0.75 * cubic * amplitude ** 3, 2 * high - low: 0.75 * cubic * amplitude ** 3,
                 low: tone, high: tone, high - low: square * amplitude ** 2, low + high: square * amplitude ** 2,
                 2 * low: 0.5 * square * amplitude ** 2, 2 * high: 0.5 * square * amplitude ** 2}
        output = np.zeros_like(time)
        for n, value in terms.items():
            frequency = n * linearity.BIN
            response = 1 if pole_hz is None else 1 / math.sqrt(1 + (frequency / pole_hz) ** 2)
            output += value * response * np.cos(2 * math.pi * frequency * time)
        if flo is not None:
            for k in range(1, circuit.LO_HARMONICS + 1):
                for line in (k * flo, *(k * flo + sign * n * linearity.BIN for n in (low, high) for sign in (-1, 1))):
                    output += 0.03 / k * np.cos(2 * math.pi * line * time + k + p)
        table[f"v(if_p{p})"] = 0.2 + output / 2
        table[f"v(if_n{p})"] = 0.2 - output / 2
    return table


def expected_iip3_dbm(cubic):
    """Two-tone IIP3 of y = GAIN x + cubic x^3, in available power."""
    return linearity.available_dbm(math.sqrt(4 * GAIN / (3 * abs(cubic))))


def write_table(path, table):
    names = ["time"] + circuit.SAVED
    columns = np.column_stack([table[name] for name in names])
    np.savetxt(path, columns, header=" ".join(names), comments="", fmt="%.12e")


def test_a_source_of_0_02_v_emf_is_minus_30_dbm():
    assert linearity.source_emf(-30) == pytest.approx(0.02, rel=1e-9)
    assert linearity.available_dbm(0.01) == pytest.approx(-30, abs=1e-9)


def test_known_cubic_gives_its_iip3_and_a_slope_of_3():
    cubics = [-20.0] * circuit.PATHS
    found = linearity.figures({level: record(emf, cubics) for level, emf in EMFS.items()}, EMFS)
    # the tones compress by 9/4 of the product, which moves the figure by 0.01 dB at these levels
    assert found["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-20.0), abs=0.02)
    assert found["im3_slope"] == pytest.approx(3, abs=1e-3)
    assert found["weakly_nonlinear"] == 1
    assert found["cg_10mhz_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert found["p_in_upper_dbm"] - found["p_in_lower_dbm"] == pytest.approx(6, abs=1e-3)


def test_gain_change_between_levels_has_its_size_and_sign():
    amplitudes = {level: emf / 2 for level, emf in EMFS.items()}
    found = linearity.figures({level: record(emf, [-20.0] * circuit.PATHS) for level, emf in EMFS.items()}, EMFS)
    expected = 20 * math.log10((GAIN - 2.25 * 20 * amplitudes["upper"] ** 2) / (GAIN - 2.25 * 20 * amplitudes["lower"] ** 2))
    assert expected < -0.01
    assert found["gain_change_db"] == pytest.approx(expected, rel=0.02)
    found = linearity.figures({level: record(emf, [20.0] * circuit.PATHS) for level, emf in EMFS.items()}, EMFS)
    assert found["gain_change_db"] == pytest.approx(-expected, rel=0.03)


def test_a_second_order_term_leaves_the_product_alone():
    # tones at f_LO + 20 and + 30 MHz put f2 - f1 on the product's IF; this plan keeps it off
    found = linearity.figures({level: record(emf, [-20.0] * circuit.PATHS, square=30.0) for level, emf in EMFS.items()}, EMFS)
    assert found["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-20.0), abs=0.02)
    assert found["im3_slope"] == pytest.approx(3, abs=1e-3)


def test_iip3_holds_at_an_lo_off_the_grid():
    flo = 169.4e6
    tables = {level: record(emf, [-20.0] * circuit.PATHS, flo=flo) for level, emf in EMFS.items()}
    found = linearity.figures(tables, EMFS, flo)
    assert found["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-20.0), abs=0.02)
    assert found["im3_slope"] == pytest.approx(3, abs=1e-3)
    # the same tables read as if the LO were 200 MHz leave the ripple in the product
    with pytest.raises(AssertionError):
        assert linearity.figures(tables, EMFS, 200e6)["im3_slope"] == pytest.approx(3, abs=0.1)


def test_gain_at_the_product_follows_a_pole():
    pole = 25e6
    found = linearity.figures({level: record(emf, [-20.0] * circuit.PATHS, pole) for level, emf in EMFS.items()}, EMFS)
    at_product = 20 * math.log10(GAIN / math.sqrt(1 + (10e6 / pole) ** 2))
    assert found["cg_10mhz_db"] == pytest.approx(at_product, abs=0.01)
    assert found["cg_20mhz_path0_db"] < found["cg_10mhz_db"] - 1
    # the product and its gain fall together, so the input-referred figure holds
    assert found["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-20.0), abs=0.05)


def test_the_worst_path_is_picked_in_both_orders():
    for cubics, path in (([-10.0, -40.0, -10.0, -10.0, -10.0], 1), ([-10.0, -10.0, -10.0, -10.0, -40.0], 4)):
        found = linearity.figures({level: record(emf, cubics) for level, emf in EMFS.items()}, EMFS)
        assert found["iip3_worst_path"] == path
        assert found["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-40.0), abs=0.03)
        assert found["iip3_path0_dbm"] == pytest.approx(expected_iip3_dbm(-10.0), abs=0.03)
        assert found["iip3_dbm"] < found["iip3_path2_dbm"] - 5


def test_a_product_that_does_not_grow_by_three_is_flagged():
    tables = {level: record(emf, [-20.0] * circuit.PATHS) for level, emf in EMFS.items()}
    tables["upper"] = record(EMFS["lower"], [-20.0] * circuit.PATHS)
    found = linearity.figures(tables, EMFS)
    assert found["im3_slope"] == pytest.approx(0, abs=1e-3)
    assert found["weakly_nonlinear"] == 0


def test_swapped_levels_fail():
    tables = {level: record(emf, [-20.0] * circuit.PATHS) for level, emf in EMFS.items()}
    with pytest.raises(linearity.LinearityError):
        linearity.figures(tables, {"lower": EMFS["upper"], "upper": EMFS["lower"]})
    with pytest.raises(linearity.LinearityError):
        linearity.figures({"lower": tables["lower"]}, EMFS)


def test_tables_are_read_and_a_missing_or_garbled_one_fails(tmp_path):
    for level, emf in EMFS.items():
        write_table(tmp_path / f"{level}.txt", record(emf, [-20.0] * circuit.PATHS))
    assert linearity.measure(tmp_path, EMFS)["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-20.0), abs=0.02)

    text = (tmp_path / "upper.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "upper.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(circuit.waves.WaveError):
        linearity.measure(tmp_path, EMFS)
    (tmp_path / "upper.txt").unlink()
    with pytest.raises(circuit.waves.WaveError):
        linearity.measure(tmp_path, EMFS)


def test_a_run_short_of_the_window_fails():
    tables = {level: record(emf, [-20.0] * circuit.PATHS, stop=circuit.STOP) for level, emf in EMFS.items()}
    with pytest.raises(circuit.phasor.PhasorError):
        linearity.figures(tables, EMFS)


def test_decks_carry_both_tones_behind_the_test_circuit(tmp_path):
    sources = {"ftone": "{flo + 1.5*fif}", "rf_emf2": 0.04, "ftone2": "{flo + 2*fif}"}
    deck = circuit.receiver_deck(tmp_path, "upper", "two tones", "/kit/header.spice", "/cells/netlist.spice", 1, 0.04,
                                 16, 8, 0.2, sources=sources, stop=linearity.WINDOW[1])
    lines = deck.read_text().splitlines()
    circuit_line = lines.index(f'.include "{circuit.ROOT}/benches/receiver_circuit.sp"')
    assert lines[circuit_line - 1] == ".param tone=1 rf_emf=0.04 gr_code=16 cs_code=8 fclk=1e+09"
    assert lines[circuit_line + 1] == ".param ftone={flo + 1.5*fif} rf_emf2=0.04 ftone2={flo + 2*fif}"
    assert lines[circuit_line + 2].startswith(".nodeset v(if_p0)=0.2 ")
    assert [line for line in lines if line.startswith(".tran")] == [".tran 5p 260n 0 20p"]
    plain = circuit.write_deck(tmp_path, "tone1", "/kit/header.spice", "/cells/netlist.spice", 1, 16, 8, 0.2).read_text()
    assert "rf_emf2" not in plain and plain.count(".param") == 1


def test_receiver_phasors_take_the_runs_lo(monkeypatch):
    flo, residue = 169.4e6, 2e-4 * np.exp(0.7j)
    time = np.linspace(0, circuit.STOP, round(circuit.STOP / 20e-12) + 1)
    differential = np.real(residue * np.exp(2j * math.pi * circuit.FIF * time))
    common = 0.2 + 1e-3 * np.cos(2 * math.pi * (flo + circuit.FIF) * time)
    for k in range(1, circuit.LO_HARMONICS + 1):
        for line in (k * flo - circuit.FIF, k * flo, k * flo + circuit.FIF):
            differential += 0.03 / k * np.cos(2 * math.pi * line * time + k)
            common += 0.01 / k * np.cos(2 * math.pi * line * time - k)
    table = {"time": time}
    for p in range(circuit.PATHS):
        table[f"v(if_p{p})"], table[f"v(if_n{p})"] = common + differential / 2, common - differential / 2

    monkeypatch.setenv("SIGNOFF_FLO", f"{flo}")
    for value in circuit.if_phasors(table):
        assert abs(value - residue) < 1e-3 * abs(residue)
    assert circuit.common_mode(table, flo + circuit.FIF) == pytest.approx([abs(1e-3 + 0.01 * np.exp(-1j))] * circuit.PATHS, rel=1e-3)
    monkeypatch.delenv("SIGNOFF_FLO")
    assert all(abs(value - residue) > 0.1 * abs(residue) for value in circuit.if_phasors(table))
    with pytest.raises(circuit.phasor.PhasorError):
        circuit.if_phasors(table, flo=flo, window=(20e-9, 70e-9))
    monkeypatch.setenv("SIGNOFF_FLO", "fast")
    with pytest.raises(circuit.phasor.PhasorError):
        circuit.if_phasors(table)
