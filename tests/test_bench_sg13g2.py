import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kouzin import characterise, sizes, spice
from kouzin.kits import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOARD = ROOT / "benches" / "sg13g2" / "board.spice"
RF_DECK = ROOT / "benches" / "sg13g2" / "rf.sp"
SKY130_RF_DECK = ROOT / "benches" / "sky130" / "rf.sp"
SIZES = CASES / "sizes_sg13g2_esd.spice"
POWER_GAIN_DECK = CASES / "sg13g2_m1_power_gain.sp"
PASSIVE_BLOCK = CASES / "rf_passive_block.spice"
KINDS = ("dantenna", "dpantenna")
CENTRE_HZ = 5.25e9


def board_figures():
    """Hidden capacitance per um2 and per um of each diode, in fF, as the board model states them."""
    values = sizes.parameters(BOARD.read_text(), str(BOARD))
    return {kind: (values[f"hidden_{kind}_ff_per_um2"], values[f"hidden_{kind}_ff_per_um"]) for kind in KINDS}


def copy_sizes(path, width_factor=1):
    """A copy of the sizes file with esd_w scaled, and the diode width and length it holds."""
    text = SIZES.read_text()
    width = sizes.parameters(text)["esd_w"]
    text, count = re.subn(r"\besd_w=\S+", f"esd_w={width * width_factor!r}", text)
    assert count == 1
    path.write_text(text)
    return width * width_factor, sizes.parameters(text)["esd_l"]


def hidden_run(folder, sizes_path):
    """The hidden capacitance at one pad, to VSS and to VDD, read from the currents of an ac run."""
    deck = "\n".join([
        "hidden diode capacitance at one pad",
        f".include {sizes_path}",
        f".include {BOARD}",
        "vpad pad 0 dc 0 ac 1",
        "vvdd vdd_die 0 dc 0",
        "vvss vss_die 0 dc 0",
        "xhidden pad vdd_die vss_die board_esd_hidden",
        ".control",
        f"ac lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        f"let omega = {2 * math.pi * CENTRE_HZ!r}",
        "let dantenna_ff = imag(i(vvss)) / omega * 1e15",
        "let dpantenna_ff = imag(i(vvdd)) / omega * 1e15",
        "let pad_ff = imag(-i(vpad)) / omega * 1e15",
        "print dantenna_ff dpantenna_ff pad_ff",
        ".endc",
        ".end",
    ]) + "\n"
    printed = spice.run(deck, folder, "sg13g2")
    return spice.values(printed, ["dantenna_ff", "dpantenna_ff", "pad_ff"])


# hidden capacitance

def test_hidden_capacitance_by_hand(tmp_path):
    copy_sizes(tmp_path / "sizes.spice")
    found = hidden_run(tmp_path / "run", tmp_path / "sizes.spice")

    # 1.3 by 27.7 um is 36.01 um2 and 58 um
    # dantenna 0.91716 * 36.01 + 0.0092314 * 58 = 33.5621 fF
    # dpantenna 0.54702 * 36.01 + 0.021879 * 58 = 20.9674 fF
    assert found["dantenna_ff"] == pytest.approx(33.5621, abs=1e-3)
    assert found["dpantenna_ff"] == pytest.approx(20.9674, abs=1e-3)
    assert found["pad_ff"] == pytest.approx(54.5295, abs=1e-3)


def test_hidden_capacitance_follows_the_diode_size(tmp_path):
    figures = board_figures()
    width, length = copy_sizes(tmp_path / "drawn.spice")
    tripled_width, _ = copy_sizes(tmp_path / "tripled.spice", 3)
    drawn = hidden_run(tmp_path / "drawn", tmp_path / "drawn.spice")
    tripled = hidden_run(tmp_path / "tripled", tmp_path / "tripled.spice")

    for kind in KINDS:
        per_area, per_perimeter = figures[kind]
        perimeter_part = per_perimeter * 2 * (width + length)
        tripled_perimeter_part = per_perimeter * 2 * (tripled_width + length)
        area_part = drawn[f"{kind}_ff"] - perimeter_part
        tripled_area_part = tripled[f"{kind}_ff"] - tripled_perimeter_part
        assert tripled_area_part == pytest.approx(3 * area_part, rel=1e-6)
        assert area_part == pytest.approx(per_area * width * length, rel=1e-6)

        # the two runs alone give back both figures
        solved_area, solved_perimeter = characterise.area_perimeter_split(
            width * length, 2 * (width + length), drawn[f"{kind}_ff"],
            tripled_width * length, 2 * (tripled_width + length), tripled[f"{kind}_ff"])
        assert solved_area == pytest.approx(per_area, rel=1e-6)
        assert solved_perimeter == pytest.approx(per_perimeter, rel=1e-4)


def test_board_figures_are_those_of_characterise(tmp_path):
    diodes = characterise.diode_admittance("sg13g2", tmp_path)
    low = diodes["frequencies_hz"].index(characterise.DIODE_LOW_HZ)
    high = diodes["frequencies_hz"].index(CENTRE_HZ)
    figures = board_figures()
    for key, kind in (("n", "dantenna"), ("p", "dpantenna")):
        entry = diodes[key]
        assert entry["model"] == kind
        assert entry["bias_v"] == (0.0 if kind == "dantenna" else -1.2)
        per_area = (entry["c_f_per_m2"][low] - entry["c_f_per_m2"][high]) * 1e15 / 1e12
        per_perimeter = (entry["c_f_per_m"][low] - entry["c_f_per_m"][high]) * 1e15 / 1e6
        assert figures[kind][0] == pytest.approx(per_area, rel=1e-4)
        assert figures[kind][1] == pytest.approx(per_perimeter, rel=1e-4)


# power gain of the bare M1 and the end of the stability sweep

def sweeps(text):
    return re.findall(r"(?m)^sp (lin|dec) (\d+) (\S+) (\S+)$", text)


def unity_power_gain_hz(rows):
    for (f1, u1), (f2, u2) in zip(rows, rows[1:]):
        if u1 >= 1 > u2:
            step = math.log(u1) / (math.log(u1) - math.log(u2))
            return f1 * (f2 / f1) ** step
    pytest.fail("U does not fall through 1 in the sweep")


@pytest.mark.parametrize("process, celsius, density, stated_ghz", [
    ("tt", 27, 100, 58.8), ("ss", 27, 100, 58.6), ("tt", -40, 100, 60.4), ("tt", 27, 250, 63.0)])
def test_stability_sweep_ends_past_the_power_gain_of_m1(tmp_path, process, celsius, density, stated_ghz):
    lines = POWER_GAIN_DECK.read_text().splitlines()
    body, count = re.subn(r"density_ua_per_um=100\b", f"density_ua_per_um={density}", "\n".join(lines[1:]))
    assert count == 1
    deck = "\n".join([lines[0], *kit("sg13g2").models(process), f".temp {celsius}", body]) + "\n"
    printed = spice.run(deck, tmp_path, "sg13g2")
    assert spice.values(printed, ["drain_ua_per_um"])["drain_ua_per_um"] == pytest.approx(density, rel=1e-3)

    rows = [[float(value) for value in line.split()] for line in (tmp_path / "unilateral.txt").read_text().splitlines()
            if line.strip()]
    found = unity_power_gain_hz(rows)
    assert found / 1e9 == pytest.approx(stated_ghz, abs=0.05)


def probe_lines(text):
    """The bench's probe of M1: its elements, and its control lines up to the second sweep."""
    lines = text.splitlines()
    begin = lines.index("fprobe 0 probe_d vls_sense 1")
    elements = lines[begin:lines.index("", begin)]
    start = lines.index("setplot op1")
    return elements, lines[start:lines.index("print gain_top_hz") + 1]


def test_probe_of_the_bench_against_the_bare_device(tmp_path):
    # 10 fingers of 2 um at 100 uA/um, as the standalone deck at tt and 27 C, which finds 58.8 GHz at 0.6 V
    elements, control = probe_lines(RF_DECK.read_text())
    elements = ["iprobe 0 probe_d dc 2m" if line.startswith("fprobe") else line for line in elements]
    deck = "\n".join(["probe of M1 as the rf bench holds it", *kit("sg13g2").models("tt"), ".temp 27",
                      ".param m1_l=0.13 m1_wf=2 m1_nf=10", *elements, ".control", "set num_threads=1", "op",
                      *control, ".endc", ".end"]) + "\n"
    found = spice.values(spice.run(deck, tmp_path, "sg13g2"), ["gain_top_hz"])["gain_top_hz"]
    assert found / 1e9 == pytest.approx(58.8, rel=0.1)


def test_probe_of_both_benches_is_one():
    ours, theirs = probe_lines(RF_DECK.read_text()), probe_lines(SKY130_RF_DECK.read_text())
    assert [line.split()[:5] for line in ours[0]] == [line.split()[:5] for line in theirs[0]]
    assert [line for line in ours[1] if not line.startswith("ac ")] == \
        [line for line in theirs[1] if not line.startswith("ac ")]


def test_rf_bench_sweeps():
    (first_kind, first_points, first_start, first_stop), (second_kind, _, second_start, second_stop) = \
        sweeps(RF_DECK.read_text())
    assert second_stop == "$&gain_top_hz"
    start, stop = sizes.number(first_start), sizes.number(first_stop)
    assert first_kind == "lin" and second_kind == "dec"
    assert (start, stop) == (pytest.approx(0.1e9), pytest.approx(3 * CENTRE_HZ))
    assert (stop - start) / (int(first_points) - 1) == pytest.approx(10e6)
    assert ((CENTRE_HZ - start) / 10e6) == pytest.approx(round((CENTRE_HZ - start) / 10e6), abs=1e-9)
    assert sizes.number(second_start) == stop


# rf bench against the sky130 one

def control_block(path, start):
    text = path.read_text()
    begin = text.index(start)
    return text[begin:text.index(".endc", begin)]


def test_rf_bench_measures_as_the_sky130_one():
    text = RF_DECK.read_text()
    sky130 = SKY130_RF_DECK.read_text()
    assert control_block(RF_DECK, "* noise figure terms") == \
        control_block(SKY130_RF_DECK, "* noise figure terms").replace("2.4g", "5.25g")
    mu_line = next(line for line in sky130.splitlines() if line.startswith("let mu ="))
    assert text.count(mu_line + "\n") == 2
    for line in ("let idd_ma = -i(vsupply)*1000", "meas sp s11_db find s11_trace at=5.25g",
                 "meas sp s21_db find s21_trace at=5.25g", "meas sp mu_min min mu"):
        assert line in text.splitlines()


def test_rf_bench_places_the_block_and_the_hidden_capacitance():
    lines = RF_DECK.read_text().splitlines()
    assert "xdut rfin ls rfout vdd_die vss_die lna_sg13g2" in lines
    assert "xsupply vdd_die vss_die vdd board_supply" in lines
    assert "xhidden_rfin rfin vdd_die vss_die board_esd_hidden" in lines
    assert "xhidden_ls ls vdd_die vss_die board_esd_hidden" in lines
    assert not any(line.lower().startswith((".include", ".lib", ".param", ".temp")) for line in lines)


# rf bench run whole

def test_rf_bench_runs_on_a_passive_block(tmp_path):
    """The deck as signoff assembles it, around an ideal block with 1.2 kohm across the supply."""
    lines = RF_DECK.read_text().splitlines()
    deck = "\n".join([lines[0], *kit("sg13g2").models("tt"), ".param vdd=1.2", ".param m1_l=0.13 m1_wf=2 m1_nf=10",
                      f".include {SIZES}", f".include {BOARD}",
                      f".include {PASSIVE_BLOCK}", *lines[1:]]) + "\n"
    printed = spice.run(deck, tmp_path, "sg13g2")

    # 1.2 V over 1.2 kohm between the supply wires and 1 kohm to LS's wire, each wire 0.3 ohm: nodal by hand
    wire = 0.3
    matrix = [[1 / wire + 1 / 1200 + 1 / 1000, -1 / 1200, -1 / 1000],
              [-1 / 1200, 1 / wire + 1 / 1200, 0],
              [-1 / 1000, 0, 1 / wire + 1 / 1000]]
    vdd_die = np.linalg.solve(np.array(matrix), np.array([1.2 / wire, 0, 0]))[0]
    assert spice.values(printed, ["idd_ma"])["idd_ma"] == pytest.approx((1.2 - vdd_die) / wire * 1000, rel=1e-4)
    assert 0 < spice.values(printed, ["gain_top_hz"])["gain_top_hz"]
    figures = spice.values(printed, ["s11_db", "s21_db"])
    assert all(math.isfinite(value) for value in figures.values())
    mu = [float(value) for value in re.findall(r"(?m)^mu_min\s*=\s*(\S+)", printed)]
    assert len(mu) == 2 and all(math.isfinite(value) and value > 0 for value in mu)

    done = subprocess.run([sys.executable, "-m", "kouzin.noise_figure", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    match = re.fullmatch(r"nf_db = (\S+)\n", done.stdout)
    assert match and float(match[1]) > 0, done.stdout
