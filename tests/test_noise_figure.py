import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kouzin import noise_figure
from kouzin.noise_figure import NoiseTermsError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAD_DECK = CASES / "pad_3db.sp"
RF_DECK = ROOT / "benches" / "sky130" / "rf.sp"
BOLTZMANN = 1.380649e-23


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the pad cannot be simulated")
    return path


def run_pad(folder, celsius):
    lines = PAD_DECK.read_text().splitlines()
    deck = folder / "pad.sp"
    deck.write_text("\n".join([lines[0], f".temp {celsius}", *lines[1:]]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*(error|fatal)", done.stdout + done.stderr), done.stdout + done.stderr
    return done.stdout


def printed(log, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def control_block(path, start):
    text = path.read_text()
    begin = text.index(start)
    return text[begin:text.index(".endc", begin)]


# pad against 10 log10(1 + T/290)

@pytest.mark.parametrize("celsius", [-40, 27, 125])
def test_pad_reads_its_noise_figure(tmp_path, celsius):
    log = run_pad(tmp_path, celsius)
    terms = noise_figure.read_terms(tmp_path / "nf_terms.txt")
    value = noise_figure.terms_noise_figure_db(terms)
    expected = 10 * math.log10(1 + (celsius + 273.15) / 290)
    assert noise_figure.within_tolerance(value, expected), f"{value:.4f} dB at {celsius} C, expected {expected:.4f} dB"
    assert 2 * terms["gain_from_emf"] == pytest.approx(10 ** (printed(log, "s21_db") / 20), rel=1e-4)
    assert printed(log, "s21_db") == pytest.approx(-3.0103, abs=1e-3)
    assert printed(log, "mu_min") == pytest.approx(2.0, abs=1e-3)


def test_pad_expectation_at_room_temperature():
    assert round(10 * math.log10(1 + 300.15 / 290), 2) == 3.09
    assert noise_figure.attenuator_noise_figure_db(2, 27) == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=1e-12)


def test_post_script_on_pad_run(tmp_path):
    run_pad(tmp_path, 27)
    done = subprocess.run([sys.executable, "-m", "kouzin.noise_figure"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r"nf_db = (\S+)\n", done.stdout)
    assert match, done.stdout
    assert float(match[1]) == pytest.approx(3.0856, abs=1e-3)


# the pad measures exactly as the rf bench

def test_pad_and_rf_bench_share_measurement_lines():
    assert control_block(PAD_DECK, "* noise figure terms") == control_block(RF_DECK, "* noise figure terms")
    mu_line = next(line for line in PAD_DECK.read_text().splitlines() if line.startswith("let mu ="))
    assert RF_DECK.read_text().count(mu_line + "\n") == 2


# arithmetic against a hand calculation

def test_arithmetic_matches_attenuator_by_hand():
    # loss 4 at 350 K, source noiseless: the pad delivers k T (1 - 1/L) into the matched load
    loss, kelvin, ohm = 4.0, 350.0, 50.0
    output_noise = BOLTZMANN * kelvin * (1 - 1 / loss) * ohm
    gain_from_emf = 1 / (2 * math.sqrt(loss))
    by_hand = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
    assert by_hand == pytest.approx(6.6471, abs=1e-4)
    assert noise_figure.noise_figure_db(output_noise, gain_from_emf, ohm) == pytest.approx(by_hand, abs=1e-9)
    assert noise_figure.attenuator_noise_figure_db(loss, kelvin - 273.15) == pytest.approx(by_hand, abs=1e-9)


def test_gain_off_by_two_is_caught():
    right = noise_figure.noise_figure_db(1.00097e-19, 1 / (2 * math.sqrt(2)), 50)
    wrong = noise_figure.noise_figure_db(1.00097e-19, 1 / math.sqrt(2), 50)
    assert right == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert not noise_figure.within_tolerance(wrong, right)


@pytest.mark.parametrize("output_noise, gain, ohm", [(-1e-19, 0.35, 50), (1e-19, 0.0, 50), (1e-19, 0.35, 0.0),
                                                     (math.nan, 0.35, 50), (1e-19, math.inf, 50)])
def test_arithmetic_refuses_impossible_terms(output_noise, gain, ohm):
    with pytest.raises(NoiseTermsError):
        noise_figure.noise_figure_db(output_noise, gain, ohm)


# tolerance

@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_tolerance_just_past(offset):
    assert not noise_figure.within_tolerance(3.0856 + offset, 3.0856)


@pytest.mark.parametrize("offset", [0.049, -0.049, 0.0])
def test_tolerance_just_inside(offset):
    assert noise_figure.within_tolerance(3.0856 + offset, 3.0856)


# terms file

def test_terms_of_a_good_file():
    terms = noise_figure.read_terms(CASES / "nf_terms_pad_290k.txt")
    assert terms == {"gain_from_emf": 0.353553, "output_noise_v2_hz": 1.00097e-19, "source_ohm": 50.0}


@pytest.mark.parametrize("case, message", [
    ("nf_terms_garbled.txt", "has no number"),
    ("nf_terms_no_value.txt", "has no value"),
    ("nf_terms_repeated.txt", "given twice"),
    ("nf_terms_missing_noise.txt", "missing output_noise_v2_hz"),
    ("nf_terms_nan.txt", "not finite"),
    ("nf_terms_unknown.txt", "expected 'TERM VALUE'"),
])
def test_terms_refuse_bad_file(case, message):
    with pytest.raises(NoiseTermsError, match=message):
        noise_figure.read_terms(CASES / case)


def test_terms_refuse_missing_file(tmp_path):
    with pytest.raises(NoiseTermsError, match="cannot read"):
        noise_figure.read_terms(tmp_path / "nf_terms.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "kouzin.noise_figure"], cwd=ROOT, capture_output=True, text=True, env=environment)


def test_post_script_prints_figure(tmp_path):
    shutil.copy(CASES / "nf_terms_pad_290k.txt", tmp_path / "nf_terms.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "nf_db = 3.0103\n"


def test_post_script_fails_without_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read" in done.stderr


def test_post_script_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "nf_terms_garbled.txt", tmp_path / "nf_terms.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
