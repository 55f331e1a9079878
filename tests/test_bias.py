import tomllib
from pathlib import Path

import pytest

from kouzin import bias, netlist, spice
from kouzin.characterise import deck_text, read, report
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RAW = root / "build" / "netlist" / "lna_sky130.raw.spice"
SIZES = root / "sizes" / "sky130.spice"
NMOS = "sky130_fd_pr__nfet_01v8"
READ_DEVICES = [("xm1", NMOS), ("xmn1", NMOS)]
SG13G2_SIZES = CASES / "lna_sg13g2_sizes.spice"
SG13G2_REFERENCE = CASES / "lna_sg13g2_reference.spice"
JUDGED = [("xm1", NMOS), ("xmn1", NMOS), ("xms1", NMOS)]


def point(process="tt", res="typ", vdd=1.8, temperature=27.0, idd=2e-3, gm=30e-3, margin=0.2):
    # xms1 sits in triode as a start-up switch does, and must not be judged
    devices = {"xm1": {"vds_v": 0.5 + margin, "vdsat_v": 0.5, "id_a": idd, "gm_s": gm},
               "xmn1": {"vds_v": 0.5 + margin, "vdsat_v": 0.5, "id_a": 1e-4, "gm_s": 1e-3},
               "xms1": {"vds_v": 0.01, "vdsat_v": 0.2, "id_a": 1e-9, "gm_s": 1e-9}}
    return {"process": process, "res": res, "cap": res, "vdd_v": vdd, "temperature_c": temperature,
            "idd_a": idd, "m1_gm_s": gm, "m1_id_a": idd, "reference_a": 1e-4, "devices": devices}


def grid(kit, worst_at=("ss", "low", 1.98, 125.0), worst=3e-3, least_at=("ss", "high", 1.62, -40.0),
         least=20e-3, most=25e-3, margin=0.2):
    points = []
    for combination in bias.combinations(kit):
        idd = worst if combination == worst_at else 2e-3
        gm = least if combination == least_at else most
        points.append(point(*combination, idd=idd, gm=gm, margin=margin))
    return points


@pytest.fixture(scope="module")
def kit():
    return find_kit("sky130")


@pytest.fixture(scope="module")
def block():
    assert RAW.exists(), "build the netlist first (make netlist)"
    circuit = netlist.resolve(SIZES, RAW)
    return circuit, bias.transistors(circuit)


# worst-point picker

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_picker_takes_the_greatest_and_the_least_in_either_order(values):
    points = [point(idd=value * 1e-3, gm=value * 1e-2) for value in values]
    greatest = values.index(2.0)
    assert bias.greatest(points, "idd_a") is points[greatest]
    assert bias.least(points, "m1_gm_s") is points[1 - greatest]
    assert bias.spread(points, "idd_a") == pytest.approx(2.0)


@pytest.mark.parametrize("value", [float("nan"), None, "2e-3", True])
def test_picker_refuses_an_unusable_value(value):
    points = [point(), {**point(), "idd_a": value}]
    with pytest.raises(ValueError, match="no usable idd_a"):
        bias.greatest(points, "idd_a")


def test_picker_refuses_no_points():
    with pytest.raises(ValueError, match="no points"):
        bias.least([], "m1_gm_s")


# ngspice output

def test_output_is_read():
    found = bias.read_point((CASES / "bias_output_good.txt").read_text(), READ_DEVICES)
    assert found["idd_a"] == pytest.approx(2.777551405188e-03, rel=1e-12)
    assert found["m1_gm_s"] == pytest.approx(3.319670317245e-02, rel=1e-12)
    assert found["reference_a"] == pytest.approx(7.303714670266e-05, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("missing", "gm_xm1: expected one value, found 0"),
    ("garbled", "gm_xm1: not a number"),
    ("nan", "gm_xm1: not a finite number"),
    ("repeated", "idd: expected one value, found 2"),
    ("negative", "idd_a of .* is not positive"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        bias.read_point((CASES / f"bias_output_{case}.txt").read_text(), READ_DEVICES)


def test_empty_output_fails():
    with pytest.raises(SpiceError, match="idd: expected one value, found 0"):
        bias.read_point("", READ_DEVICES)


def test_missing_ngspice_fails(tmp_path, monkeypatch, kit, block):
    circuit, devices = block
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        bias.run_point(kit, circuit, SIZES, devices, ("tt", "typ", 1.8, 27.0), tmp_path)


# limits

def test_grid_holds_every_locked_corner(kit):
    combinations = bias.combinations(kit)
    assert len(combinations) == 3 * 3 * 3 * 3
    locked = bias.locked_points([point(*combination) for combination in combinations], kit.corners(),
                                kit.temperatures())
    assert len(locked) == len(kit.corners()) * len(kit.temperatures())


def test_gm_spread_at_its_limit_passes_and_just_past_fails(kit):
    least = 25e-3
    at_limit = bias.judge(grid(kit, least=least, most=least * bias.GM_SPREAD_MOST), kit, JUDGED)
    assert at_limit["gm_spread"] <= bias.GM_SPREAD_MOST
    assert at_limit["misses"] == []
    past = bias.judge(grid(kit, least=least, most=least * bias.GM_SPREAD_MOST * (1 + 1e-6)), kit, JUDGED)
    assert len(past["misses"]) == 1 and "spreads" in past["misses"][0]


def test_current_at_its_limit_passes_and_just_past_fails(kit):
    assert bias.judge(grid(kit, worst=bias.CURRENT_MOST_A), kit, JUDGED)["misses"] == []
    past = bias.judge(grid(kit, worst=bias.CURRENT_MOST_A * (1 + 1e-6)), kit, JUDGED)
    assert len(past["misses"]) == 1 and "supply current" in past["misses"][0]


def test_headroom_at_its_limit_passes_and_just_past_fails(kit):
    assert bias.judge(grid(kit, margin=bias.HEADROOM_LEAST_V), kit, JUDGED)["misses"] == []
    past = bias.judge(grid(kit, margin=bias.HEADROOM_LEAST_V - 1e-4), kit, JUDGED)
    assert len(past["misses"]) == 2
    assert all("over vdsat" in miss for miss in past["misses"])
    assert not any("MS1" in miss for miss in past["misses"])


def test_workers_at_their_limits():
    assert bias.check_workers(1) == 1
    assert bias.check_workers(bias.WORKERS_MOST) == bias.WORKERS_MOST
    for workers in (0, bias.WORKERS_MOST + 1, 2.0, True):
        with pytest.raises(bias.InputError, match="workers"):
            bias.check_workers(workers)


# corners

def test_worst_crossing_becomes_a_corner_entry(kit):
    result = bias.judge(grid(kit), kit, JUDGED)
    assert result["current_outside_locked"] and not result["gm_outside_locked"]
    entry = tomllib.loads(result["proposed_corners"][0])["corner"][0]
    assert entry == {"name": "ss_hv_res_low", "process": "ss", "vdd": 1.98, "temp": 27, "res": "low",
                     "cap": "low"}


def test_worst_at_a_locked_corner_proposes_nothing(kit):
    result = bias.judge(grid(kit, worst_at=("ff", "low", 1.98, 125.0)), kit, JUDGED)
    assert not result["current_outside_locked"] and result["proposed_corners"] == []
    assert result["locked_worst_current"]["corner"] == "ff_hv"


# command line

@pytest.mark.parametrize("arguments, message", [
    (["nokit"], "unknown kit 'nokit'"),
    (["sg13g2", "--netlist", "absent.spice"], "netlist absent.spice is missing"),
    (["sg13g2", "--sizes", "absent.spice", "--netlist", str(SG13G2_REFERENCE)], "absent.spice"),
    (["sky130", "--sizes", "absent.spice"], "absent.spice"),
    (["sky130", "--netlist", "absent.spice"], "netlist absent.spice is missing"),
    (["sky130", "--workers", "0"], "workers must be"),
    (["sky130", "--workers", "two"], "not a whole number"),
    (["sky130", "--processes", "tt,ff"], "leave out the locked corners' ss"),
    (["sky130", "--processes", "tt,ss,ff,xx"], "model file missing"),
    (["sky130", "--unknown"], "unrecognized arguments"),
])
def test_bad_input_is_one_line(tmp_path, capsys, arguments, message):
    code = bias.main([*arguments, "--folder", str(tmp_path)])
    error = capsys.readouterr().err.strip()
    assert code in (1, 2)
    assert len(error.splitlines()) == 1 and error.startswith("error: ")
    assert message in error


# against other runs

def test_cap_leaves_the_operating_point_alone(tmp_path, kit, block):
    circuit, devices = block
    found = [bias.run_point(kit, circuit, SIZES, devices, ("ss", "low", 1.98, 125.0), tmp_path, cap)
             for cap in ("low", "high")]
    assert found[0]["idd_a"] == pytest.approx(found[1]["idd_a"], rel=1e-9)
    assert found[0]["m1_gm_s"] == pytest.approx(found[1]["m1_gm_s"], rel=1e-9)


def test_typical_point_matches_the_rf_bench(tmp_path, kit, block):
    circuit, devices = block
    found = bias.run_point(kit, circuit, SIZES, devices, ("tt", "typ", 1.8, 27.0), tmp_path / "grid")

    # the rf bench itself, with its analyses cut to the operating point
    text = (root / "benches" / "sky130" / "rf.sp").read_text()
    body = text.split(".control")[0].split("\n", 1)[1]
    bench = [".param vdd=1.8", f".include {SIZES}", f".include {root / 'benches' / 'sky130' / 'board.spice'}",
             circuit, body]
    control = ["op", *report("idd", "-i(vsupply)"), *report("gm", bias.probe("m", "xm1", NMOS, "gm"))]
    deck = deck_text("rf bench of lna_sky130 at its operating point", kit, "tt", 27.0, bench, control)
    other = read(spice.run(deck, tmp_path / "rf", "sky130"), ["idd", "gm"])
    assert found["idd_a"] == pytest.approx(other["idd"], rel=1e-6)
    assert found["m1_gm_s"] == pytest.approx(other["gm"], rel=1e-6)


# sg13g2

def test_sg13g2_grid_takes_its_own_passives():
    kit = find_kit("sg13g2")
    combinations = bias.combinations(kit)
    assert len(combinations) == 3 * 3 * 3 * 3
    assert {combination[1] for combination in combinations} == {"bcs", "typ", "wcs"}
    assert {combination[2] for combination in combinations} == {1.08, 1.2, 1.32}
    locked = bias.locked_points([point(*combination) for combination in combinations], kit.corners(),
                                kit.temperatures())
    assert len(locked) == len(kit.corners()) * len(kit.temperatures())


def test_sg13g2_block_reads_its_transistors():
    devices = bias.transistors(netlist.resolve(SG13G2_SIZES, SG13G2_REFERENCE))
    assert len(devices) == 13
    assert {model for _, model in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert bias.probe("n", "xm1", "sg13_lv_nmos", "gm") == "@n.xdut.xm1.nsg13_lv_nmos[gm]"


def test_sg13g2_typical_point(tmp_path):
    kit = find_kit("sg13g2")
    circuit = netlist.resolve(SG13G2_SIZES, SG13G2_REFERENCE)
    devices = bias.transistors(circuit)
    found = bias.run_point(kit, circuit, SG13G2_SIZES, devices, ("tt", "typ", 1.2, 27.0), tmp_path)
    assert found["m1_id_a"] == pytest.approx(1.487e-3, rel=0.01)
    assert found["m1_gm_s"] == pytest.approx(14.10e-3, rel=0.01)
    assert found["idd_a"] == pytest.approx(1.732e-3, rel=0.01)
    assert found["reference_a"] == pytest.approx(62.5e-6, rel=0.01)
    m1 = found["devices"]["xm1"]
    assert m1["vds_v"] > m1["vdsat_v"] > 0
