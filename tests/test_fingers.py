#-------------------------------------------------------------------------------
# test_fingers.py       joining the drawn core's parallel fingers
#-------------------------------------------------------------------------------
import pytest

from coamic import fingers

NETLIST = """* pair, extracted by Magic
.subckt pair VDD INP INN d1 d2 tail
X0 d1 INP tail tail sg13_lv_pmos ad=5.7p pd=30.38u as=10.2p ps=60.68u w=30u l=2.5u pre_layout=0
X1 tail INP d1 tail sg13_lv_pmos ad=10.2p pd=60.68u as=5.7p ps=30.38u w=30u l=2.5u pre_layout=0
X2 d2 INN tail tail sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=2.5u pre_layout=0
X3 d1 INP tail tail sg13_lv_pmos ad=1p pd=12u as=1p ps=12u w=5u l=2.5u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.38p pd=4u as=0.68p ps=4u w=2u l=2.5u pre_layout=0
X5 VDD VDD VDD VDD sg13_lv_pmos ad=0.38p pd=4u as=0.68p ps=4u w=2u l=2.5u pre_layout=0
X6 d1 tail VDD rppd l=17u w=1u
C0 d1 tail 2.5f
.ends pair
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def field(device, key):
    return next(item.split("=")[1] for item in device if item.startswith(key + "="))


def test_parallel_fingers_join_with_source_and_drain_either_way():
    text, before, after = fingers.join(NETLIST)
    joined = devices(text)
    assert (before, after) == (6, 4)
    pair = joined["X0"]
    # Two fingers share their drain d1, and tail holds the two outer diffusions.
    assert pair[1:6] == ["d1", "INP", "tail", "tail", "sg13_lv_pmos"]
    assert float(field(pair, "w")) == pytest.approx(60e-6)
    assert field(pair, "ng") == "2"
    assert field(pair, "l") == "2.5u" and field(pair, "pre_layout") == "0"
    # The kit computes the junctions of a joined device from its finger count.
    assert not any(item.startswith(("ad=", "as=", "pd=", "ps=")) for item in pair)


def test_the_kit_formula_matches_a_drawn_row():
    source, drain = fingers.kit_junctions(60e-6, 2)
    assert source == pytest.approx(20.4e-12) and drain == pytest.approx(11.4e-12)
    source, drain = fingers.kit_junctions(90e-6, 3)
    assert source == drain == pytest.approx(30e-6 * 0.72e-6)


def test_a_drawing_unlike_the_formula_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join(NETLIST.replace("ad=10.2p pd=60.68u", "ad=20.4p pd=60.68u"))


def test_other_gate_or_finger_width_stays_apart():
    joined = devices(fingers.join(NETLIST)[0])
    assert "X3" in joined and field(joined["X3"], "w") == "5u"
    assert "X2" in joined and joined["X2"][1:4] == ["d2", "INN", "tail"]


def test_shorted_dummies_join_too():
    dummy = devices(fingers.join(NETLIST)[0])["X4"]
    assert dummy[1:5] == ["VDD", "VDD", "VDD", "VDD"] and field(dummy, "ng") == "2"


def test_a_lone_finger_keeps_its_line():
    assert "X3 d1 INP tail tail sg13_lv_pmos ad=1p pd=12u as=1p ps=12u w=5u l=2.5u" in fingers.join(NETLIST)[0]


def test_lines_that_are_no_kit_mos_stay_as_they_are():
    text = fingers.join(NETLIST)[0]
    assert "X6 d1 tail VDD rppd l=17u w=1u" in text
    assert "C0 d1 tail 2.5f" in text
    assert text.splitlines()[1] == ".subckt pair VDD INP INN d1 d2 tail"
    assert ".ends pair" in text


def test_continuation_lines_are_joined():
    text = NETLIST.replace(" w=30u l=2.5u pre_layout=0\nX2", "\n+ w=30u l=2.5u pre_layout=0\nX2")
    assert fingers.join(text)[1:] == (6, 4)


def test_a_netlist_without_mos_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join(".subckt empty A B\nR1 A B 1k\n.ends empty\n")


def test_a_garbled_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join(NETLIST.replace("w=5u", "w=5x"))
    with pytest.raises(fingers.NetlistError):
        fingers.join(NETLIST.replace("ad=1p pd=12u ", ""))


def test_a_missing_file_fails(tmp_path):
    assert fingers.main(["fingers", str(tmp_path), str(tmp_path / "out"), "pre_ota"]) == 1
