import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kouzin import netlist
from kouzin.sizes import read as read_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "netlist_sizes.spice"
RAW = CASES / "netlist_raw.spice"
REFERENCE = CASES / "lna_sky130_reference.spice"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kouzin.netlist", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def devices(text):
    """Each device as (nodes, model, parameters), by lower-case name."""
    found, ports = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0].lower() == ".subckt":
            ports = words[1:]
            continue
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        name = positional[0].lower()
        assert name not in found, f"{name} twice"
        if name.startswith("x"):
            nodes, model = positional[1:-1], positional[-1]
        else:
            nodes, model = positional[1:], ""
        found[name] = (tuple(node.lower() for node in nodes), model.lower(),
                       {key.lower(): float(value) for key, value in parameters.items()})
    return ports, found


def garbled(tmp_path, *pairs):
    text = RAW.read_text()
    for old, new in zip(pairs[::2], pairs[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "raw.spice"
    path.write_text(text)
    return path


# small netlist

def test_small_netlist_gets_numbers(tmp_path):
    out = tmp_path / "deep" / "small.spice"
    done = run(SIZES, RAW, "-o", out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "{" not in text and "'" not in text and "\n+" not in text
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends")
    assert ".end\n" not in text and "PININFO" not in text

    ports, found = devices(text)
    assert ports == ["small", "IN", "OUT", "VDD", "VSS"]
    nodes, model, size = found["xm1"]
    assert nodes == ("out", "in", "vss", "vss") and model == "sky130_fd_pr__nfet_01v8"
    expected = {"l": 0.15, "w": 6, "nf": 4, "ad": 2 * 1.5 * 0.29, "as": 3 * 1.5 * 0.29,
                "pd": 2 * 2 * 1.79, "ps": 2 * 3 * 1.79, "nrd": 0.29 / 6, "nrs": 0.29 / 6,
                "sa": 0, "sb": 0, "sd": 0, "mult": 1, "m": 1}
    assert size == pytest.approx(expected, rel=1e-9)
    assert found["xc1"][2] == pytest.approx({"w": 7, "l": 3.5, "mf": 1, "m": 1})
    assert found["xr1"][0] == ("vdd", "out", "vss")
    assert found["xr1"][2] == pytest.approx({"w": 0.35, "l": 20, "mult": 1, "m": 1})
    assert found["xd1"][2] == pytest.approx({"area": 42, "perim": 59})


def test_value_by_position_is_worked_out():
    text = netlist.resolve(SIZES, RAW)
    line = next(line for line in text.splitlines() if line.startswith("C2 "))
    assert line.split()[:3] == ["C2", "OUT", "VSS"]
    assert float(line.split()[3]) == pytest.approx(7e-15)


def test_standard_output_without_option():
    done = run(SIZES, RAW)
    assert done.returncode == 0, done.stderr
    assert done.stdout == netlist.resolve(SIZES, RAW)


def test_output_replaces_the_old_file_whole(tmp_path):
    out = tmp_path / "small.spice"
    out.write_text("old")
    done = run(SIZES, RAW, "-o", out)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == netlist.resolve(SIZES, RAW)
    assert list(tmp_path.iterdir()) == [out]


# inputs that must fail

def test_unknown_name_fails(tmp_path):
    path = garbled(tmp_path, "L={len}", "L={length}")
    out = tmp_path / "out.spice"
    done = run(SIZES, path, "-o", out)
    assert done.returncode != 0
    assert "XM1: L={length}: unknown name 'length'" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("old, new", [
    ("W={wf*fingers}", "W={wf*}"),
    ("W={wf*fingers}", "W={wf*fingers"),
    ("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='int((nf+1)/2) * W/nf * 0.29"),
    ("W={side}", "W={side}}"),
    ("L={side/2}", "L={side/2u}"),
])
def test_garbled_expression_fails(tmp_path, old, new):
    done = run(SIZES, garbled(tmp_path, old, new), "-o", tmp_path / "out.spice")
    assert done.returncode != 0
    assert "error:" in done.stderr and "Traceback" not in done.stderr


@pytest.mark.parametrize("pairs, message", [
    (("L={side/2}", "L={side/0}"), "division by zero"),
    (("L={side/2}", "L={(0-side)**0.5}"), "finite number"),
    (("W={wf*fingers}", "W='nf*2'", "nf={fingers}", "nf='W/2'"), "refer to each other"),
])
def test_value_that_cannot_be_a_size_fails(tmp_path, pairs, message):
    done = run(SIZES, garbled(tmp_path, *pairs))
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(SIZES, tmp_path / "none.spice", "-o", tmp_path / "out.spice")
    assert done.returncode != 0
    assert "cannot read netlist" in done.stderr


def test_missing_sizes_fails(tmp_path):
    done = run(tmp_path / "none.spice", RAW, "-o", tmp_path / "out.spice")
    assert done.returncode != 0
    assert "cannot read sizes file" in done.stderr


def test_failed_run_keeps_the_old_output(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("old")
    done = run(SIZES, garbled(tmp_path, "L={len}", "L={length}"), "-o", out)
    assert done.returncode != 0
    assert out.read_text() == "old"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.spice", "raw.spice"]


def test_output_under_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "file").write_text("not a folder")
    out = tmp_path / "file" / "out.spice"
    done = run(SIZES, RAW, "-o", out)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"kouzin.netlist: error: cannot write {out}: {tmp_path / 'file'}: not a folder\n"


def test_output_that_is_a_folder_fails_in_one_line(tmp_path):
    (tmp_path / "out.spice").mkdir()
    done = run(SIZES, RAW, "-o", tmp_path / "out.spice")
    assert done.returncode == 1
    assert done.stderr == f"kouzin.netlist: error: cannot write {tmp_path / 'out.spice'}: Is a directory\n"
    assert [path.name for path in tmp_path.iterdir()] == ["out.spice"]


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("".join(line for line in RAW.read_text().splitlines(keepends=True)
                            if not line.lower().startswith((".subckt", ".ends"))))
    done = run(SIZES, path)
    assert done.returncode != 0
    assert "no .subckt" in done.stderr


def test_top_level_left_as_comment_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(RAW.read_text().replace(".subckt", "**.subckt").replace(".ends", "**.ends"))
    done = run(SIZES, path)
    assert done.returncode != 0
    assert "no .subckt" in done.stderr and "top_is_subckt" in done.stderr


def test_netlist_of_comments_only_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("** sch_path: /nowhere/empty.sch\n.end\n")
    done = run(SIZES, path)
    assert done.returncode != 0
    assert "no .subckt" in done.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text + ".subckt other A B\nR9 A B 1\n.ends\n", "more than one .subckt"),
    (lambda text: text.replace(".ends\n", ""), ".end inside the .subckt"),
    (lambda text: text.replace(".ends\n.end\n", ""), ".subckt without .ends"),
    (lambda text: ".include models.spice\n" + text, "outside the .subckt"),
    (lambda text: text.replace("XC1 ", ".param x=1\nXC1 "), "not supported inside"),
    (lambda text: text.replace("mult=1 m=1\n", "mult=1 m=1 m=2\n", 1), "given twice"),
    (lambda text: "+ W=1\n" + text, "nothing to continue"),
    (lambda text: "".join(line for line in text.splitlines(keepends=True) if line[0] in "*."), "holds no device"),
])
def test_malformed_netlist_fails(tmp_path, change, message):
    path = tmp_path / "raw.spice"
    path.write_text(change(RAW.read_text()))
    done = run(SIZES, path)
    assert done.returncode != 0
    assert message in done.stderr


# the real schematic against the reference

def test_schematic_matches_reference(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so the schematic cannot be netlisted")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(tmp_path), "-N", "lna_sky130.raw.spice", "xschem/sky130/lna_sky130.sch"]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(home)),
                          capture_output=True, text=True, timeout=300)
    raw = tmp_path / "lna_sky130.raw.spice"
    assert done.returncode == 0 and raw.exists(), done.stdout + done.stderr

    sizes = ROOT / "sizes" / "sky130.spice"
    ports, drawn = devices(netlist.resolve(sizes, raw))
    reference_ports, reference = devices(netlist.resolve(sizes, REFERENCE))
    assert ports == reference_ports
    assert len(drawn) == len(reference)
    assert sorted(drawn) == sorted(reference)
    for name, (nodes, model, size) in reference.items():
        assert drawn[name][1] == model, name
        assert drawn[name][0] == nodes, name
        assert {key: drawn[name][2][key] for key in size} == pytest.approx(size), name


# the sg13g2 schematic

SG13G2_SIZES = CASES / "lna_sg13g2_sizes.spice"
SG13G2_REFERENCE = CASES / "lna_sg13g2_reference.spice"
# sizes that kouzin size chooses, the rest are kept in sizes/sg13g2.fixed
CHOSEN = {"m1_nf", "m1_wf", "m2_nf", "m2_wf", "cex_w", "cex_l", "rl_w", "rl_l", "rb_w", "lg_nh", "ls_nh"}


@pytest.fixture(scope="module")
def sg13g2_raw(tmp_path_factory):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so the schematic cannot be netlisted")
    folder = tmp_path_factory.mktemp("sg13g2")
    (folder / "home" / ".xschem").mkdir(parents=True)
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschem/sg13g2/xschemrc",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", "lna_sg13g2.raw.spice", "xschem/sg13g2/lna_sg13g2.sch"]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(folder / "home")),
                          capture_output=True, text=True, timeout=300)
    raw = folder / "lna_sg13g2.raw.spice"
    assert done.returncode == 0 and raw.exists(), done.stdout + done.stderr
    return raw


def test_sg13g2_schematic_matches_reference(sg13g2_raw):
    ports, drawn = devices(netlist.resolve(SG13G2_SIZES, sg13g2_raw))
    reference_ports, reference = devices(netlist.resolve(SG13G2_SIZES, SG13G2_REFERENCE))
    assert ports == reference_ports == ["lna_sg13g2", "RFIN", "LS", "RFOUT", "VDD", "VSS"]
    assert sorted(drawn) == sorted(reference)
    for name, (nodes, model, size) in reference.items():
        assert drawn[name][1] == model, name
        assert drawn[name][0] == nodes, name
        assert {key: drawn[name][2][key] for key in size} == pytest.approx(size), name


def test_sg13g2_rf_variant_on_m1_alone(sg13g2_raw):
    _, drawn = devices(netlist.resolve(SG13G2_SIZES, sg13g2_raw))
    assert [name for name, (_, _, size) in drawn.items() if size.get("rfmode") == 1] == ["xm1"]
    gate = drawn["xm1"][0][1]
    gates = [name for name, (nodes, model, _) in drawn.items() if model.startswith("sg13_lv_") and nodes[1] == gate]
    assert gates == ["xm1"]


def test_sg13g2_sizes_come_from_the_sizes_file(sg13g2_raw):
    names = read_sizes(SG13G2_SIZES)
    used = set()
    for line in sg13g2_raw.read_text().splitlines():
        if not line.startswith("X"):
            continue
        for key, text in netlist.tokens(line)[1:]:
            if key and key.lower() in ("w", "l", "ng"):
                assert text.startswith("{") or (key == "ng" and text == "1"), f"{line.split()[0]}: {key}={text}"
                used |= set(re.findall(r"(?<![\w.])[a-z_]\w*", text.lower()))
    assert used <= set(names)
    fixed = read_sizes(ROOT / "sizes" / "sg13g2.fixed")
    assert set(fixed) == (used | {"wire_mm"}) - CHOSEN
    assert (ROOT / "sizes" / "sg13g2.fixed").read_text().startswith("* ")


def test_sg13g2_diodes_hold_the_pad_diodes_area_and_perimeter():
    fixed = read_sizes(ROOT / "sizes" / "sg13g2.fixed")
    assert fixed["esd_w"] * fixed["esd_l"] >= 35
    assert 2 * (fixed["esd_w"] + fixed["esd_l"]) >= 58 - 1e-9
