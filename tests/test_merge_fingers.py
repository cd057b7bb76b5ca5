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


FLOATING = """.subckt cell a b vss
c1 a net_1 2f
c2 net_1 vss 1f
c3 net_1 net_2 0.5f
c4 a b 3f
c5 b net_2 4f
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_floating_nets_go_and_their_capacitance_moves_to_ground():
    text, count = merge_fingers.drop_floating(FLOATING)
    assert count == 2
    assert "net_" not in text and "Rfloat" not in text
    assert "c4 a b 3f" in text
    grounded = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cfloat")}
    assert grounded == pytest.approx({"a": 2e-15, "b": 4e-15})


def test_a_floating_net_on_a_device_fails():
    with pytest.raises(merge_fingers.MergeError, match="reaches a device"):
        merge_fingers.drop_floating(FLOATING.replace("xm1 a b", "xm1 net_1 b"))


def test_floating_nets_without_a_ground_port_fail():
    with pytest.raises(merge_fingers.MergeError, match="no vss port"):
        merge_fingers.drop_floating(FLOATING.replace(".subckt cell a b vss", ".subckt cell a b gnd"))


def test_a_netlist_without_floating_nets_stays():
    text, count = merge_fingers.drop_floating(FINGERS)
    assert count == 0 and text == FINGERS
