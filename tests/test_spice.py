from pathlib import Path

import pytest

from kouzin import spice
from kouzin.spice import SpiceError

simple = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""


def test_runs_a_deck_with_the_kit_start_file(tmp_path):
    output = spice.run(simple, tmp_path, "sky130")
    assert spice.values(output, ["half"])["half"] == pytest.approx(0.75)
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown kit 'nokit'"):
        spice.run(simple, tmp_path, "nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.run(simple, tmp_path, "sky130")


def test_ngspice_error_fails(tmp_path):
    deck = (Path(__file__).parent / "cases" / "spice_error.sp").read_text()
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "sky130")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(simple, tmp_path, "sky130")


@pytest.mark.parametrize("output, message", [
    ("other = 1\n", "found 0"),
    ("half = 1\nhalf = 2\n", "found 2"),
    ("half = nan-ish\n", "not a number"),
])
def test_garbled_values_fail(output, message):
    with pytest.raises(SpiceError, match=message):
        spice.values(output, ["half"])
