import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import core  # noqa: E402


def test_rejection_of_each_path_and_the_worst():
    main = [1.0, 1j, -1.0]
    residue = [0.01, 0.001j, 0.1]
    paths, (worst, index) = core.rejections(main, residue)
    assert paths == pytest.approx([40.0, 60.0, 20.0])
    assert (worst, index) == (pytest.approx(20.0), 2)


def test_worst_path_in_the_other_order():
    paths, (worst, index) = core.rejections([1.0, 1.0], [0.1, 0.01])
    assert (worst, index) == (pytest.approx(20.0), 0)
    paths, (worst, index) = core.rejections([1.0, 1.0], [0.01, 0.1])
    assert (worst, index) == (pytest.approx(20.0), 1)


def test_a_dead_residue_fails():
    with pytest.raises(core.phasor.PhasorError):
        core.rejections([1.0], [0.0])


def test_deck_holds_the_tone_and_the_array(tmp_path):
    deck = core.write_deck(tmp_path, 3, "/kit/header.spice", "/cells/netlist.spice", 1.08, 200e6).read_text()
    assert ".param tone=3 vdd=1.08" in deck and "flo=2e+08" in deck
    assert '.include "/cells/netlist.spice"' in deck and "core_circuit.sp" in deck
