import importlib.util
import json
import shutil
import struct
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from kouzin import output

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LNA = ROOT / "layout" / "lna.py"
SG13G2_SIZES = CASES / "lna_sg13g2_draft_sizes.spice"

sys.path.insert(0, str(ROOT / "layout"))
import sg13g2  # noqa: E402

# sizes files that layout/lna.py must refuse, and words its one line must hold
BAD = [
    ("sizes_repeated.spice", ":15: m1_wf is set twice"),
    ("sizes_negative.spice", ":12: esd_area=-42: the area is negative"),
    ("sizes_negative_fingers.spice", ":2: m1_nf=-40: the finger count is negative"),
    ("sizes_fraction_fingers.spice", ":2: m1_nf=40.5: a finger count must be a whole number"),
    ("sizes_suffix.spice", ":2: m1_wf=5u: the suffix 'u' is not allowed"),
    ("sizes_zero_width.spice", ":2: m1_wf=0: the finger width is zero"),
    ("sizes_garbled.spice", ":2: m1_wf=4o is not a number"),
    ("sizes_empty_value.spice", ":2: m1_wf has no value"),
    ("sizes_missing.spice", " sets no esd_area, esd_perim"),
    ("sizes_capacitor_under_minimum.spice", ": cex: capm 0.5 x 3.0 is under 1.0"),
    ("sizes_resistor_under_minimum.spice", ": rd: length 0.5 is under 0.51"),
]


def run(*arguments):
    return subprocess.run([sys.executable, str(LNA), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def one_error(done):
    assert done.returncode == 1, done.stdout + done.stderr
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert done.stderr.startswith("lna.py: error: ")
    return done.stderr


def records(data):
    """The GDS records as (type, payload)."""
    found, position = [], 0
    while position < len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        assert length >= 4, f"record of {length} bytes at {position}"
        found.append((kind, data[position + 4:position + length]))
        position += length
        if kind == 0x0400:  # ENDLIB
            break
    return found


# the real layout

def test_layout_is_the_same_bytes_twice(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    done = run("sky130", "--output", first)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"wrote {first}: lna_sky130, ")
    time.sleep(1.1)  # a timestamp would now differ by at least a second
    done = run("sky130", "--output", second)
    assert done.returncode == 0, done.stderr
    assert first.read_bytes() == second.read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.gds", "second.gds"]


def test_layout_carries_no_timestamp(tmp_path):
    out = tmp_path / "lna.gds"
    assert run("sky130", "--output", out).returncode == 0
    dates = [payload for kind, payload in records(out.read_bytes()) if kind in (0x0102, 0x0502)]  # BGNLIB, BGNSTR
    assert len(dates) > 1
    assert all(payload == bytes(24) for payload in dates)


# the SG13G2 block, from the draft sizes

def test_sg13g2_layout_is_the_same_bytes_twice(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for out in (first, second):
        done = run("sg13g2", "--sizes", SG13G2_SIZES, "--output", out)
        assert done.returncode == 0, done.stderr
        assert done.stdout.startswith(f"wrote {out}: lna_sg13g2, ")
    assert first.read_bytes() == second.read_bytes()


def test_sg13g2_labels_every_port_on_its_metal(tmp_path):
    out = tmp_path / "lna.gds"
    done = run("sg13g2", "--sizes", SG13G2_SIZES, "--output", out)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("lna_sg13g2")
    assert top is not None and [cell.name for cell in layout.top_cells()] == ["lna_sg13g2"]
    found = {}
    for metal in sg13g2.metals:
        number, datatype = sg13g2.layers[metal]
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
        for shape in top.shapes(layout.layer(number, sg13g2.label_datatype)).each():
            point = shape.text.trans.disp
            assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))), f"{shape.text.string} off {metal}"
            found.setdefault(shape.text.string, []).append(metal)
    assert sorted(found) == ["LS", "RFIN", "RFOUT", "VDD", "VSS"]
    assert found["RFIN"] == found["LS"] == ["topmetal2"]
    assert all(len(metals) == 1 for metals in found.values())


def test_sg13g2_passes_drc_and_lvs(tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for name in ("lna_sg13g2.toml", "lna_sg13g2_standin.spice"):
        shutil.copy(CASES / name, tmp_path / "tests" / "cases" / name)
    done = run("sg13g2", "--sizes", SG13G2_SIZES, "--output", tmp_path / "build" / "gds" / "lna_sg13g2.gds")
    assert done.returncode == 0, done.stderr
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "run", "tests/cases/lna_sg13g2.toml", "--only", "drc,lvs"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    report = tmp_path / "build" / "signoff" / "lna_sg13g2" / "report.json"
    assert report.is_file(), text
    checks = json.loads(report.read_text())["checks"]
    assert done.returncode == 0, text
    for check in ("drc", "lvs"):
        assert checks[check]["status"] == "pass", text
        assert checks[check]["items"], f"{check} judged nothing"
    assert any(item["text"] == "28 devices and 5 ports match" for item in checks["lvs"]["items"]), text


# faults, each in one line with nothing written

@pytest.mark.parametrize("name, message", BAD)
def test_bad_sizes_give_one_line_and_no_gds(tmp_path, name, message):
    path = CASES / name
    done = run("sky130", "--sizes", path, "--output", tmp_path / "lna.gds")
    text = one_error(done)
    assert f"{path}{message}" in text
    assert list(tmp_path.iterdir()) == []


def test_bad_sizes_leave_the_old_gds(tmp_path):
    out = tmp_path / "lna.gds"
    out.write_bytes(b"old")
    one_error(run("sky130", "--sizes", CASES / "sizes_garbled.spice", "--output", out))
    assert out.read_bytes() == b"old"
    assert list(tmp_path.iterdir()) == [out]


def test_missing_sizes_file(tmp_path):
    text = one_error(run("sky130", "--sizes", tmp_path / "none.spice", "--output", tmp_path / "lna.gds"))
    assert f"cannot read sizes file {tmp_path / 'none.spice'}: No such file or directory" in text


def test_unknown_kit():
    text = one_error(run("nokit"))
    assert "no kit 'nokit'" in text and "sky130" in text


def test_output_under_a_file(tmp_path):
    (tmp_path / "file").write_text("not a folder")
    text = one_error(run("sky130", "--output", tmp_path / "file" / "lna.gds"))
    assert f"cannot write {tmp_path / 'file' / 'lna.gds'}: {tmp_path / 'file'}: not a folder" in text


def test_output_that_is_a_folder(tmp_path):
    (tmp_path / "lna.gds").mkdir()
    text = one_error(run("sky130", "--output", tmp_path / "lna.gds"))
    assert f"cannot write {tmp_path / 'lna.gds'}: Is a directory" in text
    assert [path.name for path in tmp_path.iterdir()] == ["lna.gds"]


# a write that stops half way

class Half:
    """A layout whose writer stops after half a file."""

    def write(self, path, options):
        Path(path).write_bytes(b"\x00\x06\x00\x02\x02\x58")
        raise RuntimeError("disk full")


def test_write_that_stops_leaves_no_gds(tmp_path):
    spec = importlib.util.spec_from_file_location("lna_under_test", LNA)
    lna = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lna)
    old = tmp_path / "old.gds"
    old.write_bytes(b"old")
    with pytest.raises(RuntimeError, match="disk full"):
        lna.draw.write_gds(Half(), tmp_path / "new.gds")
    with pytest.raises(RuntimeError, match="disk full"):
        lna.draw.write_gds(Half(), old)
    assert old.read_bytes() == b"old"
    assert list(tmp_path.iterdir()) == [old]


def test_text_that_stops_leaves_no_file(tmp_path):
    def half(temporary):
        Path(temporary).write_text("* half a net")
        raise OSError(28, "No space left on device")

    with pytest.raises(OSError):
        output.write(tmp_path / "lna.spice", half)
    assert list(tmp_path.iterdir()) == []
