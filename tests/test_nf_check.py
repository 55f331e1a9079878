import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kouzin import nf_check, noise_figure, sizes
from kouzin.nf_check import NfCheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHORT_WINDOW = "2u"


def netlist():
    if not nf_check.NETLIST.is_file():
        pytest.fail(f"no schematic netlist at {nf_check.NETLIST}; run make netlist")
    return nf_check.NETLIST


def bench_circuit():
    title, circuit, _ = nf_check.split_deck(nf_check.DECK)
    return nf_check.read_circuit([netlist().read_text(), nf_check.BOARD.read_text(), "\n".join(circuit)])


def changed_deck(folder, pattern, replacement):
    text = nf_check.DECK.read_text()
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    assert count == 1, pattern
    path = folder / "nf_check.sp"
    path.write_text(text)
    return path


# the transient against .noise

def test_transient_agrees_with_noise(tmp_path):
    result, devices = nf_check.run(tmp_path, netlist=netlist())
    assert nf_check.agrees(result), nf_check.report(result)
    assert result["nf_sigma_db"] < 0.06
    assert result["bins"] > 7000
    assert result["gain_centre_transient"] == pytest.approx(result["gain_centre_noise"], rel=0.01)
    assert "xdut.xm1" in [device.path for device in devices]
    assert result["nf_db"] == pytest.approx(noise_figure.terms_noise_figure_db(
        noise_figure.read_terms(tmp_path / noise_figure.TERMS_FILE)), abs=1e-9)


@pytest.mark.parametrize("factor", ["2", "0.5"])
def test_source_noise_off_by_two_is_caught(tmp_path, factor):
    deck = changed_deck(tmp_path, r"^\.param source_noise_v2_hz=\{", f".param source_noise_v2_hz={{{factor}*")
    deck.write_text(re.sub(r"window=10u", f"window={SHORT_WINDOW}", deck.read_text()))
    result, _ = nf_check.run(tmp_path / "run", deck=deck, netlist=netlist())
    assert not nf_check.agrees(result), nf_check.report(result)
    # F = (N + factor |H|^2 4 k 290 Rs) / (|H|^2 4 k 290 Rs), so the figure moves by F - 1 + factor over F
    noise_factor = 10 ** (result["nf_noise_band_db"] / 10)
    expected = 10 * math.log10((noise_factor - 1 + float(factor)) / noise_factor)
    assert result["nf_difference_db"] == pytest.approx(expected, abs=0.4)


# the bench

def test_bench_is_the_rf_bench_with_the_noise_in_series():
    rf_lines = nf_check.RF_DECK.read_text().split(".control")[0].splitlines()
    bench = nf_check.DECK.read_text()
    # the twin of M1 that ends the rf bench's stability sweep carries no signal, so nf_check leaves it out
    twin = ("xprobe ", "vgate_", "xgate ", "vdrain_", "xdrain ")
    placed = [line for line in rf_lines if re.match(r"^[vx]", line) and not line.startswith(twin)]
    for line in placed:
        if line.startswith("vp1 "):
            assert "vp1 emf 0 dc 0 ac 1 portnum 1 z0 50\n" in bench
        else:
            assert line + "\n" in bench, line


def test_source_noise_is_four_k_290_rs():
    line = next(line for line in nf_check.DECK.read_text().splitlines()
                if line.startswith(".param source_noise_v2_hz="))
    value = sizes.evaluate(line.split("=", 1)[1].strip("{}"), {})
    assert value == pytest.approx(4 * noise_figure.BOLTZMANN * 290 * 50, rel=1e-12)


def test_tones_are_whole_periods_of_the_window():
    tone_bins, noise_bins = nf_check.band_bins(10e-6)
    assert len(tone_bins) == len(nf_check.tones())
    assert noise_bins[0] > tone_bins[0] and noise_bins[-1] < tone_bins[-1]
    with pytest.raises(NfCheckError, match="whole number of periods"):
        nf_check.band_bins(10.01e-6)


def test_tones_run_from_the_source_noise_to_src():
    lines = nf_check.tone_lines()
    assert lines[0].split()[2] == "source_noise"
    assert lines[-1].split()[1] == "src"
    for before, after in zip(lines, lines[1:]):
        assert before.split()[1] == after.split()[2]


# where each device's noise goes in

@pytest.mark.parametrize("path, holder, plus, minus", [
    ("xdut.xm1.msky130_fd_pr__nfet_01v8", "xdut.xm1", "xdut.cas", "ls"),
    ("xdut.xm2.msky130_fd_pr__nfet_01v8", "xdut.xm2", "rfout", "xdut.cas"),
    ("xdut.xrb.rbody", "xdut.xrb", "vss_die", "xdut.nr"),
    ("xdut.xdn.dsky130_fd_pr__diode_pw2nd_05v5", "xdut.xdn", "vss_die", "rfin"),
    ("xlg.x1.x1.r1", "xlg.x1.x1.r1", "xlg.x1.x1.m", "rfin"),
    ("xsupply.xvss.r1", "xsupply.xvss.r1", "xsupply.xvss.m", "0"),
])
def test_device_terminals(path, holder, plus, minus):
    top, subcircuits = bench_circuit()
    assert nf_check.locate(path, top, subcircuits) == (holder, plus, minus)


def test_unknown_device_fails():
    top, subcircuits = bench_circuit()
    with pytest.raises(NfCheckError, match="no card"):
        nf_check.locate("xdut.xm9.msky130_fd_pr__nfet_01v8", top, subcircuits)


def test_device_report_by_device():
    report = nf_check.read_printed(CASES / "nf_check_devices_good.txt")
    top, subcircuits = bench_circuit()
    devices = nf_check.noise_devices(report, top, subcircuits)
    assert [(device.path, device.output_noise) for device in devices] == [("xlg.x1.x1.r1", 8e-10),
                                                                          ("xdut.xm1", 6e-10)]


def test_device_report_that_does_not_add_up_fails():
    report = nf_check.read_printed(CASES / "nf_check_devices_short.txt")
    with pytest.raises(NfCheckError, match="adds up"):
        nf_check.device_noise(report)


def test_garbled_device_report_fails():
    with pytest.raises(NfCheckError, match="not a number"):
        nf_check.read_printed(CASES / "nf_check_devices_garbled.txt")


# the arithmetic of the transient

def synthetic_record(factor, gain, noise_step=100e-12, settle=100e-9, window=10e-6, seed=3,
                     tone_emf=nf_check.TONE_EMF):
    """Output of a flat gain driven by the tones and by trnoise-like noise of factor times 4 k 290 50,
    at ngspice-like uneven time points that include every corner."""
    generator = np.random.default_rng(seed)
    stop = settle + window
    corners = np.arange(0, stop + 2 * noise_step, noise_step)
    times = np.unique(np.concatenate([corners, generator.uniform(0, stop + noise_step, 6 * len(corners))]))
    density = factor * 4 * noise_figure.BOLTZMANN * noise_figure.REFERENCE_KELVIN * 50
    values = generator.standard_normal(len(corners)) * math.sqrt(density / (2 * noise_step))
    noise = np.interp(times, corners, values)
    tones = sum(tone_emf * np.sin(2 * math.pi * frequency * times) for frequency in nf_check.tones())
    table = np.column_stack([times, gain * (noise + tones)])
    return table, {"noise_step": noise_step, "settle": settle, "window": window}


def test_transient_arithmetic_finds_a_known_factor():
    table, terms = synthetic_record(factor=1.4, gain=1.6)
    _, factor, _, gains = nf_check.transient_factor(table, terms, 50.0)
    spread = 3 * np.std(factor) / math.sqrt(len(factor))
    assert np.mean(factor) == pytest.approx(1.4, abs=spread)
    assert gains == pytest.approx(1.6, rel=5e-3)
    assert np.mean(gains) == pytest.approx(1.6, rel=1e-3)


def test_transient_arithmetic_sees_a_factor_of_two():
    table, terms = synthetic_record(factor=2.8, gain=1.6)
    _, factor, _, _ = nf_check.transient_factor(table, terms, 50.0)
    assert 10 * math.log10(np.mean(factor) / 1.4) == pytest.approx(3.01, abs=0.3)


def test_record_without_tones_fails():
    table, terms = synthetic_record(factor=1.4, gain=1.6, window=1e-6, tone_emf=0.0)
    with pytest.raises(NfCheckError, match="tone is missing"):
        nf_check.transient_factor(table, terms, 50.0)


def test_record_short_of_the_window_fails():
    table, terms = synthetic_record(factor=1.4, gain=1.6, window=1e-6)
    with pytest.raises(NfCheckError, match="does not cover"):
        nf_check.transient_factor(table[: len(table) // 2], terms, 50.0)


# garbled and missing output

def test_garbled_output_fails():
    with pytest.raises(NfCheckError, match="not a number"):
        nf_check.read_columns(CASES / "nf_check_output_garbled.txt")


def test_missing_output_fails(tmp_path):
    with pytest.raises(NfCheckError, match="cannot read"):
        nf_check.read_columns(tmp_path / nf_check.OUTPUT_FILE)


def test_output_in_falling_time_fails(tmp_path):
    rows = (CASES / "nf_check_output_garbled.txt").read_text().replace("l", "1").splitlines()
    (tmp_path / "output.txt").write_text("\n".join(reversed(rows)) + "\n")
    with pytest.raises(NfCheckError, match="does not rise"):
        nf_check.read_columns(tmp_path / "output.txt")


def test_terms_missing_window_fail():
    with pytest.raises(NfCheckError, match="missing window"):
        nf_check.read_terms(CASES / "nf_check_terms_missing.txt")


@pytest.mark.parametrize("output", ["nf_check_output_garbled.txt", None])
def test_command_fails_on_a_bad_run_folder(tmp_path, output):
    shutil.copy(CASES / "nf_terms_pad_290k.txt", tmp_path / noise_figure.TERMS_FILE)
    (tmp_path / nf_check.TERMS_FILE).write_text("noise_step 1e-10\nsettle 1e-07\nwindow 1e-05\n")
    if output:
        shutil.copy(CASES / output, tmp_path / nf_check.OUTPUT_FILE)
    done = subprocess.run([sys.executable, "-m", "kouzin.nf_check", "--read", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "nf_" not in done.stdout
    assert done.stderr.startswith("error: ")
