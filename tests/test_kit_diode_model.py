from pathlib import Path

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
