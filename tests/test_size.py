import filecmp
import math

import numpy as np
import pytest

from kouzin import network, size, sizes

CASES = size.root / "tests" / "cases"
FIXED = size.root / "sizes" / "sky130.fixed"
PARASITICS = size.root / "sizes" / "sky130.parasitics"


# board parts

def test_e12_parts_up_to_the_largest():
    parts = size.e12_parts(15)
    assert list(parts[:3]) == [1.0, 1.2, 1.5] and parts[-1] == 15.0
    assert 18.0 not in parts
    with pytest.raises(size.SizeError):
        size.e12_parts(0.9)


def test_nearest_part_and_past_the_largest():
    parts = size.e12_parts(15)
    # the step above the largest part is 15 - 12 = 3 nH, so 18 nH is the last value still given the largest
    chosen = size.nearest_part([9.7, 10.4, 18.0, 18.01, 0.0, -1.0], parts)
    assert list(chosen[:3]) == [10.0, 10.0, 15.0]
    assert np.isnan(chosen[3:]).all()


# limits and the pick

def test_current_limit_just_either_side():
    limit = size.IDD_LIMIT_A * (1 - size.IDD_MARGIN)
    assert size.within_current([1e-3, limit])
    assert not size.within_current([limit * 1.0001, 1e-3])
    assert not size.within_current([1e-3, limit * 1.0001])


def test_match_limit_just_either_side():
    limit = network.S11_LIMIT_DB - size.S11_MARGIN_DB
    assert list(size.within_match([limit, limit + 0.001, -20.0])) == [True, False, True]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_better_picks_the_greater_least_s21_in_both_orders(order):
    candidates = [{"name": "low", "s21_least_db": 9.5}, {"name": "high", "s21_least_db": 10.5}]
    best = None
    for index in order:
        if size.better(candidates[index], best):
            best = candidates[index]
    assert best["name"] == "high"


def test_tie_keeps_the_first():
    first, second = {"s21_least_db": 10.0}, {"s21_least_db": 10.0}
    assert size.better(first, None)
    assert not size.better(second, first)


# device figures

def sweep():
    return {"process": "tt", "temperature_c": 27.0, "id_a_per_m": [10.0, 30.0], "vgs_v": [0.7, 0.8],
            "gm_s_per_m": [100.0, 200.0], "cgs_f_per_m": [1e-9, 1e-9], "cgd_f_per_m": [2e-10, 4e-10],
            "cgb_f_per_m": [1e-10, 1e-10], "gds_s_per_m": [5.0, 7.0], "css_f_per_m": [1e-9, 1e-9],
            "gss_s_per_m": [110.0, 210.0], "cdd_f_per_m": [4e-10, 6e-10], "gmb_s_per_m": [20.0, 40.0]}


def test_interpolate_by_hand():
    # 20 A/m lies halfway, so gm is 150 S/m, and 100 um of width gives 15 mS and 2 mA
    found = size.interpolate(sweep(), 20.0, 100e-6)
    assert found["gm"] == pytest.approx(15e-3)
    assert found["current"] == pytest.approx(2e-3)
    assert found["vgs"] == pytest.approx(0.75)
    assert found["cgd"] == pytest.approx(3e-14)
    assert found["gmb"] == pytest.approx(3e-3)


@pytest.mark.parametrize("density", [9.99, 30.01])
def test_interpolate_refuses_a_density_past_the_sweep(density):
    with pytest.raises(size.SizeError, match="outside the sweep"):
        size.interpolate(sweep(), density, 100e-6)


# read-back figures

PAD = {"rfin_ideal_us": 1002.0, "rfin_ideal_ff": 374.5, "rfin_supplied_us": 722.0, "rfin_supplied_ff": 385.5}


def test_supply_admittance_by_hand():
    # 722 - 1002 uS, and 11 fF at 2.4 GHz is 0.16588 mS
    found = size.supply_admittance(PAD, 2.4e9)
    assert found.real == pytest.approx(-280e-6)
    assert found.imag == pytest.approx(2 * math.pi * 2.4e9 * 11e-15)


def test_no_pad_figures_leave_the_pad_alone():
    assert size.supply_admittance({"gate_ohm": 12.0}, 2.4e9) == 0j


@pytest.mark.parametrize("missing", sorted(PAD))
def test_half_the_pad_figures_fail(missing):
    with pytest.raises(size.SizeError, match=missing):
        size.supply_admittance({name: value for name, value in PAD.items() if name != missing}, 2.4e9)


@pytest.mark.parametrize("fingers, ohm", [(28, 17.0), (14, 34.0), (56, 8.5)])
def test_gate_resistance_follows_the_fingers(fingers, ohm):
    kit = size.find_kit("sky130")
    found = size.gate_resistance(kit, {"gate_ohm": 17.0, "gate_fingers": 28}, fingers * kit.finger_um * 1e-6)
    assert found == pytest.approx(ohm)


def test_gate_resistance_without_a_finger_count_stays():
    kit = size.find_kit("sky130")
    assert size.gate_resistance(kit, {"gate_ohm": 17.0}, 14 * kit.finger_um * 1e-6) == 17.0


# block ratios

def block_point(corner, temperature, m1_id, idd, vds, reference=False):
    return {"corner": corner, "process": corner[:2], "res": "typ", "cap": "typ", "vdd_v": 1.8,
            "temperature_c": temperature, "reference": reference, "run": (m1_id, idd, vds)}


@pytest.mark.parametrize("order", [1, -1])
def test_block_ratios_against_the_typical_point_in_both_orders(monkeypatch, tmp_path, order):
    points = [block_point("tt", 27.0, 2e-3, 2.4e-3, 0.634, reference=True),
              block_point("ff", 125.0, 3e-3, 3.5e-3, 0.551),
              block_point("ss", -40.0, 1e-3, 1.3e-3, 0.487)][::order]
    runs = {(point["process"], point["temperature_c"]): point["run"] for point in points}

    def run_point(kit, circuit, sizes_path, devices, combination, folder, cap=None):
        m1_id, idd, vds = runs[(combination[0], combination[3])]
        return {"m1_id_a": m1_id, "idd_a": idd, "devices": {"xm1": {"vds_v": vds}}}

    monkeypatch.setattr(size.netlist, "resolve", lambda sizes_path, raw_path: "")
    monkeypatch.setattr(size.bias, "transistors", lambda circuit: [])
    monkeypatch.setattr(size.bias, "run_point", run_point)
    found = {point["corner"]: point for point in size.block_ratios(size.find_kit("sky130"), tmp_path, "s", "r", points)}
    assert found["tt"]["ratio"] == 1.0 and found["tt"]["supply_ratio"] == pytest.approx(1.2)
    assert found["ff"]["ratio"] == pytest.approx(1.5) and found["ff"]["supply_ratio"] == pytest.approx(1.75)
    assert found["ss"]["ratio"] == pytest.approx(0.5) and found["ss"]["m1_vds_v"] == 0.49


def test_sizing_without_the_netlist_fails(tmp_path):
    with pytest.raises(size.SizeError, match="make netlist"):
        size.size("sky130", tmp_path, "sizes/sky130.fixed", "sizes/sky130.parasitics", raw_path=tmp_path / "none.spice")


# inputs

def test_committed_inputs_read():
    fixed, parasitics = size.read_inputs("sky130", FIXED, PARASITICS)
    assert "m1_nf" not in fixed and parasitics["rfin_diodes_ff"] > 0


@pytest.mark.parametrize("fixed, parasitics, message", [
    (CASES / "size_fixed_overlap.fixed", PARASITICS, "lg_nh, which kouzin size chooses"),
    (CASES / "size_fixed_missing.fixed", PARASITICS, "sets no cc_w"),
    (FIXED, CASES / "size_parasitics_missing.parasitics", "sets no ls_diodes_ff"),
    (FIXED, CASES / "size_parasitics_garbled.parasitics", "8o"),
    (CASES / "nokit.fixed", PARASITICS, "cannot read"),
])
def test_bad_inputs_fail(fixed, parasitics, message):
    with pytest.raises((size.SizeError, sizes.SizesError), match=message):
        size.read_inputs("sky130", fixed, parasitics)


def test_sizes_text_names_the_command_and_every_size_once():
    result = {"fixed": "sizes/sky130.fixed", "parasitics": "sizes/sky130.parasitics",
              "fixed_sizes": {"m1_l": 0.15, "wire_mm": 1.0},
              "chosen": {name: 1.0 for name in size.CHOSEN}}
    text = size.sizes_text(result, "kouzin size sky130")
    assert text.splitlines()[0].startswith("* written by kouzin size sky130")
    names = [pair.split("=")[0] for line in text.splitlines()[1:] for pair in line.split()[1:]]
    assert sorted(names) == sorted(["m1_l", "wire_mm", *size.CHOSEN])


# the committed sizes are the command's own output

def test_committed_sizes_are_rebuilt_byte_for_byte(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    assert size.main(["sky130", "--folder", str(tmp_path / "runs"), "--output", str(first)]) == 0
    assert size.main(["sky130", "--folder", str(tmp_path / "runs"), "--output", str(second)]) == 0
    assert filecmp.cmp(first, second, shallow=False)
    assert filecmp.cmp(first, size.root / "sizes" / "sky130.spice", shallow=False)


def test_settings_of_each_kit_and_none_for_another():
    for name in ("sky130", "sg13g2"):
        assert size.settings(size.find_kit(name))["fingers"]

    class Other:
        name = "nokit"

    with pytest.raises(size.SizeError, match="no settings for nokit"):
        size.settings(Other())
