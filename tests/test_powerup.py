import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kouzin import powerup, spice
from kouzin.powerup import PowerupError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
RAMPS = tuple(powerup.RAMPS)


def startup_row(kit_name):
    config = tomllib.loads((ROOT / "signoff" / f"lna_{kit_name}.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "startup"]
    assert len(rows) == 1, f"lna_{kit_name}.toml holds {len(rows)} startup rows"
    return rows[0]


def post(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / powerup.LOG_FILE)
    return subprocess.run([sys.executable, "-m", "kouzin.powerup", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figure(done):
    assert done.returncode == 0, done.stderr
    values = re.findall(r"(?m)^ibias_ratio = (\S+)$", done.stdout)
    assert len(values) == 1, done.stdout
    return float(values[0])


# pick of the farthest ramp

@pytest.mark.parametrize("low, high, expected", [(0.96, 1.03, 0.96), (0.98, 1.04, 1.04), (0.5, 1.2, 0.5),
                                                 (1e-6, 1.0, 1e-6), (0.9, 2.0, 2.0)])
def test_farthest_in_both_orders(low, high, expected):
    for order in ((low, high, 1.0), (high, low, 1.0), (1.0, low, high), (1.0, high, low)):
        ratios = dict(zip(RAMPS, order))
        ramp, value = powerup.farthest(ratios)
        assert value == expected
        assert ratios[ramp] == expected


def test_farthest_of_nothing_fails():
    with pytest.raises(PowerupError):
        powerup.farthest({})


# the post script on a bench's output

def test_run_reads_the_farthest_ramp(tmp_path):
    done = post(tmp_path, "powerup_run.txt")
    assert figure(done) == pytest.approx(0.99948786079, abs=1e-10)
    assert "after the 10 ns ramp" in done.stdout
    row = startup_row("sky130")
    assert row["min"] <= figure(done) <= row["max"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("case, ramp, expected", [("powerup_past_min.txt", "10 us", 0.9499),
                                                  ("powerup_past_max.txt", "10 ms", 1.0501)])
def test_ratio_just_past_each_limit_is_the_figure_and_fails(tmp_path, kit_name, case, ramp, expected):
    done = post(tmp_path, case)
    value = figure(done)
    assert value == pytest.approx(expected, abs=1e-12)
    assert f"after the {ramp} ramp" in done.stdout
    row = startup_row(kit_name)
    assert (row["min"], row["max"]) == (0.95, 1.05)
    assert not row["min"] <= value <= row["max"]


@pytest.mark.parametrize("case, message", [
    ("powerup_missing.txt", "no ibias_ratio_10us"),
    ("powerup_repeated.txt", "printed twice"),
    ("powerup_garbled.txt", "has no number"),
    ("powerup_no_value.txt", "has no number"),
    ("powerup_nan.txt", "not finite"),
    ("powerup_unknown.txt", "not a ramp"),
    (None, "cannot read"),
])
def test_missing_or_garbled_output_fails(tmp_path, case, message):
    done = post(tmp_path, case)
    assert done.returncode == 1
    assert message in done.stderr, done.stderr
    assert "ibias_ratio =" not in done.stdout


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerup.main([]) == 1


# the bench through signoff, on the schematic

def simulate(folder, kit_name, schematic, temperature, met=True):
    """signoff sim of the powerup bench with the committed entries, on the given schematic netlist; it exits
    with 1 where the row is missed."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert schematic.is_file(), f"no schematic netlist at {schematic}; make netlist first"
    config = tomllib.loads((ROOT / "signoff" / f"lna_{kit_name}.toml").read_text())
    cell = config["cell"][0]
    bench = next(entry for entry in config["bench"] if entry["name"] == "powerup")
    includes = ", ".join(f'"{ROOT / name}"' for name in config["spice"]["include"])
    row = startup_row(kit_name)
    (folder / "powerup.toml").write_text("\n".join([
        f'include = "{ROOT / config["include"]}"', "", "[[cell]]", f'name = "{cell["name"]}"',
        f'layout = "{ROOT / cell["layout"]}"', f'schematic = "{schematic}"', f'ports = "{cell["ports"]}"',
        f'parasitics = "{cell["parasitics"]}"', "", "[spice]", f"include = [{includes}]", "", "[[bench]]",
        'name = "powerup"', f'deck = "{ROOT / bench["deck"]}"', f'post = "{bench["post"]}"', "", "[[spec]]",
        'name = "startup"', f'figure = "{row["figure"]}"', f'min = {row["min"]}', f'max = {row["max"]}', ""]))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run(["signoff", "sim", "powerup.toml", "powerup", "--schematic", "--corner", "tt",
                           "--at", f"temp={temperature}"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == (0 if met else 1), done.stdout + done.stderr
    assert f"row startup, {'met' if met else 'missed'} on the schematic" in done.stdout, done.stdout
    runs = sorted((folder / "build" / "signoff").glob(f"*/spec/powerup/*temp_{temperature}*"))
    assert len(runs) == 1, done.stdout
    log = (runs[0] / "run.log").read_text()
    names = ["ibias_operating_ma"] + [f"ibias_{kind}_{ramp}" for ramp in RAMPS for kind in ("settled_ma", "ratio")]
    return runs[0], spice.values(log, names), figure(post(runs[0], None))


def held_supply(run, folder, kit_name):
    """The operating point of the same deck with the supply held at its value, from a deck of its own."""
    text = (run / "run.sp").read_text()
    text = re.sub(r"(?s)\.control.*\.endc", ".control\nop\nlet held_ma = i(vpin)*1000\nprint held_ma\n.endc", text)
    text, count = re.subn(r"(?m)^vsupply vdd 0 dc \{vdd\} pwl\(.*\)$", "vsupply vdd 0 dc {vdd}", text)
    assert count == 1
    text = text.replace(".include cells.spice", f".include {run / 'cells.spice'}")
    return spice.values(spice.run(text, folder, kit_name), ["held_ma"])["held_ma"]


def test_settled_current_against_the_held_supply(tmp_path):
    schematic = ROOT / "build" / "netlist" / "lna_sky130.spice"
    run, printed, value = simulate(tmp_path, "sky130", schematic, 27)
    held = held_supply(run, tmp_path / "held", "sky130")
    assert printed["ibias_operating_ma"] == pytest.approx(held, rel=1e-6)
    for ramp in RAMPS:
        # the ratios sit within 1e-3 of 1 here, so a ratio taken upside down misses by about 1e-3
        assert printed[f"ibias_ratio_{ramp}"] == pytest.approx(printed[f"ibias_settled_ma_{ramp}"] / held, abs=1e-6)
    farthest = max((printed[f"ibias_ratio_{ramp}"] for ramp in RAMPS), key=lambda ratio: abs(ratio - 1))
    assert value == pytest.approx(farthest, abs=1e-9)


def test_startup_matters_on_sky130(tmp_path):
    copy = tmp_path / "copy"
    netlist = copy / "build" / "netlist" / "lna_sky130.spice"
    netlist.parent.mkdir(parents=True)
    shutil.copy(ROOT / "build" / "netlist" / "lna_sky130.spice", netlist)
    patch = FAULTS / "powerup_ms1_removed.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "XMS1 " not in netlist.read_text()

    # The 10 ns ramp reaches the die through the board's feed and decoupling as a 5 MHz ring up to 3.2 V,
    # after which the cell starts without MS1 at tt and 27 C; with the supply wires alone it stays off.
    # The case is taken at -40 C, where it stays off after the 10 ns and the 10 us ramps on the board.
    _, printed, value = simulate(tmp_path, "sky130", netlist, -40, met=False)
    assert printed["ibias_ratio_10ns"] < 0.01
    assert value < 0.01
    row = startup_row("sky130")
    assert not row["min"] <= value <= row["max"]
