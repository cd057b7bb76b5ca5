import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

FINGERS = """* fingers of one switch, as an extraction lists them
.subckt cell d g s b
xm1 d g s b sg13_lv_nmos w=5.6u l=0.13u ad=1p as=2p pd=3u ps=4u
xm2 s g d b sg13_lv_nmos w=5.6u l=0.13u ad=1p as=2p
+ pd=3u ps=4u
c1 d s 1.5f
xm3 d g s b sg13_lv_nmos w=5u l=0.2u
xm4 d g s 0 sg13_lv_nmos w=5u l=0.13u
.ends
"""


def devices(text):
    return {line.split()[0]: dict(word.split("=") for word in line.split() if "=" in word)
            for line in text.splitlines() if line.startswith("xm")}


def test_fingers_merge_with_flipped_junctions():
    merged, before, after = merge_fingers.merge(FINGERS)
    found = devices(merged)
    assert (before, after) == (4, 3)
    assert float(found["xm1"]["w"]) == pytest.approx(11.2e-6)
    assert found["xm1"]["ng"] == "2"
    # xm2 runs source to drain, so its ad adds to xm1's as
    assert float(found["xm1"]["ad"]) == pytest.approx(3e-12)
    assert float(found["xm1"]["ps"]) == pytest.approx(7e-6)


def test_other_length_bulk_and_capacitance_stay():
    merged, _, _ = merge_fingers.merge(FINGERS)
    found = devices(merged)
    assert set(found) == {"xm1", "xm3", "xm4"}
    assert "c1 d s 1.5f" in merged


def test_unequal_fingers_in_both_orders_add_up():
    one = ".subckt c d g s b\nxm1 d g s b sg13_lv_pmos w=1u l=0.13u\nxm2 d g s b sg13_lv_pmos w=3u l=0.13u\n.ends\n"
    two = ".subckt c d g s b\nxm1 d g s b sg13_lv_pmos w=3u l=0.13u\nxm2 d g s b sg13_lv_pmos w=1u l=0.13u\n.ends\n"
    for text in (one, two):
        assert float(devices(merge_fingers.merge(text)[0])["xm1"]["w"]) == pytest.approx(4e-6)


@pytest.mark.parametrize("text", [
    ".subckt c d g s b\nxm1 d g s sg13_lv_nmos w=1u l=0.13u\n.ends\n",
    ".subckt c d g s b\nxm1 d g s b sg13_lv_nmos w=1u l=0.13u m=2\n.ends\n",
    ".subckt c d g s b\nxm1 d g s b sg13_lv_nmos w=1x l=0.13u\n.ends\n",
    "+ w=1u\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_empty_extraction_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt c a b\nc1 a b 1f\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(source), str(tmp_path / "out.spice")])
