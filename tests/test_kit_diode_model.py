import re
import shutil
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parent.parent
deck = (root / "tests" / "cases" / "pd2nw_high_impedance_node.sp").read_text()


def offset(instance, folder, options=""):
    assert shutil.which("ngspice"), "ngspice is missing"
    text = deck.replace("xd1 a c DIODE area=42 perim=59", instance)
    if options:
        text = text.replace("v1 b 0", f"{options}\nv1 b 0", 1)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^offset_v = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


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
