import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from kouzin import ip3, spice
from kouzin.ip3 import Ip3Error
from kouzin.kits import kit as find_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POLYNOMIAL_DECK = CASES / "ip3_polynomial.sp"
KITS = ("sky130", "sg13g2")
TONES_HZ = {"sky130": (2.40e9, 2.42e9), "sg13g2": (5.24e9, 5.26e9)}
WINDOW = (20e-9, 120e-9)


def bench(kit):
    return ROOT / "benches" / kit / "ip3.sp"


def terms_text(window=WINDOW, emf=(0.02, 0.02), tones=TONES_HZ["sky130"]):
    return "\n".join([f"tone1_hz {tones[0]!r}", f"tone2_hz {tones[1]!r}", f"tone1_emf_v {emf[0]!r}",
                      f"tone2_emf_v {emf[1]!r}", "source_ohm 50", f"window_start_s {window[0]!r}",
                      f"window_stop_s {window[1]!r}"]) + "\n"


def two_tone(amplitudes, tones=TONES_HZ["sky130"], step=5e-12):
    """Times with uneven steps and an output holding the given tone amplitudes, keyed by frequency."""
    generator = numpy.random.default_rng(7)
    times = numpy.cumsum(step * generator.uniform(0.5, 1.0, int(WINDOW[1] / (0.5 * step)) + 10))
    times = times[times < WINDOW[1] + 1e-9]
    values = sum(amplitude * numpy.cos(2 * math.pi * frequency * times + 0.3 * index)
                 for index, (frequency, amplitude) in enumerate(amplitudes.items()))
    return times, values


def write_run(folder, amplitudes, window=WINDOW, tones=TONES_HZ["sky130"]):
    times, values = two_tone(amplitudes, tones)
    (folder / ip3.TERMS_FILE).write_text(terms_text(window, tones=tones))
    lines = ["time v(out)"] + [f"{time:.9e} {value:.9e}" for time, value in zip(times, values)]
    (folder / ip3.WAVEFORM_FILE).write_text("\n".join(lines) + "\n")


def levels_for(low_im3, high_im3, fundamental=0.03):
    low, high = TONES_HZ["sky130"]
    return {low: fundamental, high: fundamental, 2 * low - high: low_im3, 2 * high - low: high_im3}


def post(folder):
    return subprocess.run([sys.executable, "-m", "kouzin.ip3"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def assert_fails(folder, words):
    done = post(folder)
    assert done.returncode != 0 and done.stdout == "", done.stdout
    assert len(done.stderr.splitlines()) == 1 and words in done.stderr, done.stderr


# the stronger IM3 product sets the intercept

@pytest.mark.parametrize("low_im3, high_im3", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_stronger_side_is_taken(tmp_path, low_im3, high_im3):
    write_run(tmp_path, levels_for(low_im3, high_im3))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r"iip3_dbm = (\S+)\n", done.stdout)
    assert match, done.stdout
    expected = -30 + 20 * math.log10(0.03 / max(low_im3, high_im3)) / 2
    assert float(match[1]) == pytest.approx(expected, abs=0.01)
    assert float(match[1]) < -30 + 20 * math.log10(0.03 / min(low_im3, high_im3)) / 2 - 4


def test_available_power_of_the_source():
    assert ip3.available_dbm(0.02, 50) == pytest.approx(-30, abs=1e-9)
    assert ip3.intercept_dbm(-30, -30, -80) == -5


# failures

def test_window_just_short_of_whole_periods_fails(tmp_path):
    write_run(tmp_path, levels_for(1e-5, 1e-5), window=(WINDOW[0], WINDOW[1] - 10e-12))
    assert_fails(tmp_path, "not a whole number")


def test_missing_waveform_fails(tmp_path):
    (tmp_path / ip3.TERMS_FILE).write_text(terms_text())
    assert_fails(tmp_path, "cannot read the output waveform")


@pytest.mark.parametrize("case, words", [("ip3_out_garbled.txt", "not a number"),
                                         ("ip3_out_header.txt", "expected the header"),
                                         ("ip3_out_truncated.txt", "does not cover the window"),
                                         ("ip3_out_backwards.txt", "time does not increase")])
def test_garbled_waveform_fails(tmp_path, case, words):
    (tmp_path / ip3.TERMS_FILE).write_text(terms_text())
    shutil.copy(CASES / case, tmp_path / ip3.WAVEFORM_FILE)
    assert_fails(tmp_path, words)


@pytest.mark.parametrize("case, words", [("ip3_terms_missing.txt", "missing tone2_emf_v"),
                                         ("ip3_terms_word.txt", "has no number")])
def test_garbled_terms_fail(tmp_path, case, words):
    write_run(tmp_path, levels_for(1e-5, 1e-5))
    shutil.copy(CASES / case, tmp_path / ip3.TERMS_FILE)
    assert_fails(tmp_path, words)


def test_tone_not_found_fails(tmp_path):
    low, high = TONES_HZ["sky130"]
    write_run(tmp_path, {low + 50e6: 0.03, high + 50e6: 0.03})
    assert_fails(tmp_path, "is not found")


def test_missing_im3_fails(tmp_path):
    low, high = TONES_HZ["sky130"]
    write_run(tmp_path, {low: 0.03, high: 0.03})
    assert_fails(tmp_path, "no IM3 product is found")


def test_unequal_tones_fail(tmp_path):
    write_run(tmp_path, levels_for(1e-5, 1e-5))
    (tmp_path / ip3.TERMS_FILE).write_text(terms_text(emf=(0.02, 0.021)))
    assert_fails(tmp_path, "not equal")


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "kouzin.ip3"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# the decks

def control_block(path):
    text = path.read_text()
    return text[text.index(".options"):]


@pytest.mark.parametrize("kit", KITS)
def test_bench_places_the_block_as_the_rf_bench(kit):
    rf = (ROOT / "benches" / kit / "rf.sp").read_text().splitlines()
    lines = bench(kit).read_text().splitlines()
    assert lines[0] == f"* lna_{kit} ip3 bench"
    placed = [line for line in rf if line.startswith(("xblock", "xlg", "xls", "xdut", "xsupply", "xhidden", "vp2",
                                                      "vsupply"))]
    assert placed and all(line in lines for line in placed)
    assert not any(line.lower().startswith((".include", ".lib", ".temp")) for line in lines)
    assert ".param tone_dbm=-30" in lines
    low, high = TONES_HZ[kit]
    assert f"vp1 src tone2 dc 0 ac 0 sin(0 {{tone_emf}} {low / 1e9:.2f}g) portnum 1 z0 50" in lines
    assert f"vtone2 tone2 0 dc 0 sin(0 {{tone_emf}} {high / 1e9:.2f}g)" in lines
    assert "let window_start = 20n" in lines and "let window_stop = window_start + 50n" in lines
    assert ip3.whole_cycles(low, 50e-9) and ip3.whole_cycles(high, 50e-9)


@pytest.mark.parametrize("kit", KITS)
def test_configuration_runs_the_bench(kit):
    config = tomllib.loads((ROOT / "signoff" / f"lna_{kit}.toml").read_text())
    entries = [entry for entry in config["bench"] if entry["name"] == "ip3"]
    assert entries == [{"name": "ip3", "deck": f"benches/{kit}/ip3.sp", "post": "python3 -m kouzin.ip3"}]


# a block of known nonlinearity

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def test_polynomial_block_reads_its_intercept(tmp_path):
    assert control_block(POLYNOMIAL_DECK) == control_block(bench("sky130"))
    shutil.copy(POLYNOMIAL_DECK, tmp_path / "deck.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    a1, a3 = 3, -120
    closed_form = 10 * math.log10((4 / 3) * (a1 / abs(a3)) / (2 * 50) / 1e-3)
    assert closed_form == pytest.approx(-4.771, abs=1e-3)
    assert ip3.folder_intercept_dbm(tmp_path) == pytest.approx(closed_form, abs=0.2)


# IM3 slope on the extracted block

@pytest.fixture(scope="module")
def extracted_sg13g2(tmp_path_factory):
    """lna_sg13g2 drawn afresh and extracted as signoff extracts it, with capacitance only."""
    folder = tmp_path_factory.mktemp("sg13g2_extraction")
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "lna.py"), "sg13g2", "--output", folder / "lna.gds"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    config = tomllib.loads((ROOT / "signoff" / "lna_sg13g2.toml").read_text())
    cell = config["cell"][0]
    schematic = ROOT / cell["schematic"]
    assert schematic.is_file(), f"no schematic netlist at {schematic}; make netlist first"
    (folder / "c.toml").write_text("\n".join([
        f'include = "{ROOT / config["include"]}"', "", "[[cell]]", f'name = "{cell["name"]}"',
        f'layout = "{folder / "lna.gds"}"', f'schematic = "{schematic}"', f'ports = "{cell["ports"]}"',
        f'parasitics = "{cell["parasitics"]}"', ""]))
    done = subprocess.run(["signoff", "extract", folder / "c.toml", "--to", folder / "extracted", "--out", folder / "log"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    netlist = folder / "extracted" / f"{cell['name']}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


def run_extracted(kit, netlist, tone_dbm, folder):
    """The bench as signoff assembles it at tt and 27 C, with the tones at tone_dbm."""
    kit_data = find_kit(kit)
    lines = bench(kit).read_text().splitlines()
    assert ".param tone_dbm=-30" in lines
    body = [line.replace(".param tone_dbm=-30", f".param tone_dbm={tone_dbm}") for line in lines[1:]]
    includes = [ROOT / "sizes" / f"{kit}.spice", ROOT / "benches" / kit / "board.spice", netlist]
    deck = "\n".join([lines[0], *kit_data.models("tt"), ".temp 27", f".param vdd={kit_data.supply:g}",
                      *(f".include {path}" for path in includes), *body]) + "\n"
    spice.run(deck, folder, kit, timeout=1200)
    terms = ip3.read_terms(folder / ip3.TERMS_FILE)
    times, values = ip3.read_waveform(folder / ip3.WAVEFORM_FILE)
    return ip3.tone_levels(terms, times, values)


def test_im3_slope_on_the_extracted_block(extracted_sg13g2, tmp_path):
    # On SKY130 the bins beside the IM3 pair hold numerical products about 30 dB under it at -30 dBm,
    # as far as IM3 falls at -40 dBm; on SG13G2 they stay more than 20 dB under IM3 at -40 dBm.
    low, high = (run_extracted("sg13g2", extracted_sg13g2, dbm, tmp_path / f"at_{-dbm}") for dbm in (-40, -30))
    slope = (max(high["im3_low"], high["im3_high"]) - max(low["im3_low"], low["im3_high"])) / 10
    assert slope == pytest.approx(3.0, abs=0.1)
