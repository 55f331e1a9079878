import re
from pathlib import Path

from kouzin import spice

root = Path(__file__).resolve().parent.parent
netlist = root / "build" / "netlist" / "lna_sky130.spice"


def oxide_voltage(netlist_path, folder):
    deck = (root / "tests" / "cases" / "ls_esd_path.sp").read_text()
    deck = deck.replace("SIZES", str(root / "sizes" / "sky130.spice")).replace("NETLIST", str(netlist_path))
    return spice.values(spice.run(deck, folder, "sky130", timeout=300), ["oxide_v"])["oxide_v"]


def test_ls_diodes_clamp_the_gate_oxide(tmp_path):
    assert netlist.exists(), "build the netlist first (make netlist)"
    assert oxide_voltage(netlist, tmp_path) < 1.5


def test_without_ls_diodes_the_oxide_takes_the_discharge(tmp_path):
    text = netlist.read_text()
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^x\S*\s+vss\s+ls\s|^x\S*\s+ls\s+vdd\s", line)]
    assert len(lines) == len(text.splitlines()) - 2, "expected one LS diode to each rail"
    copy = tmp_path / "no_ls_diodes.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert oxide_voltage(copy, tmp_path) > 5.0
