import json
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from kouzin import characterise, network, output, readback, sizes, spice
from kouzin.kits import kit as find_kit
from kouzin.readback import ReadbackError

CASES = Path(__file__).parent / "cases"
CASE = CASES / "readback_case.spice"

# signoff extract of the layout of this commit, with parasitics = "rc"

# one fF/um2 and 0.1 fF/um for the n diode, half of each for the p diode
FIGURES = {"frequencies_hz": [characterise.DIODE_LOW_HZ, 2.4e9],
           "n": {"c_f_per_m2": [1e-3, 0.9e-3], "c_f_per_m": [1e-10, 0.9e-10],
                 "g_s_per_m2": [0.0, 2.0], "g_s_per_m": [0.0, 1e-4]},
           "p": {"c_f_per_m2": [0.5e-3, 0.45e-3], "c_f_per_m": [0.5e-10, 0.45e-10],
                 "g_s_per_m2": [0.0, 1.0], "g_s_per_m": [0.0, 0.5e-4]}}


def close(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance."""
    return pytest.approx(value, rel=rel, abs=0)


def case(tmp_path, *changes, text=None):
    """The hand-written case with (old, new) line changes, written to tmp_path."""
    text = CASE.read_text() if text is None else text
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def capacitance_of(path):
    extraction = readback.read(path)
    net_of = readback.nets(extraction)
    return readback.wiring_capacitance(extraction, net_of, readback.input_pair(extraction, net_of, find_kit("sky130"))["drain"])


# the hand-written case

def test_wiring_capacitance_by_hand():
    # RFIN: C1 + C2 to VSS, C3 to VDD, C7 to vcas (tied to VSS by X6); C4 + C5 lie across CC
    # LS: C8 + C9 to VSS, C10 to VDD; the gate: C12 to VSS, C13 to vcas, C11 to LS, C14 to cas
    found = capacitance_of(CASE)
    assert found["grounds"] == ["vcas"]
    assert (found["RFIN"].vss, found["RFIN"].vdd, found["RFIN"].bypassed) == close((30e-15, 4e-15, 0.5e-15))
    assert found["RFIN"].shunt == close(34.5e-15)
    assert (found["LS"].vss, found["LS"].vdd, found["LS"].bypassed) == close((15e-15, 2e-15, 0.0))
    assert (found["gate"].vss, found["gate"].vdd, found["gate"].bypassed) == close((9e-15, 0.0, 6e-15))
    assert found["cc_parallel"] == close(55e-15)
    assert found["gate_source"] == close(3e-15)
    assert found["gate_drain"] == close(1.5e-15)
    assert found["left_out"] == close({("LS", "RFIN"): 1e-15, ("LS", "cas"): 2.5e-15, ("RFOUT", "gate"): 0.7e-15})


def test_capacitor_across_cc_is_not_shunt(tmp_path):
    # C4 moved from the gate plate to VSS joins the shunt; across CC it is left out of it
    moved = capacitance_of(case(tmp_path, ("C4 RFIN__a gate__cc 50e-15", "C4 RFIN__a VSS 50e-15")))
    assert moved["RFIN"].vss == close(80e-15)
    assert moved["cc_parallel"] == close(5e-15)


def test_capacitors_in_either_node_order(tmp_path):
    text = CASE.read_text()
    swapped = re.sub(r"(?m)^(C\d+) (\S+) (\S+) (\S+)$", r"\1 \3 \2 \4", text)
    assert swapped != text
    forward, backward = capacitance_of(CASE), capacitance_of(case(tmp_path, text=swapped))
    assert backward == forward


def test_diodes_by_hand():
    # RFIN: n 42 um2 * 1 fF/um2 + 59 um * 0.1 fF/um = 47.9 fF, p half of that, 23.95 fF
    # LS: n 20 + 3 = 23 fF, p 11.5 fF
    extraction = readback.read(CASE)
    net_of = readback.nets(extraction)
    kit = find_kit("sky130")
    rfin = readback.pad_diodes(extraction, "RFIN", kit, net_of)
    ls = readback.pad_diodes(extraction, "LS", kit, net_of)
    assert [(diode.name, diode.kind) for diode in rfin] == [("X7", "n"), ("X8", "p")]
    assert [(diode.area_um2, diode.perimeter_um) for diode in ls] == [(20.0, 30.0), (20.0, 30.0)]
    assert readback.diode_figure(rfin, FIGURES, "c", characterise.DIODE_LOW_HZ) == close(71.85e-15)
    assert readback.diode_figure(ls, FIGURES, "c", characterise.DIODE_LOW_HZ) == close(34.5e-15)

    # g at 2.4 GHz: 42e-12 * 2 + 59e-6 * 1e-4 + half of that
    assert readback.diode_figure(rfin, FIGURES, "g", 2.4e9) == close(1.5 * (84e-12 + 59e-10))
    with pytest.raises(ReadbackError, match="no run at"):
        readback.diode_figure(rfin, FIGURES, "c", 1e9)


def test_wiring_resistance_by_hand():
    # gate: 4 ohm, then 6 ohm to each of the two gates, 4 + 3 = 7 ohm; source: 1 ohm and 3 ohm to
    # the two sources, 0.75 ohm; the 2e8 ohm from LS__a to VSS joins nothing
    found = readback.parasitics_of(readback.read(CASE), find_kit("sky130"), FIGURES)
    assert found["gate_ohm"] == pytest.approx(7.0)
    assert found["source_ohm"] == pytest.approx(0.75, rel=1e-6)


def test_input_pair_with_ends_in_either_order():
    # X4 names its LS end first, X5 its cas end first
    extraction = readback.read(CASE)
    pair = readback.input_pair(extraction, readback.nets(extraction), find_kit("sky130"))
    assert pair["gate"] == "gate" and pair["drain"] == "cas"
    assert [(finger.name, finger.source, finger.drain) for finger in pair["m1"]] == [("X3", "LS__a", "cas"),
                                                                                   ("X4", "LS__b", "cas")]
    assert [(finger.name, finger.source, finger.drain) for finger in pair["m2"]] == [("X5", "cas", "RFOUT")]


def test_bias_from_node_voltages():
    # the first finger written source first, the second drain first; the mean of 0.78 and 0.80 V
    fingers = [readback.Finger("X1", "m", "g1", "s1", "d1", 5.0), readback.Finger("X2", "m", "g2", "s2", "d2", 5.0)]
    voltages = {"g1": 0.79, "s1": 0.01, "d1": 0.61, "g2": 0.82, "s2": 0.02, "d2": 0.62}
    vgs, vds, current = readback.bias_values(voltages, [60e-6, -62e-6], fingers)
    assert (vgs, vds, current) == pytest.approx((0.79, 0.60, 122e-6))


# limits

def test_huge_resistor_at_the_limit_joins_nothing(tmp_path):
    at = capacitance_of(case(tmp_path, ("R3 RFIN__b VDD__a 5e14", f"R3 RFIN__b VDD__a {readback.WIRING_LIMIT_OHM:g}")))
    assert at == capacitance_of(CASE)


def test_resistor_under_the_limit_joins_two_nets(tmp_path):
    under = case(tmp_path, ("R3 RFIN__b VDD__a 5e14", f"R3 RFIN__b VDD__a {readback.WIRING_LIMIT_OHM * 0.999:g}"))
    with pytest.raises(ReadbackError, match="joins the nets RFIN, VDD"):
        capacitance_of(under)


@pytest.mark.parametrize("ohm, joined", [(readback.WIRING_LIMIT_OHM * 0.999, True), (readback.WIRING_LIMIT_OHM, False)])
def test_piece_of_rfin_just_either_side_of_the_limit(tmp_path, ohm, joined):
    path = case(tmp_path, ("R11 LS__a VSS 2e8", f"R11 LS__a VSS 2e8\nR12 RFIN__b RFIN__c {ohm:g}"),
                ("C16 gate__c RFOUT 0.7e-15", "C16 gate__c RFOUT 0.7e-15\nC17 RFIN__c VSS 40e-15"))
    if joined:
        assert capacitance_of(path)["RFIN"].vss == close(70e-15)
    else:
        with pytest.raises(ReadbackError, match="RFIN__c of RFIN is joined to the RFIN port by no wiring"):
            capacitance_of(path)


def test_net_without_a_mim_to_vss_is_not_ground(tmp_path):
    found = capacitance_of(case(tmp_path, ("X6 vcas VSS__a sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", "")))
    assert found["grounds"] == []
    assert found["RFIN"].bypassed == 0.0 and found["RFIN"].to["vcas"] == close(0.5e-15)
    assert found["left_out"][("RFIN", "vcas")] == close(0.5e-15)


@pytest.mark.parametrize("crossings, drawn, expected", [
    ({"below": 20e-15, "above": 500e-15}, 100e-15, ("below", 20e-15)),
    ({"below": 20e-15, "above": 500e-15}, 400e-15, ("above", 500e-15)),
    ({"above": 500e-15, "below": 20e-15}, 100e-15, ("below", 20e-15)),
    ({"above": 500e-15, "below": 20e-15}, 400e-15, ("above", 500e-15)),
    ({"below": None, "above": 500e-15}, 10e-15, ("above", 500e-15)),
    ({"below": None, "above": None}, 10e-15, None),
])
def test_nearest_crossing_in_both_orders(crossings, drawn, expected):
    assert readback.nearest(crossings, drawn) == expected


def test_square_side_by_hand():
    # 2 fF/um2 s^2 + 4 * 0.3 fF/um s = 19.845 fF: s = (-1.2 + sqrt(1.44 + 158.76)) / 4 = 2.8643 um
    assert readback.square_side(2e-15, 0.3e-15, 19.845e-15) == pytest.approx(2.8643, rel=1e-4)


# faults, each one line

@pytest.mark.parametrize("name, message", [
    ("readback_missing.spice", "no extracted netlist"),
    ("readback_garbled.spice", "not a resistance|not a capacitance"),
    ("readback_capacitance_only.spice", "holds no resistor"),
    ("readback_resistance_only.spice", "holds no capacitor"),
])
def test_bad_netlists_fail_in_one_line(name, message, tmp_path, capsys):
    assert readback.main(["sky130", "--netlist", str(CASES / name), "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    lines = printed.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert re.search(message, lines[0])


@pytest.mark.parametrize("change, message", [
    (("C8 LS VSS 7e-15", "C8 LS VSS 7e-15 m=2"), "two nodes and a value"),
    (("C8 LS VSS 7e-15", "C8 LS VSS"), "two nodes and a value"),
    (("C8 LS VSS 7e-15", "C8 LS VSS 0"), "not a positive number"),
    (("C8 LS VSS 7e-15", "C8 LS VSS -7e-15"), "not a positive number"),
    (("C8 LS VSS 7e-15", "C8 LS VSS nan"), "not a positive number"),
    (("C8 LS VSS 7e-15", "C8 LS VSS 7f"), "not a capacitance"),
    (("C8 LS VSS 7e-15", "C8 LS VSS\n+ 7e-15"), "cannot read|two nodes"),
    (("C8 LS VSS 7e-15", "M8 LS VSS VSS VSS nmos"), "cannot read"),
    (("R6 LS LS__a 1", "R6 LS LS__a one"), "not a resistance"),
    ((".subckt lna_case RFIN LS RFOUT VDD VSS", ".subckt lna_case RFIN RFOUT VDD VSS"), "no port LS"),
    ((".subckt lna_case RFIN LS RFOUT VDD VSS\n", ""), "no .subckt"),
    ((".ends", ".ends\n.subckt other A B\n.ends"), "second .subckt"),
    (("perim=30 area=20\nX10", "perim=30\nX10"), "X9 has no positive area"),
    (("X9 VSS LS__a", "X9 RFIN LS__a"), "X9 .* from RFIN to LS is at no bias"),
    (("X1 gate__cc RFIN__a", "X1 gate__cc VSS"), "one MiM on RFIN \\(CC\\), found 0"),
    (("X2 gate__b LS__b", "X2 gate__b RFIN"), "one MiM on RFIN \\(CC\\), found 2"),
    (("X9 VSS LS__a sky130_fd_pr__diode_pw2nd_05v5 perim=30 area=20\nX10 LS__b VDD sky130_fd_pr__diode_pd2nw_05v5 "
      "perim=30 area=20\n", ""), "no ESD diode on LS"),
])
def test_garbled_case_fails_in_one_line(tmp_path, capsys, change, message):
    path = case(tmp_path, change)
    assert readback.main(["sky130", "--netlist", str(path), "--folder", str(tmp_path / "runs")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert re.search(message, lines[0]), lines[0]


def test_case_is_not_the_drawn_block(tmp_path, capsys):
    # the case is whole, but its two fingers of M1 are not those of the sizes file
    drawn = sizes.read(readback.root / "sizes" / "sky130.spice")
    assert readback.main(["sky130", "--netlist", str(CASE), "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"error: the extraction holds 2 fingers of M1, 10 um in all, where the sizes give "
                     f"{drawn['m1_nf']:g}, {drawn['m1_nf'] * drawn['m1_wf']:g} um"]


def test_not_text_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    assert readback.main(["sky130", "--netlist", str(path), "--folder", str(tmp_path)]) == 1
    assert "not UTF-8 text" in capsys.readouterr().err


def test_usage():
    assert readback.main([]) == 2
    assert readback.main(["sky130", "--unknown"]) == 2


# the supply at the pad

def test_pad_admittance_by_hand(tmp_path):
    # ideal: j w 100 fF; through the board: 100 fF in series with the VSS bondwire, 1 nH and 0.3 ohm
    # with 7.5 fF of its capacitance to the board at the die's end
    kit = find_kit("sky130")
    path = CASES / "readback_pad_admittance.spice"
    extraction = readback.Extraction(path, "lna_sky130", ["RFIN", "LS", "RFOUT", "VDD", "VSS"], [], [], [], "")
    found = readback.pad_admittance(kit, extraction, tmp_path)
    omega = 2 * math.pi * kit.frequency
    wire = 1 / (1 / (0.3 + 1j * omega * 1e-9) + 1j * omega * 7.5e-15)
    supplied = 1 / (1 / (1j * omega * 100e-15 + 1e-9) + wire)
    assert found["ideal"].imag == close(omega * 100e-15, rel=1e-4)
    assert found["supplied"].imag == close(supplied.imag, rel=1e-4)
    assert found["supplied"].real == close(supplied.real, rel=1e-3)

    # the wire moves the capacitance by 2.3%, ten times the tolerance
    assert supplied.imag / (omega * 100e-15) - 1 > 0.02


def test_pad_admittance_of_an_unknown_port_fails(tmp_path):
    extraction = readback.Extraction(CASES / "readback_pad_admittance.spice", "lna_sky130",
                                     ["RFIN", "LS", "RFOUT", "VDD", "VSS", "TEST"], [], [], [], "")
    with pytest.raises(ReadbackError, match="TEST"):
        readback.pad_admittance(find_kit("sky130"), extraction, tmp_path)


# the extracted block

@pytest.fixture(scope="module")
def block(extracted_block, tmp_path_factory):
    return readback.readback("sky130", extracted_block, tmp_path_factory.mktemp("readback"))


def opened_block(netlist, folder):
    """The block with CC and RP taken out and CC's gate plate held at AC ground by 1 F to VSS."""
    lines, plate = [], None
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and any(field.startswith("RFIN") for field in fields):
            if "cap_mim" in line:
                plate = next(field for field in fields[1:3] if not field.startswith("RFIN"))
                continue
            if "res_high_po" in line:
                continue
        if line.startswith(".ends"):
            lines.append(f"Cheld {plate} VSS 1")
        lines.append(line)
    assert plate is not None
    path = Path(folder) / "opened.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rfin_capacitance_against_an_ac_run_of_the_extraction(block, extracted_block, tmp_path):
    # at 1 MHz, with VDD, VSS, LS and the gate at AC ground, RFIN sees its wiring to every net and its
    # diodes; the readback puts the coupling across CC and to the other nets aside, so they are added back
    kit = find_kit("sky130")
    omega = 2 * math.pi * characterise.DIODE_LOW_HZ
    bench = [f".include {opened_block(extracted_block, tmp_path)}", "vrfin rfin 0 dc 0 ac 1", "vls ls 0 dc 0",
             f"vsupply vdd 0 dc {kit.supply:g}", "xdut rfin ls rfout vdd 0 lna_sky130"]
    control = [f"ac lin 1 {characterise.DIODE_LOW_HZ:g} {characterise.DIODE_LOW_HZ:g}",
               *characterise.report("rfin_c", f"imag(-i(vrfin)) / {omega!r}")]
    deck = characterise.deck_text("rfin of the extraction, CC and RP opened", kit, "tt", 27, bench, control)
    measured = characterise.read(spice.run(deck, tmp_path / "ac", kit.name), ["rfin_c"])["rfin_c"]

    rfin = block["capacitance"]["RFIN"]
    summed = rfin.shunt + sum(rfin.to.values()) + block["pads"]["RFIN"]["diodes_c"]
    assert block["capacitance"]["cc_parallel"] == close(rfin.to["gate"])
    assert measured == close(summed, rel=0.01)

    # the tolerance is tighter than the part to VDD, and than half of each other part
    assert 0.01 * summed < min(rfin.vdd, rfin.vss / 2, block["pads"]["RFIN"]["diodes_c"] / 2, rfin.to["gate"] / 2)


def test_block_figures(block):
    capacitance, pads = block["capacitance"], block["pads"]
    assert capacitance["gate_net"] == "gate" and capacitance["drain_net"] == "cas"
    assert capacitance["grounds"] == ["vbn", "vcas", "vdv"]
    op = block["op"]
    drawn = sizes.read(readback.root / "sizes" / "sky130.spice")
    assert op["m1_fingers"] == op["m2_fingers"] == drawn["m1_nf"]
    assert op["m1_width_um"] == pytest.approx(drawn["m1_nf"] * drawn["m1_wf"])

    # M1 and the cascode carry one current, read on each finger of each
    assert op["m1_id"] == close(op["m2_id"], rel=1e-6)
    assert 0.5 < op["m1_vgs"] < 1.0 and 0.2 < op["m1_vds"] < 1.0
    for pad in readback.PADS:
        assert [diode.kind for diode in pads[pad]["diodes"]] == ["p", "n"]
    assert 0 < block["source_ohm"] < block["gate_ohm"]

    # the drawn Cex: 2 fF/um2 over the sides widened by 0.15 um, the model's widened plate
    assert block["drawn"]["cex"] == close(2e-15 * (drawn["cex_w"] + 0.15) * (drawn["cex_l"] + 0.15), rel=0.01)
    assert block["drawn"]["lg"] == close(drawn["lg_nh"] * 1e-9)


def test_network_of_the_block_against_ngspice(block, tmp_path):
    # the re-solved point: the network's S11 and S21 against ngspice's of the same elements
    model, ls, resolved = block["network"], block["ls"], block["resolved"]
    comparison = network.compare_with_ngspice(model, ls, resolved["cex"], resolved["lg"], tmp_path)
    assert abs(comparison.s11_difference) < 0.05 and abs(comparison.s21_difference) < 0.01, comparison


def test_resolved_match_against_ngspice(block, tmp_path):
    # with less Cp the network reaches 50 ohm, and ngspice finds the match of the re-solved Cex and Lg
    model = replace(block["network"], cp=block["network"].cp / 3)
    resolved = readback.solve(model, block["ls"], block["drawn"]["cex"])
    assert resolved["matched"] and resolved["lg"] is not None
    assert network.exact_real_part(model, block["ls"], resolved["cex"]) == pytest.approx(50.0, abs=1e-6)
    lossless = replace(model, lg_q=math.inf)
    s11_db, _ = network.spice_db(lossless, block["ls"], resolved["cex"], resolved["lg"], tmp_path)
    assert s11_db < -50
    s11_db, _ = network.spice_db(lossless, block["ls"], resolved["cex"], 2 * resolved["lg"], tmp_path / "doubled")
    assert s11_db > -5


def test_block_has_no_50_ohm_match(block):
    resolved = block["resolved"]
    assert not resolved["matched"]
    assert resolved["side"] == "at" and resolved["cex"] == resolved["peak"].cex
    assert resolved["peak"].real_part < network.PORT_OHM
    assert "no Cex brings Re(Zpad) to 50 ohm" in resolved["note"]


def test_write_twice_gives_the_same_bytes(extracted_block, monkeypatch, tmp_path, capsys):
    target = tmp_path / "sizes" / "sky130.parasitics"
    monkeypatch.setattr(readback, "parasitics_path", lambda kit_name: target)
    netlist = tmp_path / "lna_sky130.spice"
    shutil.copy(extracted_block, netlist)
    arguments = ["sky130", "--netlist", str(netlist), "--write", "--folder", str(tmp_path / "runs")]

    # the block has no 50 ohm match, so the command ends in 1 after writing its figures
    assert readback.main(arguments) == 1
    first = target.read_bytes()
    printed = capsys.readouterr().out
    assert "note: no Cex brings Re(Zpad) to 50 ohm" in printed and "parasitics: " in printed
    assert readback.main(arguments) == 1
    assert target.read_bytes() == first

    text = first.decode()
    shown = str(netlist)
    assert text.splitlines()[0].startswith(f"* kouzin readback sky130 --netlist {shown} --write, "
                                           f"from {shown} (sha256 ")
    values = sizes.read(target)
    assert list(values) == ["rfin_shunt_ff", "rfin_diodes_ff", "ls_shunt_ff", "ls_diodes_ff", "gate_shunt_ff",
                            "gate_source_ff", "gate_drain_ff", "cc_parallel_ff", "gate_ohm", "source_ohm",
                            "gate_fingers", "rfin_ideal_us", "rfin_ideal_ff", "rfin_supplied_us", "rfin_supplied_ff"]
    assert all(value > 0 for value in values.values())
    assert not list(target.parent.glob("*.part"))


def test_json_of_the_block(block, tmp_path):
    plain = readback.json_result(block)
    path = tmp_path / "readback.json"
    output.write_json(path, plain)
    found = json.loads(path.read_text())
    assert found["rfin"]["shunt_f"] == block["capacitance"]["RFIN"].shunt
    assert found["gate"]["across_cc_f"] == block["capacitance"]["cc_parallel"]
    assert found["network"]["gate_resistance_ohm"] == block["gate_ohm"]
    assert found["drawn"]["cex_f"] == block["drawn"]["cex"] and found["resolved"]["matched"] is False
    assert {"nets": ["LS", "cas"], "c_f": block["capacitance"]["left_out"][("LS", "cas")]} in found["left_out"]


def test_zero_figure_is_not_written(block):
    zero = dict(block, gate_ohm=0.0)
    with pytest.raises(ReadbackError, match="gate_ohm is 0.0"):
        readback.parasitics_text(zero, "command")


# an SG13G2 extraction with capacitance only

SG13G2_CASE = CASES / "readback_sg13g2_c.spice"


def test_sg13g2_case_reads_without_wiring():
    kit = find_kit("sg13g2")
    extraction = readback.read(SG13G2_CASE, wired=False)
    net_of = readback.nets(extraction)
    pair = readback.input_pair(extraction, net_of, kit)
    assert [finger.width_um for finger in pair["m1"]] == [2.0, 2.0] and pair["drain"] == "cas"
    assert len(pair["m2"]) == 2

    # 1.3 by 27.7 um: 36.01 um2 and 58 um
    for pad in readback.PADS:
        diodes = readback.pad_diodes(extraction, pad, kit, net_of)
        assert [diode.kind for diode in diodes] == ["n", "p"]
        assert all(diode.area_um2 == pytest.approx(36.01) and diode.perimeter_um == pytest.approx(58.0)
                   for diode in diodes)
    found = readback.wiring_capacitance(extraction, net_of, pair["drain"])
    assert found["RFIN"].shunt == close(32e-15) and found["LS"].shunt == close(20e-15)
    assert found["gate_source"] == close(1.5e-15)


def test_sg13g2_case_is_refused_where_wiring_is_asked():
    with pytest.raises(ReadbackError, match="holds no resistor"):
        readback.read(SG13G2_CASE)


@pytest.mark.parametrize("field, key, value", [("w=2.5u", "w", 2.5), ("ad=0.38p", "ad", 0.38), ("l=130n", "l", 0.13),
                                                ("w=5", "w", 5.0), ("area=42", "area", 42.0)])
def test_parameters_in_um_with_or_without_a_suffix(field, key, value):
    found = readback.parameters(["X0", "a", "b", "dantenna", field])
    assert found[key] == pytest.approx(value)


def test_garbled_parameter_with_a_suffix_fails():
    with pytest.raises(ReadbackError, match="cannot read"):
        readback.parameters(["X0", "a", "b", "dantenna", "w=2.5xu"])
