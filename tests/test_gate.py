import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kouzin import gate, kits, sizes, wiring
from kouzin.gate import GateError
from kouzin.kits import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SKY130 = kit("sky130")

# Magic's names for the layers and cuts of the kit table, in the nominal style of its extract section
MAGIC = {"poly": "resist (allpolynonres)/active", "li": "resist (allli)/locali", "met1": "resist (allm1)/metal1",
         "met2": "resist (allm2)/metal2", "met3": "resist (allm3)/metal3", "met4": "resist (allm4)/metal4",
         "met5": "resist (allm5)/metal5", "licon_poly": "contact pc,xpc", "mcon": "contact mcon",
         "via1": "contact m2c", "via2": "contact m3c", "via3": "contact via3", "via4": "contact via4"}


def case(name):
    return json.loads((CASES / name).read_text())


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "kouzin.gate", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


# hand calculation of one finger
# stripe 0.047 * 10 / 1, stack 4.5 / 2 + 3.41 / 2 + 3.41 / 2, strap 0.125 * 10 / 0.5, riser 5 / 1 in met1 and met2
# side by side; each row: drop 0.125 * 0.4 / 0.8, mcon 9.3 / 4, licon 152 / 4, stub 48.2 * 0.265 / 0.15, and each
# end of the finger (48.2 * 5 / 0.15 = 1606.67 ohm) half of what both ends see: R_f / 2 lumped, R_f / 6 distributed

FEED = 0.47 + 5.66 + 2.5
RISER = 5 / 16
ROW = 0.0625 + 2.325 + 38 + 48.2 * 0.265 / 0.15
FINGER = 48.2 * 5 / 0.15


@pytest.mark.parametrize("channel, end", [("lumped", FINGER / 2), ("distributed", FINGER / 6)])
def test_one_finger_by_hand(channel, end):
    near = ROW + end
    far = near + RISER
    total, shares = gate.gate_ohm(case("gate_one_finger.json"), SKY130, channel)
    assert total == pytest.approx(FEED + near * far / (near + far), rel=1e-9)
    upper, lower = far / (near + far), near / (near + far)
    assert shares["channel poly"] == pytest.approx(end * (upper**2 + lower**2), rel=1e-9)
    assert shares["risers"] == pytest.approx(RISER * lower**2, rel=1e-9)
    assert shares["via stacks"] == pytest.approx(5.66, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(total, rel=1e-9)


def test_one_finger_channel_models_differ_by_three():
    lumped = gate.channel_ohm(SKY130, 5.0, 0.15, "lumped")
    distributed = gate.channel_ohm(SKY130, 5.0, 0.15, "distributed")
    assert lumped == pytest.approx(401.667, abs=1e-3)
    assert distributed == pytest.approx(133.889, abs=1e-3)
    assert lumped / distributed == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(GateError, match="unknown channel model"):
        gate.channel_ohm(SKY130, 5.0, 0.15, "mid")


# via arrays

def test_via_array_against_one_cut():
    assert gate.cut_ohm(SKY130, "via1", 1) == pytest.approx(4.5)
    assert gate.cut_ohm(SKY130, "via1", 9) == pytest.approx(0.5)
    one, many = case("gate_one_finger.json"), case("gate_one_finger.json")
    one["feeds"][0]["cuts"]["via1"] = 1
    many["feeds"][0]["cuts"]["via1"] = 9
    # all of the current passes the one feed, so its stack adds in series
    single, _ = gate.gate_ohm(one, SKY130, "lumped")
    array, _ = gate.gate_ohm(many, SKY130, "lumped")
    assert single - array == pytest.approx(4.5 - 0.5, rel=1e-9)


def test_kit_table_holds_magic_values():
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert tech.is_file(), f"no Magic technology file at {tech}"
    lines = tech.read_text().splitlines()
    start = lines.index("variants (),(orig),(si)")
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("variants "))
    nominal = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact"):
            nominal[f"{words[0]} {words[1]}"] = float(words[2]) / 1000
    table = SKY130.sheet_ohm | SKY130.cut_ohm
    assert sorted(table) == sorted(MAGIC)
    for name, magic in MAGIC.items():
        assert table[name] == nominal[magic], name


SG13G2_MAGIC = {"met1": "resist (allm1)/metal1", "met2": "resist (allm2)/metal2", "met3": "resist (allm3)/metal3",
                "met4": "resist (allm4)/metal4", "met5": "resist (allm5)/metal5", "topmetal1": "resist (allm6)/metal6",
                "topmetal2": "resist (allm7)/metal7", "licon_poly": "contact pc", "via1": "contact via1",
                "via2": "contact via2", "via3": "contact via3", "via4": "contact via4", "topvia1": "contact via5",
                "topvia2": "contact via6"}


def test_sg13g2_gate_path_from_the_drawing(capsys):
    assert gate.main(["sg13g2", "--sizes", str(gate.root / "tests" / "cases" / "lna_sg13g2_draft_sizes.spice")]) == 0
    printed = capsys.readouterr().out
    assert "M1 of lna_sg13g2: 30 fingers of 2 by 0.13 um" in printed and "extracted" not in printed


def test_sg13g2_table_holds_magic_and_model_values():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    tech = root / "magic" / "ihp-sg13g2-extract.tech"
    assert tech.is_file(), f"no Magic technology file at {tech}"
    lines = tech.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == ["variants", "(),(lvs)"])
    end = next(index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == ["variants"])
    typical = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact"):
            typical[f"{words[0]} {words[1]}"] = float(words[2]) / 1000
    kit = kits.kit("sg13g2")
    table = kit.sheet_ohm | kit.cut_ohm
    assert sorted(table) == sorted([*SG13G2_MAGIC, "poly"])
    for name, magic in SG13G2_MAGIC.items():
        assert table[name] == pytest.approx(typical[magic]), name

    # the gate poly is the rf model's rshg, with rfmode=1
    parameters = (root / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    assert "rshg          =  'rfmode * 3.0'" in parameters
    assert table["poly"] == 3.0


# faults

@pytest.mark.parametrize("name, message", [
    ("gate_zero_cuts.json", "count of via2 cuts is 0"),
    ("gate_word_count.json", "finger count is 'forty'"),
    ("gate_missing_stub.json", "no stub of the lower row"),
    ("gate_finger_unreached.json", r"lower row reaches fingers \[0\] not at all"),
    ("gate_feed_off_strap.json", "lands off the upper strap"),
    ("gate_unknown_cut.json", "no resistance for a 'via9' cut"),
])
def test_garbled_drawing_fails(name, message):
    with pytest.raises(GateError, match=message):
        gate.gate_ohm(case(name), SKY130, "lumped")


@pytest.mark.parametrize("arguments, message", [
    (["sky130", CASES / "wiring_missing.spice"], "no extracted netlist"),
    (["sky130", CASES / "wiring_garbled.spice"], "not a resistance"),
    (["sky130", CASES / "wiring_capacitance_only.spice"], "holds no resistor"),
    (["sky130", CASES / "wiring_ladder.spice"], "one MiM from gate to RFIN"),
    (["sky130", "--sizes", CASES / "sizes_garbled.spice"], "m1_wf=4o is not a number"),
    (["sky130", "--sizes", CASES / "sizes_missing.spice"], "sets no esd_area"),
    (["nokit"], "unknown kit 'nokit'"),
    (["ihp"], "unknown kit 'ihp'"),
])
def test_bad_input_gives_one_line(arguments, message):
    done = command(*arguments)
    assert done.returncode == 1, done.stdout + done.stderr
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith("gate: error: ") and message in done.stderr, done.stderr


def test_no_kit_gives_one_line():
    done = command()
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1, done.stderr


# the real block against its extraction

@pytest.fixture(scope="module")
def extracted(extracted_block):
    return extracted_block


def test_lumped_total_agrees_with_extraction(extracted):
    record = gate.drawn("sky130")
    fingers = sizes.read(gate.root / "sizes" / "sky130.spice")["m1_nf"]
    assert record["fingers"]["count"] == fingers
    lumped, _ = gate.gate_ohm(record, SKY130, "lumped")
    distributed, shares = gate.gate_ohm(record, SKY130, "distributed")
    figure = gate.extracted_ohm(extracted)
    assert abs(lumped / figure - 1) <= gate.TOLERANCE, (lumped, figure)
    # the distributed channel is R_f / 12 over the fingers, and wiring adds a few ohm
    assert shares["channel poly"] == pytest.approx(48.2 * 5 / 0.15 / 12 / fingers, rel=0.02)
    assert distributed < figure


def test_command_on_the_block(extracted):
    done = command("sky130", extracted)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert any(line.startswith("channel poly") for line in lines)
    assert any(line.startswith("lumped total against extracted:") for line in lines)


def test_wiring_of_the_pair_stays_small(extracted):
    # the gate path less the channel poly that the extraction lumps, and the source path
    record = gate.drawn("sky130")
    _, shares = gate.gate_ohm(record, SKY130, "lumped")
    paths = wiring.lna_paths(wiring.read(extracted))
    assert paths["CC top plate to M1 gates"]() - shares["channel poly"] < 5.0
    assert paths["LS pin to M1 sources"]() < 2.0
