from pathlib import Path

import pytest

from kouzin import spice

root = Path(__file__).resolve().parent.parent
deck = (root / "tests" / "cases" / "pd2nw_high_impedance_node.sp").read_text()


def offset(instance, folder, options=""):
    text = deck.replace("xd1 a c DIODE area=42 perim=59", instance)
    if options:
        text = text.replace("v1 b 0", f"{options}\nv1 b 0", 1)
    return spice.values(spice.run(text, folder, "sky130", timeout=120), ["offset_v"])["offset_v"]


def test_pw2nd_leaves_the_node_alone(tmp_path):
    value = offset("xd1 0 a sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=59", tmp_path)
    assert abs(value) < 1e-4


def test_pd2nw_shifts_a_high_impedance_node(tmp_path):
    # The kit's combined pd2nw model pulls this node by tens of millivolts with
    # no current in the diode, and the figure depends on the solver. This is
    # why the gate of M1 is AC-coupled. If a kit update makes this fail, the
    # coupling capacitor can be reconsidered.
    instance = "xd1 a c sky130_fd_pr__diode_pd2nw_05v5 area=42 perim=59"
    sparse = offset(instance, tmp_path)
    klu = offset(instance, tmp_path, ".options klu")
    assert abs(sparse) > 0.01
    assert abs(sparse - klu) > 0.005


# the same check on SG13G2, whose antenna diodes sit at RFIN and LS

antenna_deck = (root / "tests" / "cases" / "antenna_high_impedance_node.sp").read_text()


def antenna_offset(folder, old="", new=""):
    text = antenna_deck
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    return spice.values(spice.run(text, folder, "sg13g2", timeout=120), ["offset_v"])["offset_v"]


def test_antenna_diodes_leave_a_high_impedance_node_alone(tmp_path):
    # The offset is the diodes' own leakage through the rppd, the same with
    # either solver. This is why the SG13G2 models would allow a DC-coupled gate.
    sparse = antenna_offset(tmp_path / "sparse")
    klu = antenna_offset(tmp_path / "klu", "v1 b 0", ".options klu\nv1 b 0")
    assert sparse == pytest.approx(-1.145e-6, rel=0.05)
    assert klu == pytest.approx(sparse, rel=1e-3)


def test_antenna_offset_is_leakage_through_the_resistor(tmp_path):
    ten_times = antenna_offset(tmp_path / "long", "l=40u", "l=400u")
    hot = antenna_offset(tmp_path / "hot", "v1 b 0", ".temp 125\nv1 b 0")
    assert ten_times == pytest.approx(10 * antenna_offset(tmp_path / "short"), rel=0.02)
    assert abs(hot) < 2e-5
