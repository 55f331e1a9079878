import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kouzin import output, zin
from kouzin.zin import ZinError

root = Path(__file__).resolve().parent.parent
faults = root / "tests" / "faults"
cases = root / "tests" / "cases"

good = """m1_gm = 0.03
m1_vgs = 0.78
m1_vds = 0.57
m1_id = 0.0022
m2_vgs = 0.8
m2_vds = 0.7
zin_point 0 1 45.3 -204.5
zin_point 0 2 45.0 -201.3
zin_point 0 3 44.6 -196.4
zin_point 0 4 44.0 -190.1
zin_point 0 5 43.2 -182.6
zin_point 200f 1 17.2 -127.9
zin_point 200f 2 17.3 -126.7
zin_point 200f 3 17.4 -124.8
zin_point 200f 4 17.6 -122.3
zin_point 200f 5 17.8 -119.2
"""


def test_reads_two_sweeps():
    op, sweeps = zin.read_bench(good)
    assert op["m1_gm"] == 0.03
    assert list(sweeps) == [0.0, 200e-15]
    assert sweeps[200e-15][3] == complex(17.4, -124.8)


@pytest.mark.parametrize("garbled, message", [
    (good.replace("m1_vds = 0.57\n", ""), "m1_vds"),
    (good.replace("zin_point 0 3 44.6 -196.4", "zin_point 0 3 44.6"), "cannot read"),
    (good.replace("zin_point 0 3 44.6 -196.4", "zin_point 0 3 forty -196.4"), "cannot read"),
    (good.replace("zin_point 0 3 44.6 -196.4", "zin_point 0 3 1e999 -196.4"), "not finite"),
    (good.replace("zin_point 0 3 44.6", "zin_point 0 2 44.6"), "twice"),
    (good.replace("zin_point 0 5 43.2 -182.6\n", ""), "fewer than"),
    ("\n".join(line for line in good.splitlines() if "200f" not in line), "two sweeps"),
])
def test_garbled_bench_output_fails(garbled, message):
    with pytest.raises((ZinError, zin.SpiceError), match=message):
        zin.read_bench(garbled)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_peak_in_both_orders(order):
    cex = np.array([10e-15, 50e-15, 100e-15, 150e-15, 200e-15])[::order]
    height = np.array([17.0, 18.0, 18.4, 18.1, 17.2])[::order]
    peak, interior = zin.bench_peak(cex, height)
    assert interior
    assert 90e-15 < peak < 110e-15


@pytest.mark.parametrize("order", [1, -1])
def test_bench_peak_at_the_edge_is_not_interior(order):
    cex = np.array([10e-15, 50e-15, 100e-15])[::order]
    height = np.array([45.0, 44.0, 40.0])[::order]
    peak, interior = zin.bench_peak(cex, height)
    assert not interior and peak == 10e-15


def test_unknown_kit_fails():
    with pytest.raises(zin.SpiceError, match="unknown kit 'nokit'"):
        zin.bench_deck("nokit")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def comparison(request, tmp_path_factory):
    raw = root / "build" / "netlist" / f"lna_{request.param}.raw.spice"
    assert raw.exists(), "build the netlist first (make netlist)"
    return zin.compare(request.param, tmp_path_factory.mktemp(request.param))


def curve_misses(result):
    return [miss for miss in result["misses"] if "Re(Zin) at side" in miss]


def test_exact_curve_holds_the_bench(comparison, request):
    if comparison["kit"] == "sg13g2":
        request.applymarker(pytest.mark.xfail(strict=True, reason="on the block's schematic the exact network reads "
                                              "up to 17% below the bench at small Cex; open:zin-sg13g2-schematic"))
    assert not curve_misses(comparison), comparison["misses"]
    for row in comparison["rows"]:
        assert np.max(np.abs(row["error"])) <= zin.TOLERANCE


def test_eq10_is_reported_beside_the_exact_curve(comparison):
    text = zin.report(comparison)
    assert "eq10_error" in text
    assert all(len(row["paper_error"]) == len(row["sides"]) for row in comparison["rows"])


def test_exact_peak_holds_the_bench(comparison, request):
    if comparison["kit"] == "sg13g2":
        request.applymarker(pytest.mark.xfail(strict=True, reason="the top of Re(Zin) is flat within 2%, and the "
                                              "exact peak lies 18% in Cex from the bench's; open:zin-peak"))
    peaks = [row["peak"] for row in comparison["rows"] if row["peak"]]
    assert peaks
    for bench, predicted, error in peaks:
        assert abs(error) <= zin.TOLERANCE


@pytest.mark.parametrize("errors, index, past", [
    ([0.05, -0.101, 0.1], 1, True),
    ([0.1, -0.101, 0.05], 1, True),
    ([0.05, -0.099, 0.02], 1, False),
    ([0.02, 0.099, -0.05], 1, False),
])
def test_worst_error_just_past_the_tolerance(errors, index, past):
    assert zin.worst_error(errors) == (index, past)


@pytest.mark.parametrize("errors", [[], [0.01, float("nan")]])
def test_garbled_errors_fail(errors):
    with pytest.raises(ZinError):
        zin.worst_error(errors)


def patched_run(kit_name, patch, folder):
    """Run the comparison from a copy of the package with a deliberate bug applied."""
    copy = folder / "copy"
    shutil.copytree(root / "kouzin", copy / "kouzin")
    for name in ("benches", "sizes", "signoff", "build"):
        (copy / name).symlink_to(root / name)
    done = subprocess.run(["patch", "-p1", "-i", str(faults / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "kouzin.zin", kit_name, str(folder / "run")], cwd=copy,
                          env=environment, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("kit_name, patch", [
    ("sky130", "zin_gm_doubled.patch"),
    ("sky130", "zin_cp_dropped.patch"),
    ("sg13g2", "zin_gm_doubled.patch"),
    ("sg13g2", "zin_cp_dropped.patch"),
])
def test_planted_bug_fails_the_curve(kit_name, patch, tmp_path):
    done = patched_run(kit_name, patch, tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "Re(Zin) at side" in done.stdout, done.stdout


def test_hidden_capacitance_by_hand():
    diodes = {"frequencies_hz": [1e6, 5.25e9]}
    for kind in ("n", "p"):
        diodes[kind] = {"c_f_per_m2": [1e-3, 0.2e-3], "c_f_per_m": [20e-12, 10e-12],
                        "g_s_per_m2": [0.0, 5e6], "g_s_per_m": [0.0, 0.3]}
    stage = {"esd_area": 36.0, "esd_perimeter": 58.0}
    # each diode loses 0.8 fF/um2 of 36 um2 and 0.01 fF/um of 58 um
    assert zin.hidden_capacitance(diodes, stage, 5.25e9) == pytest.approx(2 * (28.8e-15 + 0.58e-15))
    capacitance, conductance = zin.diode_pair(diodes, stage, 1)
    assert conductance == pytest.approx(2 * (5e6 * 36e-12 + 0.3 * 58e-6))


def test_bench_without_the_hidden_capacitance_line_fails(monkeypatch, tmp_path):
    deck = tmp_path / "benches" / "sky130" / "zin.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(zin.bench_path("sky130").read_text().replace(".param cp_hidden=0\n", ""))
    monkeypatch.setattr(zin, "root", tmp_path)
    with pytest.raises(ZinError, match="cp_hidden"):
        zin.bench_deck("sky130", 1e-15)


# command line

def zin_command(arguments, cwd=root, environment=None):
    return subprocess.run([sys.executable, "-m", "kouzin.zin", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)


def one_error_line(done):
    lines = done.stderr.splitlines()
    assert done.returncode == 1, done.stdout + done.stderr
    assert len(lines) == 1 and lines[0].startswith("error: "), done.stderr
    return lines[0]


@pytest.mark.parametrize("case, fault", [
    ("zin_sizes_missing.spice", "sets no m1_nf"),
    ("zin_sizes_call.spice", "max expected at least 1 argument"),
    ("zin_sizes_division.spice", "division by zero"),
    ("zin_sizes_infinite.spice", "sky130.spice:2: m1_wf=1e999 is not finite"),
    ("zin_sizes_negative.spice", "sky130.spice:14: ls_nh=-1: the inductance is negative"),
    ("zin_sizes_word.spice", "sky130.spice:12: esd_area=4z2 is not a number"),
    ("zin_sizes_truncated.spice", "sky130.spice:14: cannot read 'ls_'"),
])
def test_garbled_sizes_file_is_one_line(case, fault, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "kouzin", copy / "kouzin")
    for name in ("benches", "signoff", "build"):
        (copy / name).symlink_to(root / name)
    (copy / "sizes").mkdir()
    sizes_file = copy / "sizes" / "sky130.spice"
    shutil.copyfile(cases / case, sizes_file)
    done = zin_command(["sky130", str(tmp_path / "run"), "--json", str(tmp_path / "zin.json")], cwd=copy,
                       environment=dict(os.environ, PYTHONPATH=str(copy)))
    line = one_error_line(done)
    assert str(sizes_file) in line and fault in line
    assert done.stdout == ""
    assert not (tmp_path / "zin.json").exists()


def test_unwritable_run_folder_is_one_line(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the run folder should go\n")
    line = one_error_line(zin_command(["sky130", str(blocker / "run")]))
    assert str(blocker) in line and "Not a directory" in line


@pytest.mark.parametrize("where", ["under a file", "a folder"])
def test_unwritable_json_is_refused_before_any_run(where, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the json folder should go\n")
    target = blocker / "zin.json" if where == "under a file" else tmp_path
    line = one_error_line(zin_command(["sky130", str(tmp_path / "run"), "--json", str(target)]))
    assert f"cannot write {target}" in line
    assert not (tmp_path / "run").exists()


def canned_result():
    """A made-up comparison with one miss, for the output of main without ngspice."""
    figures = {"frequency": 2.4e9, "gm": 0.03, "cgs": 150e-15, "cgd": 40e-15, "cgb": 5e-15, "gds": 2e-3,
               "cp": 90e-15, "hidden": 20e-15, "gp": 1e-4, "cc": 2e-12, "cs": 60e-15, "gate_g": 2e-4,
               "drain_y": complex(5e-3, 2e-3), "ls": 1e-9, "ls_loss": 3e8}
    op = {"m1_gm": 0.03, "m1_vgs": 0.78, "m1_vds": 0.57, "m1_id": 2.2e-3, "m2_vgs": 0.8, "m2_vds": 0.7}
    rows = []
    for added, peak in ((0.0, None), (200e-15, (168e-15, 209e-15, 0.244))):
        bench = np.array([45.3, 45.0, 44.6])
        exact = np.array([41.6, 44.9, 44.7])
        paper = np.array([50.1, 52.2, 53.0])
        rows.append({"added": added, "sides": [1.0, 2.0, 3.0], "cex": [1.1e-15, 4.3e-15, 9.6e-15],
                     "bench": bench, "exact": exact, "paper": paper, "error": (exact - bench) / bench,
                     "paper_error": (paper - bench) / bench, "peak": peak})
    return {"kit": "sky130", "op": op, "figures": figures, "rows": rows, "tolerance": zin.TOLERANCE,
            "misses": ["with 200 fF added, the peak lies at Cex 209.0 fF against the bench's 168.0 fF"]}


def test_json_holds_the_printed_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(zin, "compare", lambda kit_name, folder: canned_result())
    path = tmp_path / "out" / "zin.json"
    assert zin.main(["sky130", str(tmp_path / "run"), "--json", str(path)]) == 1
    printed = capsys.readouterr().out
    assert printed.endswith(f"json: {path}\n")
    saved = json.loads(path.read_text())
    assert saved["kit"] == "sky130" and saved["agrees"] is False and len(saved["misses"]) == 1
    assert f"gm {saved['m1']['gm_s'] * 1e3:.2f} mS" in printed
    assert f"Cp {saved['network']['cp_f'] * 1e15:.1f} fF" in printed
    for sweep in saved["sweeps"]:
        for point in sweep["points"]:
            assert (f"{point['side_um']:g} {point['cex_f'] * 1e15:.1f} {point['bench_ohm']:.2f} "
                    f"{point['exact_ohm']:.2f} {point['exact_error']:+.1%} "
                    f"{point['eq10_ohm']:.2f} {point['eq10_error']:+.1%}") in printed
    peak = saved["sweeps"][1]["peak"]
    assert f"peak: bench Cex {peak['bench_cex_f'] * 1e15:.1f} fF, exact {peak['exact_cex_f'] * 1e15:.1f} fF" in printed
    assert saved["sweeps"][0]["peak"] is None
    assert saved["sweeps"][1]["cp_added_f"] == 200e-15


def test_json_of_the_bench_comparison(comparison, tmp_path):
    path = tmp_path / "zin.json"
    output.write_json(path, zin.json_result(comparison))
    saved = json.loads(path.read_text())
    text = zin.report(comparison)
    assert len(saved["sweeps"]) == len(comparison["rows"]) == 2
    for sweep, row in zip(saved["sweeps"], comparison["rows"]):
        assert [point["exact_ohm"] for point in sweep["points"]] == list(row["exact"])
        for point in sweep["points"]:
            assert f"{point['side_um']:g} {point['cex_f'] * 1e15:.1f} {point['bench_ohm']:.2f}" in text
    assert saved["misses"] == comparison["misses"]


def test_failed_json_write_keeps_the_earlier_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(zin, "compare", lambda kit_name, folder: canned_result())
    path = tmp_path / "zin.json"
    path.write_text("earlier\n")

    def failing(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(output.os, "replace", failing)
    assert zin.main(["sky130", str(tmp_path / "run"), "--json", str(path)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: cannot write {path}: No space left on device\n"
    assert path.read_text() == "earlier\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["zin.json"]
