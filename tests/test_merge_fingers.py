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


SCHEMATIC = """.subckt cell a b c vss
xm a b c vss sg13_lv_nmos w=2u l=0.3u ng=2
* load and pull-down
xrload a c vss rppd w=4u l=4u b=0 m=1
xrdown b vss vss rppd w=1u l=9u b=0 m=1
xc1 a vss cap_cmim w=10u l=10u
xc2 a vss cap_cmim w=10u l=10u
.ends
"""

EXTRACTED = """.subckt cell a b c vss
X0 c b a vss sg13_lv_nmos l=0.3u ng=2 w=2e-06
X7 b vss vss rppd l=9u w=1u b=0
X3 c a vss rppd l=4u w=4u b=0
X9 a vss cap_cmim l=10u w=10u
X8 a vss cap_cmim l=10u w=10u
C1 a vss 2f
.ends
"""


def renamed(text):
    return {line.split()[0]: line.split()[1:3] for line in text.splitlines() if line[:1] in "xX"}


def test_devices_take_the_schematic_names_by_their_nets():
    text = merge_fingers.rename(EXTRACTED, SCHEMATIC)
    found = renamed(text)
    # drain and source swapped, resistor ends swapped
    assert found["xm"] == ["c", "b"]
    assert found["xrload"] == ["c", "a"]
    assert found["xrdown"] == ["b", "vss"]
    assert set(found) == {"xm", "xrload", "xrdown", "xc1", "xc2"}
    assert "C1 a vss 2f" in text


def test_resistors_in_either_order_get_their_own_names():
    swapped = EXTRACTED.replace("X7 b vss vss rppd l=9u w=1u b=0\nX3 c a vss rppd l=4u w=4u b=0",
                                "X3 c a vss rppd l=4u w=4u b=0\nX7 b vss vss rppd l=9u w=1u b=0")
    assert swapped != EXTRACTED
    for text in (EXTRACTED, swapped):
        lines = {line.split()[0]: line for line in merge_fingers.rename(text, SCHEMATIC).splitlines()}
        assert "l=9u" in lines["xrdown"] and "l=4u" in lines["xrload"]


@pytest.mark.parametrize("extracted", [
    # a capacitor with its plates the other way round
    EXTRACTED.replace("X9 a vss", "X9 vss a"),
    # an extra resistor
    EXTRACTED.replace("C1 a", "X2 vss b vss rppd l=99u w=1u b=0\nC1 a"),
    # a missing capacitor
    EXTRACTED.replace("X8 a vss cap_cmim l=10u w=10u\n", ""),
    "X1 a b cap_cmim w=1u l=1u\n",
])
def test_devices_that_do_not_pair_up_fail(extracted):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rename(extracted, SCHEMATIC)


def test_devices_that_share_their_nets_but_not_their_size_fail():
    with pytest.raises(merge_fingers.MergeError, match="not their size"):
        merge_fingers.rename(EXTRACTED, SCHEMATIC.replace("xc2 a vss cap_cmim w=10u", "xc2 a vss cap_cmim w=12u"))


def test_main_writes_the_schematic_names(tmp_path):
    source, schematic, target = tmp_path / "cell.spice", tmp_path / "schematic.spice", tmp_path / "out.spice"
    source.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    merge_fingers.main([str(source), str(target), str(schematic)])
    assert "names from schematic.spice" in target.read_text().splitlines()[0]
    assert target.read_text().count("\nxm c b a vss sg13_lv_nmos") == 1
