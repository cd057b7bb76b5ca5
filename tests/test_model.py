import cmath
import importlib.util
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import exact_switched_rc
from measure import model

CASES = Path(__file__).resolve().parent / "cases"
HARMONICS = (3, 5, 7)
PATHS = range(5)
SIDE_GAIN = 1.68

# runs shared by the tests below, two at a time
RUNS = {
    "ideal": ("ideal", {}),
    "ideal_at_20_8": ("ideal", {"gr": 20, "cs": 8}),
    "ba_error": ("ba_error", {}),
    "realistic": ("realistic", {}),
    "edges": ("edges", {"gr": 16, "cs": 8}),
    "wiring": ("wiring", {"gr": 16, "cs": 8}),
    "links": ("links", {"gr": 16, "cs": 8}),
    "coupled": ("coupled", {"gr": 16, "cs": 8}),
    "realistic_half_step": ("realistic", {"gr": 16, "cs": 8, "step": 2.5e-12}),
    "swap_0_1": ("swap_0_1", {"gr": 16, "cs": 8}),
    "swap_2_7": ("swap_2_7", {"gr": 16, "cs": 8}),
    "gr_20_cs_5": ("gr_20_cs_5", {}),
    "gr_34_cs_11": ("gr_34_cs_11", {}),
}


def case(name):
    return CASES / f"model_{name}.params"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def results(compiled):
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {key: pool.submit(model.run, compiled, case(name), **options) for key, (name, options) in RUNS.items()}


def figures(results, key):
    return results[key].result()


def weight(index, b_scale=1.0):
    value = math.sin(math.radians(36 * index)) / math.sin(math.radians(36))
    return value * b_scale if index in (2, 3, 7, 8) else value


def slot_weights(path, phase_in_slot=tuple(range(10)), b_scale=1.0):
    return [weight((phase - 2 * path) % 10, b_scale) for phase in phase_in_slot]


def harmonic(weights, n):
    """Magnitude of the weight wave's Fourier coefficient at n f_lo."""
    x = n / 10
    return abs(math.sin(math.pi * x) / (math.pi * x) * sum(w * cmath.exp(-2j * math.pi * n * k / 10) for k, w in enumerate(weights))) / 10


def rejection_db(weights, n):
    return 20 * math.log10(harmonic(weights, 1) / harmonic(weights, n))


def ideal_gain_db(weights):
    """Ideal sources: each path is r_conn into c_path + c_pin with r_pair across, fed by the weighted difference."""
    r_conn, r_pair, capacitance = 250, 1e4, 11e-12
    low_pass = (1 / r_conn) / abs(2j * math.pi * 10e6 * capacitance + 1 / r_conn + 2 / r_pair)
    return 20 * math.log10(harmonic(weights, 1) * 2 * SIDE_GAIN * low_pass / 0.5)


def test_ideal_receiver_rejects_every_harmonic(results):
    found = figures(results, "ideal")
    for n in HARMONICS:
        assert found[f"hrr{n}_untrimmed_db"] > 60
    assert found["cg_untrimmed_db"] == pytest.approx(ideal_gain_db(slot_weights(0)), abs=0.01)
    assert ideal_gain_db(slot_weights(0)) == pytest.approx(14.459, abs=0.001)
    assert (found["gr_code"], found["cs_code"], found["gr_end"], found["cs_end"]) == (16, 8, 0, 0)


def test_path_p_leads_path_0_by_72_degrees_times_p(results):
    found = figures(results, "ideal")
    phasors = [complex(found[f"if_path{p}_re"], found[f"if_path{p}_im"]) for p in PATHS]
    for p in PATHS:
        assert abs(phasors[p]) == pytest.approx(abs(phasors[0]), rel=1e-6)
        turn = math.degrees(cmath.phase(phasors[p] / phasors[0])) % 360
        assert turn == pytest.approx(72 * p, abs=0.01)


def test_one_percent_gain_ratio_error(results):
    found = figures(results, "ba_error")
    weights = slot_weights(0, b_scale=1.01)
    assert found["hrr3_untrimmed_db"] == pytest.approx(20 * math.log10(2.56 / 0.01), abs=1)
    for n in (3, 7):
        assert found[f"hrr{n}_untrimmed_db"] == pytest.approx(rejection_db(weights, n), abs=0.02)
    assert found["hrr5_untrimmed_db"] > 60

    # 1 % over 0.45 % a code is 2.2 codes, so code 14 leaves 0.1 %
    assert found["gr_code"] == 14
    assert found["hrr3_trimmed_db"] == pytest.approx(rejection_db(slot_weights(0, b_scale=1.01 * (1 - 2 * 0.0045)), 3), abs=0.05)


@pytest.mark.parametrize("name", ["realistic", "edges", "wiring", "links", "coupled"])
def test_model_matches_the_exact_network(results, name):
    found = figures(results, name)
    values = exact_switched_rc.read(case(name))
    exact = {n: exact_switched_rc.tone_response(values, n, 16, 8) for n in (1, *HARMONICS)}
    for p in PATHS:
        main = abs(exact[1][0][p])
        assert found[f"cg_path{p}_untrimmed_db"] == pytest.approx(20 * math.log10(main / 0.5), abs=0.005)
        for n in HARMONICS:
            assert found[f"hrr{n}_path{p}_untrimmed_db"] == pytest.approx(20 * math.log10(main / abs(exact[n][0][p])), abs=0.02)
    assert found["gr_residue_16"] == pytest.approx(20 * math.log10(max(abs(exact[3][0]))), abs=0.02)


def test_realistic_sources(results):
    found = figures(results, "realistic")
    _, common = exact_switched_rc.tone_response(exact_switched_rc.read(case("realistic")), 1, 16, 9)
    assert found["cs_cm_9"] == pytest.approx(20 * math.log10(max(abs(common))), abs=0.02)
    rejection = [found[f"hrr{n}_untrimmed_db"] for n in HARMONICS]
    assert rejection == pytest.approx([53.5, 58.6, 60.5], abs=0.1)
    assert (found["gr_code"], found["cs_code"]) == (16, 8)


def test_halving_the_step_moves_no_figure(results):
    coarse, fine = figures(results, "realistic"), figures(results, "realistic_half_step")
    for name in ("cg_untrimmed_db", *(f"hrr{n}_untrimmed_db" for n in HARMONICS)):
        assert abs(fine[name] - coarse[name]) < 0.1
    assert 40 < coarse["hrr3_untrimmed_db"] < 60


# Swapping the edges of two phases exchanges the connections of their slots. Phases 0 and 1 both connect B
# straight to path 4, and phases 2 and 7 both close path 1's zero link, so those paths keep every figure. Every
# other path gets two samples of its LO exchanged (0 and 1) or inverted (2 and 7 carry opposite weights),
# which adds odd harmonics, so its HRR3, HRR5, HRR7 and gain move.
@pytest.mark.parametrize("key, swap, untouched", [("swap_0_1", (0, 1), 4), ("swap_2_7", (2, 7), 1)])
def test_swapped_phases(results, key, swap, untouched):
    found, ideal = figures(results, key), figures(results, "ideal")
    order = list(range(10))
    order[swap[0]], order[swap[1]] = swap[1], swap[0]
    for p in PATHS:
        weights = slot_weights(p, order)
        assert found[f"cg_path{p}_untrimmed_db"] == pytest.approx(ideal_gain_db(weights), abs=0.01)
        for n in HARMONICS:
            if p == untouched:
                assert found[f"hrr{n}_path{p}_untrimmed_db"] > 60
            else:
                assert found[f"hrr{n}_path{p}_untrimmed_db"] == pytest.approx(rejection_db(weights, n), abs=0.02)
                assert found[f"hrr{n}_path{p}_untrimmed_db"] < 30
    assert found[f"cg_path{untouched}_untrimmed_db"] == pytest.approx(ideal[f"cg_path{untouched}_untrimmed_db"], abs=1e-6)
    for n in HARMONICS:
        worst = min(found[f"hrr{n}_path{p}_untrimmed_db"] for p in PATHS)
        assert found[f"hrr{n}_untrimmed_db"] == worst
    assert found["cg_untrimmed_db"] == min(found[f"cg_path{p}_untrimmed_db"] for p in PATHS)


def test_gain_ratio_search_picks_the_ideal_code(results):
    ideal, moved, beyond = figures(results, "ideal"), figures(results, "gr_20_cs_5"), figures(results, "gr_34_cs_11")
    assert (ideal["gr_code"], ideal["gr_end"]) == (16, 0)
    assert (moved["gr_code"], moved["gr_end"]) == (20, 0)
    assert (beyond["gr_code"], beyond["gr_end"]) == (31, 1)
    residues = [moved[f"gr_residue_{code}"] for code in range(32)]
    assert all(first > second for first, second in zip(residues[:20], residues[1:21]))
    assert all(first < second for first, second in zip(residues[20:], residues[21:]))
    residues = [beyond[f"gr_residue_{code}"] for code in range(32)]
    assert all(first > second for first, second in zip(residues, residues[1:]))


def test_cs_search_picks_the_common_mode_zero(results):
    ideal, below, above = figures(results, "ideal"), figures(results, "gr_20_cs_5"), figures(results, "gr_34_cs_11")
    assert (ideal["cs_code"], below["cs_code"], above["cs_code"]) == (8, 5, 11)
    assert below["cs_end"] == above["cs_end"] == 0
    assert below["cs_cm_4"] > below["cs_cm_6"] > below["cs_cm_5"]
    assert above["cs_cm_12"] > above["cs_cm_10"] > above["cs_cm_11"]


def test_fixed_codes_give_the_searched_figures(results):
    searched, fixed = figures(results, "ideal"), figures(results, "ideal_at_20_8")
    assert (fixed["gr_code"], fixed["cs_code"], fixed["gr_end"]) == (20, 8, 0)
    assert fixed["gr_residue_20"] == pytest.approx(searched["gr_residue_20"], abs=1e-6)
    for name in ("cg_untrimmed_db", "hrr3_untrimmed_db"):
        assert fixed[name] == pytest.approx(searched[name], abs=1e-6)
    assert fixed["hrr3_trimmed_db"] == pytest.approx(rejection_db(slot_weights(0, b_scale=1 + 4 * 0.0045), 3), abs=0.02)
    assert "gr_residue_16" not in fixed and "cs_cm_7" not in fixed


def test_search_time_is_printed(results):
    assert 0 < figures(results, "ideal")["search_seconds"] < 600


def edited(tmp_path, old, new):
    text = case("ideal").read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.params"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("r_zero_0 500\n", "", "entries missing, the first is r_zero_0"),
        ("r_conn_3_1p 250\n", "", "entries missing, the first is r_conn_3_1p"),
        ("c_wire_b_p_vss 0\n", "", "entries missing, the first is c_wire_b_p_vss"),
        ("c_wire_a_n_b_p 0\n", "c_wire_a_n_b_p -1e-15\n", "a capacitance of -1e-15 F between nodes 11 and 12"),
        ("r_conn_3_1p 250\n", "r_conn_3_1p 0\n", "the connection of phase 3 to plate 2 has 0 ohm"),
        ("r_zero_4 500\n", "r_zero_4 -500\n", "the zero slot of phase 4 has -500 ohm"),
        ("y_bn_bn_h3_re 1000.008\n", "y_bn_bn_h3_re 0.004\n", "side 3 has -0.004 S of its own, not a positive conductance"),
        ("c_pin 1e-12\n", "c_pin 1e-12\nc_pin 1e-12\n", "edited.params:5: c_pin repeated, first given at line 4"),
        ("r_conn 250\n", "r_conn 250ohm\n", "r_conn has the non-numeric value 250ohm"),
        ("f_if 10000000\n", "f_if ten\n", "f_if has the non-numeric value ten"),
        ("r_pair 10000\n", "r_pair 1e999\n", "r_pair is not finite"),
        ("r_conn 250\n", "r_conn 250 ohm\n", "edited.params:2: more than a name and a value"),
        ("r_conn 250\n", "r_conn\n", "edited.params:2: r_conn has no value"),
        ("r_conn 250\n", "r_conection 250\n", "unknown entry r_conection"),
        ("gr_nominal 16\n", "gr_nominal 16.5\n", "gr_nominal is 16.5, not a code from 0 to 31"),
        ("fall3 3.7e-09\n", "fall3 3.2e-09\n", "phase 3 rises at"),
    ],
)
def test_bad_parameter_file_fails(compiled, tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(compiled, edited(tmp_path, old, new))


def test_missing_parameter_file_fails(compiled, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open the parameter file"):
        model.run(compiled, tmp_path / "none.params")


@pytest.mark.parametrize("options, message", [({"gr": 32}, r"\+gr=32 is not a code"), ({"cs": 16}, r"\+cs=16 is not a code"),
                                              ({"step": -1e-12}, r"\+step=-1e-12 is not a positive time")])
def test_bad_arguments_fail(compiled, options, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(compiled, case("ideal"), **options)


def test_run_without_a_parameter_file_fails(compiled):
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "give the block parameter file as +params=PATH" in result.stdout


def output(names, changes=()):
    lines = [f"{name} = 1.5" for name in names]
    return "\n".join([*lines, *changes]) + "\n"


def test_parse_reads_every_name():
    names = model.expected_names(gr=3, cs=4)
    found = model.parse(output(names), names)
    assert len(found) == len(names) == 2 + 6 + 2 * 4 * 6 + 10
    assert found["gr_residue_3"] == 1.5 and "gr_residue_4" not in found
    assert len(model.expected_names()) == len(names) + 31 + 15


@pytest.mark.parametrize(
    "text, message",
    [
        (lambda names: output(names, ["FATAL: model.sv:1: broken"]), "not 'name = value'"),
        (lambda names: output(names[1:]), "printed no gr_residue_3"),
        (lambda names: output(names, [f"{names[0]} = 2"]), "printed twice"),
        (lambda names: output(names, ["extra_figure = 2"]), "unexpected extra_figure"),
        (lambda names: output(names).replace("cg_db = 1.5", "cg_db = nan"), "cg_db is nan"),
        (lambda names: output(names).replace("cg_db = 1.5", "cg_db = 1.5x"), "cg_db has the value"),
    ],
)
def test_parse_rejects_garbled_output(text, message):
    names = model.expected_names(gr=3, cs=4)
    with pytest.raises(model.ModelError, match=message):
        model.parse(text(names), names)


def test_generated_cases_are_current():
    spec = importlib.util.spec_from_file_location("make_ideal_params", CASES / "make_ideal_params.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name in generator.CASES:
        assert (CASES / f"{name}.params").read_text() == generator.text(name), f"{name}.params is stale"
