import json
import math
import tomllib
from pathlib import Path

import pytest

from kouzin import characterise, cli, kits, network, sizes
from kouzin.spice import SpiceError

CASES = Path(__file__).parent / "cases"
WORKED = tomllib.loads((CASES / "worked_case.toml").read_text())


def worked_argv(folder, *extra):
    return ["match", WORKED["kit"], "--cp", WORKED["cp"], "--ls", WORKED["ls"], "--gm", WORKED["gm"],
            "--folder", str(folder), *extra]


def small_sweep(kit_name="sg13g2"):
    """Made-up per-metre figures, three Vgs points, for the arithmetic of the commands."""
    return {"kit": kit_name, "length_m": 0.13e-6, "vds_v": 0.6, "fingers": 1, "width_m": 2e-6,
            "vgs_v": [0.6, 0.8, 1.0], "id_a_per_m": [50.0, 150.0, 400.0],
            "gm_s_per_m": [300.0, 600.0, 900.0], "gds_s_per_m": [20.0, 40.0, 60.0],
            "cgs_f_per_m": [1.2e-9, 1.4e-9, 1.5e-9], "cgd_f_per_m": [0.5e-9, 0.6e-9, 0.6e-9],
            "cgb_f_per_m": [0.05e-9, 0.04e-9, 0.03e-9]}


@pytest.fixture
def fixed_sweep(monkeypatch):
    calls = []

    def fake(kit_name, folder, *rest, **options):
        calls.append((kit_name, Path(folder)))
        return small_sweep(kit_name)

    monkeypatch.setattr(characterise, "operating_points", fake)
    return calls


# worked case through ngspice

def test_worked_case_file_holds_the_kit_frequency():
    assert sizes.number(WORKED["frequency"]) == kits.kit(WORKED["kit"]).frequency


def test_worked_case_on_the_sg13g2_device(tmp_path, capsys):
    code, result = cli.run(worked_argv(tmp_path / "run"))
    output = capsys.readouterr().out
    assert code == 0
    assert "eq10_ohm" in output and "exact_ohm" in output
    assert "eq10 a/b" in output and "exact" in output
    assert len(result["rows"]) == cli.TABLE_POINTS + 1
    for row in result["rows"]:
        assert f"{row['eq10']:.2f}" in output and f"{row['exact']:.2f}" in output
    assert f"{result['paper_peak']['real_part']:.2f}" in output
    assert f"{result['exact_peak']['real_part']:.2f}" in output
    device = result["device"]
    assert device["gm"] == pytest.approx(sizes.number(WORKED["gm"]), rel=1e-12)
    assert result["network"].cgs == device["cgs"] and result["network"].cgd == device["cgd"] > 0

    # every 50 ohm point sits on the exact curve, and its Lg tunes out Im(Zin)
    model, ls = result["network"], result["ls"]
    if result["matches"]:
        assert result["no_match"] is None
        assert "side_of_peak" in output
        for entry in result["matches"]:
            assert network.exact_real_part(model, ls, entry["cex"]) == pytest.approx(50.0, abs=1e-6)
            assert cli.femto(entry["cex"]) in output
            if entry["lg"] is not None:
                assert cli.nano(entry["lg"]) in output
                point = network.stage_point(model, ls, entry["cex"], entry["lg"])
                assert point.zin.imag == pytest.approx(0.0, abs=1e-6)
                assert point.zin.real == pytest.approx(50.0, abs=1e-6)
    else:
        assert result["no_match"] in output
        assert result["exact_peak"]["real_part"] < 50.0


def test_worked_case_with_the_plan_ct(tmp_path, capsys):
    plan = WORKED["plan"]
    code, result = cli.run(worked_argv(tmp_path / "run", "--ct", plan["ct"]))
    output = capsys.readouterr().out
    assert code == 0
    assert "replaces Cgs" in output
    first = result["rows"][0]
    assert first["cex"] == 0.0
    assert first["ct"] == pytest.approx(sizes.number(plan["ct"]), rel=1e-12)
    assert first["eq10"] == pytest.approx(plan["eq10_ohm"], rel=0.01)
    assert first["exact"] == pytest.approx(plan["exact_ohm"], rel=0.01)
    assert result["exact_peak"]["ct"] == pytest.approx(sizes.number(plan["exact_peak_ct"]), rel=0.02)
    assert result["paper_peak"]["ct"] == pytest.approx(sizes.number(plan["paper_peak_ct"]), rel=0.02)
    below = [entry for entry in result["matches"] if entry["side"] == "below"]
    assert len(below) == 1 and below[0]["lg"] > 0


def test_characterise_sky130(tmp_path, capsys):
    folder = tmp_path / "run"
    code, result = cli.run(["characterise", "sky130", "--folder", str(folder)])
    output = capsys.readouterr().out
    assert code == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]
    for heading in ("nfmin_db", "c_ff_per_um2", "gd0_ms", "alpha", "worst:", "least:"):
        assert heading in output
    saved = json.loads((folder / characterise.RESULT_FILE).read_text())
    assert f"json: {folder / characterise.RESULT_FILE}" in output
    assert saved["bias_cell"]["worst"]["ratio"] == result["bias_cell"]["worst"]["ratio"] >= 1.0
    assert result["bias_cell"]["least"]["ratio"] <= 1.0


# match and ceiling on a fixed sweep

def test_match_width_from_gm(fixed_sweep, tmp_path, capsys):
    code, result = cli.run(["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--gm", "12m",
                            "--folder", str(tmp_path)])
    assert code == 0
    device = result["device"]
    assert device["vgs"] == 0.8
    assert device["width"] == pytest.approx(12e-3 / 600.0)
    assert device["cgs"] == pytest.approx(1.4e-9 * 12e-3 / 600.0)
    assert device["cgd"] == pytest.approx(0.64e-9 * 12e-3 / 600.0)
    assert device["current"] == pytest.approx(150.0 * 12e-3 / 600.0)
    assert "replaces Cgs" not in capsys.readouterr().out


def test_match_width_from_current_at_another_density(fixed_sweep, tmp_path):
    code, result = cli.run(["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--current", "2m",
                            "--density", "380", "--folder", str(tmp_path)])
    assert code == 0
    assert result["device"]["vgs"] == 1.0
    assert result["device"]["width"] == pytest.approx(2e-3 / 400.0)
    assert result["device"]["gm"] == pytest.approx(900.0 * 2e-3 / 400.0)


def test_match_without_a_50_ohm_point(fixed_sweep, tmp_path, capsys):
    code, result = cli.run(["match", "sg13g2", "--cp", "235f", "--ls", "0.5n", "--gm", "5m",
                            "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    assert code == 0
    assert result["matches"] == []
    assert result["exact_peak"]["real_part"] < 50.0
    assert "no Cex reaches 50 ohm" in output


def test_default_folder(fixed_sweep, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _ = cli.run(["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--gm", "12m"])
    assert code == 0
    assert fixed_sweep == [("sg13g2", Path("build/kouzin/sg13g2/match"))]


def test_ceiling_on_a_fixed_sweep(fixed_sweep, tmp_path, capsys):
    code, result = cli.run(["ceiling", "sg13g2", "--current", "3m", "--cp", "75f,5p",
                            "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    assert code == 0
    assert "RL 200 ohm, an assumed load" in output
    assert result["rl"] == cli.DEFAULT_RL_OHM
    assert result["network"].lg_q == 30.0 and result["network"].ls_loss == pytest.approx(3e8)
    assert result["device"]["width"] == pytest.approx(3e-3 / 150.0)
    found, missing = result["curve"]
    assert found["cp"] == pytest.approx(75e-15) and found["ceiling"]["s11_db"] <= -10.0
    assert missing["ceiling"] is None
    assert "no match" in output


def test_ceiling_default_cp_list(fixed_sweep, tmp_path):
    code, result = cli.run(["ceiling", "sg13g2", "--current", "3m", "--folder", str(tmp_path)])
    assert code == 0
    assert [point["cp"] for point in result["curve"]] == pytest.approx(list(cli.DEFAULT_CP_F))


def test_grid_edge_is_named():
    ls_values, cex_values = [1e-9, 2e-9, 3e-9], [0.0, 1e-12, 2e-12]
    assert cli.grid_edge(network.Ceiling(5.0, -10.0, 3e-9, 0.0, 1e-9), ls_values, cex_values) == "Ls greatest"
    assert cli.grid_edge(network.Ceiling(5.0, -10.0, 1e-9, 2e-12, 1e-9), ls_values, cex_values) == \
        "Ls least, Cex greatest"
    assert cli.grid_edge(network.Ceiling(5.0, -10.0, 2e-9, 0.0, 1e-9), ls_values, cex_values) is None


# errors

def test_unknown_kit(tmp_path, capsys):
    assert cli.main(["match", "nokit", "--cp", "1f", "--ls", "1n", "--gm", "1m",
                     "--folder", str(tmp_path)]) == 2
    assert "error: unknown kit 'nokit'" in capsys.readouterr().err


def test_empty_pdk_root(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert cli.main(worked_argv(tmp_path / "run")) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "not installed" in error


def test_ngspice_failure(monkeypatch, tmp_path, capsys):
    def failing(*arguments, **options):
        raise SpiceError("ngspice reported 'error' in somewhere")

    monkeypatch.setattr(characterise, "operating_points", failing)
    assert cli.main(["ceiling", "sg13g2", "--current", "3m", "--folder", str(tmp_path)]) == 1
    assert "error: ngspice reported" in capsys.readouterr().err


def test_garbled_number(fixed_sweep, tmp_path, capsys):
    assert cli.main(["match", "sg13g2", "--cp", "23x5", "--ls", "1n", "--gm", "1m",
                     "--folder", str(tmp_path)]) == 2
    assert "argument --cp: not a number: '23x5'" in capsys.readouterr().err
    assert fixed_sweep == []


@pytest.mark.parametrize("argv", [
    ["match", "sg13g2", "--cp", "23x5", "--ls", "1n", "--gm", "1m"],
    ["match", "sg13g2", "--cp", "0", "--ls", "1n", "--gm", "1m"],
    ["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--gm", "1m", "--current", "1m"],
    ["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--current", "1m", "--ct", "100f"],
    ["ceiling", "sg13g2", "--current", "3m", "--cp", "75f,1x0f"],
    ["ceiling", "sg13g2"],
])
def test_bad_arguments(argv, fixed_sweep, tmp_path):
    assert cli.main([*argv, "--folder", str(tmp_path)]) == 2
    assert fixed_sweep == []


@pytest.mark.parametrize("column, value", [("gm_s_per_m", 0.0), ("id_a_per_m", float("nan")),
                                           ("cgs_f_per_m", -1e-9), ("cgd_f_per_m", float("inf"))])
def test_garbled_sweep(column, value, monkeypatch, tmp_path, capsys):
    def garbled(kit_name, folder, *rest, **options):
        sweep = small_sweep(kit_name)
        sweep[column] = [value if index == 1 else figure for index, figure in enumerate(sweep[column])]
        return sweep

    monkeypatch.setattr(characterise, "operating_points", garbled)
    assert cli.main(["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--gm", "12m",
                     "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


@pytest.mark.parametrize("change", [lambda sweep: sweep.pop("cgb_f_per_m"),
                                    lambda sweep: sweep["gm_s_per_m"].pop()], ids=["missing", "short"])
def test_sweep_with_a_missing_value(change, monkeypatch, tmp_path, capsys):
    def broken(kit_name, folder, *rest, **options):
        sweep = small_sweep(kit_name)
        change(sweep)
        return sweep

    monkeypatch.setattr(characterise, "operating_points", broken)
    assert cli.main(["match", "sg13g2", "--cp", "100f", "--ls", "1n", "--gm", "12m",
                     "--folder", str(tmp_path)]) == 1
    assert "error: the sweep" in capsys.readouterr().err


def test_board_without_q(fixed_sweep, monkeypatch, tmp_path, capsys):
    (tmp_path / "benches" / "sg13g2").mkdir(parents=True)
    (tmp_path / "benches" / "sg13g2" / "board.spice").write_text(
        "* board\n.param wire_nh_per_mm=1\n.param wire_ohm_per_mm=0.3\n")
    monkeypatch.setattr(cli, "root", tmp_path)
    assert cli.main(["ceiling", "sg13g2", "--current", "3m", "--folder", str(tmp_path / "run")]) == 1
    assert "sets no board_q" in capsys.readouterr().err


def test_board_with_a_garbled_loss(monkeypatch, tmp_path):
    (tmp_path / "benches" / "sg13g2").mkdir(parents=True)
    (tmp_path / "benches" / "sg13g2" / "board.spice").write_text(
        ".param board_q=30\n.param wire_nh_per_mm=1\n.param wire_ohm_per_mm=0.3x\n")
    monkeypatch.setattr(cli, "root", tmp_path)
    with pytest.raises(sizes.SizesError):
        cli.board("sg13g2")


def test_board_of_each_kit():
    for kit_name in ("sky130", "sg13g2"):
        losses = cli.board(kit_name)
        assert losses["ls_loss"] == pytest.approx(losses["ohm_per_mm"] / (losses["nh_per_mm"] * 1e-9))


# 50 ohm crossings

def rising_fast(cex):
    return 100.0 * cex * math.exp(1.0 - cex)


def rising_slow(cex):
    return rising_fast(4.0 - cex)


@pytest.mark.parametrize("height, peak, below, above", [
    (rising_fast, 1.0, 0.231960, 2.678347),
    (rising_slow, 3.0, 4.0 - 2.678347, 4.0 - 0.231960),
], ids=["steep below", "steep above"])
def test_crossings_on_both_sides(height, peak, below, above):
    found = cli.crossings(height, peak, 0.5)
    assert found["below"] == pytest.approx(below, abs=1e-5)
    assert found["above"] == pytest.approx(above, abs=1e-5)
    assert height(found["below"]) == pytest.approx(50.0, abs=1e-9)
    assert height(found["above"]) == pytest.approx(50.0, abs=1e-9)


def test_crossing_above_only_when_the_curve_starts_over_the_target():
    found = cli.crossings(lambda cex: 60.0 + 10.0 * cex - cex * cex, 5.0, 1.0)
    assert found["below"] is None
    assert found["above"] == pytest.approx(5.0 + math.sqrt(35.0))


def test_peak_just_under_and_just_over_the_target():
    assert cli.crossings(lambda cex: 49.999 - (cex - 1.0) ** 2, 1.0, 1.0) == {"below": None, "above": None}
    found = cli.crossings(lambda cex: 50.001 - (cex - 1.0) ** 2, 1.0, 1.0)
    assert found["below"] == pytest.approx(1.0 - math.sqrt(0.001))
    assert found["above"] == pytest.approx(1.0 + math.sqrt(0.001))


def test_crossing_out_of_reach():
    found = cli.crossings(lambda cex: 60.0 - 1e-9 * cex, 0.0, 1.0, reach=5)
    assert found == {"below": None, "above": None}


def test_crossings_refuse_garbled_input():
    with pytest.raises(ValueError):
        cli.crossings(lambda cex: float("nan"), 1.0, 1.0)
    with pytest.raises(ValueError, match="nan"):
        cli.crossings(lambda cex: float("nan") if 0.0 < cex < 1.0 else rising_fast(cex), 1.0, 0.5)
    with pytest.raises(ValueError):
        cli.crossings(rising_fast, -1.0, 1.0)
    with pytest.raises(ValueError):
        cli.bisect(rising_fast, 0.5, 1.5, 50.0)
