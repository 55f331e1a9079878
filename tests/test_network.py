import math
from dataclasses import replace

import numpy as np
import pytest

from kouzin import network, spice
from kouzin.network import Network

# worked case: f0 and Cp as in the 5 GHz paper, section 3.2, with gm and Ct of the
# SG13G2 device (tests/cases/worked_case.toml) and an Ls chosen here
FREQUENCY = 5.25e9
W = 2 * math.pi * FREQUENCY
CP = 235e-15
LS = 1.5e-9
GM = 29e-3
CT = 103e-15

LS_GRID = np.linspace(0.1e-9, 4e-9, 40)
CEX_GRID = np.concatenate([[0.0], np.geomspace(1e-15, 4e-12, 80)])


def worked():
    return Network(FREQUENCY, GM, CT, CP)


def board(**changes):
    values = dict(frequency=FREQUENCY, gm=GM, cgs=CT, cp=CP, gp=0.45e-3, cgd=25e-15, gds=2e-3,
                  rl=400.0, lg_q=30.0, ls_loss=3e8, cout=40e-15)
    values.update(changes)
    return Network(**values)


def nodal_stage(net, ls, cex, lg):
    """S11 and S21 from a plain nodal solve of the same circuit, as an independent check."""
    source = 50 + 1j * W * lg + W * lg / net.lg_q
    ct = net.cgs + cex
    ls_admittance = 1 / (1j * W * ls + net.ls_loss * ls)
    load = 1 / net.rl + 1 / 50 + 1j * W * net.cout
    matrix = np.array([
        [1 / source + net.gp + 1j * W * (net.cp + net.cgd + ct), -1j * W * ct, 0],
        [-1j * W * ct - net.gm, 1j * W * ct + ls_admittance + net.gm + net.gds, 0],
        [net.gm - 1j * W * net.cgd, -net.gm - net.gds, load],
    ])
    gate, _, out = np.linalg.solve(matrix, np.array([1 / source, 0, 0]))
    zin = source / (1 - gate) - 50
    return (zin - 50) / (zin + 50), 2 * out


# paper equations against worked numbers

def test_branch_by_hand():
    # Req = 29 mS * 1.5 nH / 103 fF = 422.33 ohm
    # 1/C1 = 1/103 fF - w^2 Ls = 9.7087e12 - 1.6322e12 = 8.0765e12, C1 = 123.82 fF
    # series reactance -1/(w C1) = -244.84 ohm, so the ratio is 422.33 / 244.84 = 1.725
    branch = network.paper_branch(FREQUENCY, GM, CT, LS)
    assert branch.req == pytest.approx(422.33, abs=0.01)
    assert branch.c1 == pytest.approx(123.82e-15, rel=1e-4)
    assert branch.impedance == pytest.approx(complex(422.33, -244.84), abs=0.01)
    assert branch.validity == pytest.approx(1.725, abs=1e-3)


def test_parallel_form_against_the_exact_conversion():
    # 10 ohm in series with -100 ohm: exact parallel R is 10 (1 + 100) = 1010 ohm, Eq. 5 gives 1000
    c1 = 1 / (W * 100)
    conversion = network.paper_parallel_form(FREQUENCY, 10.0, c1)
    assert conversion.resistance == pytest.approx(1000.0)
    assert conversion.validity == pytest.approx(0.1)
    assert 1010 / conversion.resistance - 1 == pytest.approx(conversion.validity ** 2)


def test_series_form_by_hand():
    # 1000 ohm parallel with -100 ohm: Eq. 3 gives 100^2 / 1000 = 10 ohm, ratio 100 / 1000
    conversion = network.paper_series_form(FREQUENCY, 1000.0, 1 / (W * 100))
    assert conversion.resistance == pytest.approx(10.0)
    assert conversion.validity == pytest.approx(0.1)


@pytest.mark.parametrize("ct", [60e-15, 103e-15, 381e-15, 900e-15])
def test_eq7_and_eq10_are_one_expression(ct):
    cgs = 50e-15
    eq7 = network.paper_real_part(FREQUENCY, GM, ct, LS, CP)
    eq10 = network.paper_real_part_against_cex(FREQUENCY, GM, cgs, ct - cgs, LS, CP)
    assert eq10.value == pytest.approx(eq7.value, rel=1e-12)
    assert eq10.validity == pytest.approx(eq7.validity, rel=1e-12)


def test_eq10_takes_an_array_of_cex():
    cex = np.array([0.0, 100e-15, 278.2e-15])
    values = network.paper_real_part_against_cex(FREQUENCY, GM, CT, cex, LS, CP)
    single = [network.paper_real_part_against_cex(FREQUENCY, GM, CT, one, LS, CP).value for one in cex]
    assert values.value == pytest.approx(single, rel=1e-12)


def test_paper_peak_by_hand():
    # b = 1 - w^2 * 1.5 nH * 235 fF = 0.61643, a / b = 381.2 fF, peak gm Ls / (4 a b) = 75.07 ohm
    a, b = network.paper_coefficients(FREQUENCY, LS, CP)
    assert b == pytest.approx(0.61643, abs=1e-5)
    peak = network.paper_peak(FREQUENCY, GM, LS, CP)
    assert peak.ct == pytest.approx(381.2e-15, rel=1e-3)
    assert peak.real_part == pytest.approx(75.07, abs=0.01)
    assert peak.real_part == pytest.approx(
        network.paper_real_part_against_cex(FREQUENCY, GM, CT, peak.ct - CT, LS, CP).value, rel=1e-12)


def test_no_paper_peak_beyond_resonance():
    with pytest.raises(ValueError, match="no peak"):
        network.paper_peak(FREQUENCY, GM, 10e-9, CP)


def test_eq13_by_hand_and_eq12_tuned():
    # C3 = C1 + Cp = 123.82 + 235 = 358.82 fF, Lg = 1 / (w^2 C3) = 2.5612 nH
    lg = network.paper_gate_inductance(FREQUENCY, GM, CT, LS, CP)
    assert lg.value == pytest.approx(2.5612e-9, rel=1e-4)
    assert lg.validity == pytest.approx(1.725, abs=1e-3)
    zin = network.paper_input_impedance(FREQUENCY, GM, CT, LS, CP, lg.value)
    assert zin.value.real == pytest.approx(50.287, abs=1e-3)
    assert abs(zin.value.imag) < 1e-9


# worked case of the architecture

def test_worked_case_eq10_against_the_exact_network():
    eq10 = network.paper_real_part_against_cex(FREQUENCY, GM, CT, 0.0, LS, CP)
    exact = network.exact_real_part(worked(), LS, 0.0)
    assert eq10.value == pytest.approx(50.3, abs=0.05)
    assert exact == pytest.approx(22.1, abs=0.05)
    assert eq10.validity > 1


def test_worked_case_exact_network_by_hand():
    # Z' = 422.33 - j 244.84, Y' = 1.7724e-3 + j 1.0275e-3 S, plus j w Cp = j 7.7520e-3 S
    # Zpad = 1 / (1.7724e-3 + j 8.7795e-3) = 22.09 - j 109.44 ohm
    zpad = network.exact_input_impedance(worked(), LS, 0.0)
    assert zpad == pytest.approx(complex(22.09, -109.44), abs=0.01)


def test_worked_case_exact_peak_is_not_at_a_over_b():
    peak = network.exact_peak(worked(), LS)
    assert peak.ct == pytest.approx(667e-15, rel=0.01)
    assert peak.cex == pytest.approx(peak.ct - CT)
    assert peak.real_part == pytest.approx(54.6, abs=0.05)
    paper = network.paper_peak(FREQUENCY, GM, LS, CP)
    assert paper.ct == pytest.approx(381e-15, rel=0.01)
    assert abs(peak.ct - paper.ct) > 250e-15


def test_worked_case_eq13_leaves_reactance():
    lg = network.paper_gate_inductance(FREQUENCY, GM, CT, LS, CP).value
    point = network.stage_point(worked(), LS, 0.0, lg)
    assert point.zin.imag == pytest.approx(-25.0, abs=0.05)
    assert network.to_db(point.s11) == pytest.approx(-6.2, abs=0.05)


def test_exact_peak_against_a_dense_sweep():
    net = board()
    peak = network.exact_peak(net, 1.2e-9)
    ct = np.geomspace(net.cgs, 20e-12, 200001)
    real = network.exact_real_part(net, 1.2e-9, ct - net.cgs)
    assert peak.real_part >= real.max() - 1e-9
    assert peak.ct == pytest.approx(ct[np.argmax(real)], rel=1e-3)


def test_exact_peak_beyond_the_range_fails():
    with pytest.raises(ValueError, match="beyond"):
        network.exact_peak(worked(), LS, ct_max=500e-15)


# stage against a nodal solve

@pytest.mark.parametrize("net", [worked(), board()], ids=["ideal", "board"])
def test_stage_against_a_nodal_solve(net):
    lg = 2.2e-9
    point = network.stage_point(net, LS, 150e-15, lg)
    s11, s21 = nodal_stage(net, LS, 150e-15, lg)
    assert point.s11 == pytest.approx(s11, rel=1e-10)
    assert point.s21 == pytest.approx(s21, rel=1e-10)


def test_branch_of_eq1_inside_the_exact_network():
    # with no Cp loading it out, Z' of the exact network is Eq. 1 exactly
    z = network._branch(worked(), LS, 0.0)[0]
    assert complex(z) == pytest.approx(network.paper_branch(FREQUENCY, GM, CT, LS).impedance, rel=1e-12)



# series gate and source resistance

def test_source_resistance_by_hand():
    # Z' = 1/(j w Ct) + (1 + gm/(j w Ct)) (Rs + j w Ls): real gm Ls / Ct + Rs = 422.33 + 5,
    # imaginary w Ls - 1/(w Ct) - gm Rs/(w Ct) = 49.48 - 294.32 - 42.68 = -287.52 ohm
    # Y' = 1.61087e-3 + j 1.08384e-3 S, plus j w Cp = j 7.75188e-3 S, Zpad = 19.97 - j 109.54 ohm
    net = replace(worked(), source_resistance=5.0)
    branch = network._branch(net, LS, 0.0)[0]
    assert complex(branch) == pytest.approx(complex(427.33, -287.52), abs=0.01)
    assert network.exact_input_impedance(net, LS, 0.0) == pytest.approx(complex(19.97, -109.54), abs=0.01)


def test_gate_resistance_by_hand():
    # Z' + Rg = 432.33 - j 244.84, 1 / that = 1.75134e-3 + j 0.99184e-3 S,
    # plus j w Cp = j 7.75188e-3 S, Zpad = 22.02 - j 109.96 ohm
    net = replace(worked(), gate_resistance=10.0)
    assert network.exact_input_impedance(net, LS, 0.0) == pytest.approx(complex(22.02, -109.96), abs=0.01)


def resistive_nodal_stage(net, ls, cex, lg):
    """S11 and S21 of a network with a coupling capacitor, RG, Cgb, cs, the gate and source
    resistances and the drain held at AC ground, from a plain nodal solve."""
    source = 50 + 1j * W * lg + W * lg / net.lg_q
    ct = net.cgs + cex
    ycc, yct, yrg, yrs = 1j * W * net.cc, 1j * W * ct, 1 / net.gate_resistance, 1 / net.source_resistance
    yls = 1 / (1j * W * ls + net.ls_loss * ls) + 1j * W * net.cs + net.gs
    load = 1 / net.rl + 1 / 50 + 1j * W * net.cout

    # nodes: pad, CC's gate plate, gate, inner source, source pad, out
    matrix = np.zeros((6, 6), dtype=complex)
    matrix[0, :2] = [1 / source + net.gp + 1j * W * net.cp + net.supply_y + ycc, -ycc]
    matrix[1, :3] = [-ycc, ycc + yrg, -yrg]
    matrix[2, 1:4] = [-yrg, yrg + yct + 1j * W * (net.cgd + net.cgb) + net.gate_g, -yct]
    matrix[3, 2:5] = [-yct - net.gm, yct + net.gm + net.gds + net.gmb + yrs, -yrs]
    matrix[4, 3:5] = [-yrs, yrs + yls]
    matrix[5, 2:4] = [net.gm - 1j * W * net.cgd, -net.gm - net.gds - net.gmb]
    matrix[5, 5] = load
    voltages = np.linalg.solve(matrix, np.array([1 / source, 0, 0, 0, 0, 0]))
    zin = source / (1 - voltages[0]) - 50
    return (zin - 50) / (zin + 50), 2 * voltages[5]


def resistive_board():
    return board(cc=2e-12, gate_g=1e-4, cgb=20e-15, cs=60e-15, gate_resistance=12.0, source_resistance=1.5)


def test_series_resistances_against_a_nodal_solve():
    net = resistive_board()
    lg = 2.2e-9
    point = network.stage_point(net, LS, 150e-15, lg)
    s11, s21 = resistive_nodal_stage(net, LS, 150e-15, lg)
    assert point.s11 == pytest.approx(s11, rel=1e-10)
    assert point.s21 == pytest.approx(s21, rel=1e-10)


@pytest.mark.parametrize("supply", [complex(-0.28e-3, 0.17e-3), complex(0.4e-3, -0.2e-3)])
def test_body_and_supply_against_a_nodal_solve(supply):
    net = replace(resistive_board(), gmb=5e-3, supply_y=supply)
    lg = 2.2e-9
    point = network.stage_point(net, LS, 150e-15, lg)
    s11, s21 = resistive_nodal_stage(net, LS, 150e-15, lg)
    assert point.s11 == pytest.approx(s11, rel=1e-10)
    assert point.s21 == pytest.approx(s21, rel=1e-10)


def test_source_conductance_against_a_nodal_solve_and_ngspice(tmp_path):
    net = replace(resistive_board(), gs=0.5e-3)
    point = network.stage_point(net, LS, 150e-15, 2.2e-9)
    s11, s21 = resistive_nodal_stage(net, LS, 150e-15, 2.2e-9)
    assert point.s11 == pytest.approx(s11, rel=1e-10) and point.s21 == pytest.approx(s21, rel=1e-10)
    assert point.zpad != network.stage_point(resistive_board(), LS, 150e-15, 2.2e-9).zpad
    drained = replace(net, drain_y=complex(30e-3, 1.5e-3))
    found = network.compare_with_ngspice(drained, LS, 150e-15, network.exact_gate_inductance(drained, LS, 150e-15),
                                         tmp_path)
    assert found.agrees, found


def test_body_and_supply_move_the_stage():
    net = resistive_board()
    base = network.stage_point(net, LS, 150e-15, 2.2e-9)
    body = network.stage_point(replace(net, gmb=5e-3), LS, 150e-15, 2.2e-9)
    supply = network.stage_point(replace(net, supply_y=complex(-0.28e-3, 0)), LS, 150e-15, 2.2e-9)
    assert abs(body.s21) < abs(base.s21)
    assert supply.zpad.real < base.zpad.real


def test_supply_admittance_adds_at_the_pad():
    net = resistive_board()
    supply = complex(-0.28e-3, 0.17e-3)
    plain = network.exact_input_impedance(net, LS, 150e-15)
    added = network.exact_input_impedance(replace(net, supply_y=supply), LS, 150e-15)
    assert added == pytest.approx(1 / (1 / plain + supply), rel=1e-12)


@pytest.mark.parametrize("supply", [complex(-0.28e-3, 0.17e-3), complex(-0.28e-3, -0.17e-3)])
def test_body_and_supply_with_a_drain_node_against_ngspice(tmp_path, supply):
    net = replace(resistive_board(), drain_y=complex(30e-3, 1.5e-3), gmb=5e-3, supply_y=supply)
    lg = network.exact_gate_inductance(net, LS, 150e-15)
    found = network.compare_with_ngspice(net, LS, 150e-15, lg, tmp_path)
    assert found.agrees, found


@pytest.mark.parametrize("change", [dict(gmb=-1e-3), dict(gmb=math.nan), dict(gs=-1e-3), dict(supply_y=complex(math.inf, 0)),
                                    dict(supply_y=complex(0, math.nan))])
def test_garbled_body_or_supply_fails(change):
    with pytest.raises(ValueError):
        replace(resistive_board(), **change)


def test_series_resistances_with_a_drain_node_against_ngspice(tmp_path):
    net = replace(resistive_board(), drain_y=complex(30e-3, 1.5e-3))
    lg = network.exact_gate_inductance(net, LS, 150e-15)
    deck = network.spice_deck(net, LS, 150e-15, lg)
    assert "\nrgw gate gi 12\n" in deck and "\nrsw si s 1.5\n" in deck
    comparison = network.compare_with_ngspice(net, LS, 150e-15, lg, tmp_path)
    assert comparison.agrees, comparison
    assert abs(comparison.s21_difference) <= 0.01 and abs(comparison.s11_difference) <= 0.05


def test_series_resistances_move_the_match():
    net = resistive_board()
    plain = replace(net, gate_resistance=0.0, source_resistance=0.0)
    assert abs(network.exact_real_part(net, LS, 150e-15) - network.exact_real_part(plain, LS, 150e-15)) > 0.3

    # with both at zero the deck is the one without them
    without = board(cc=2e-12, gate_g=1e-4, cgb=20e-15, cs=60e-15)
    assert network.spice_deck(plain, LS, 150e-15, 2e-9) == network.spice_deck(without, LS, 150e-15, 2e-9)
    assert "rgw" not in network.spice_deck(plain, LS, 150e-15, 2e-9)


@pytest.mark.parametrize("change", [
    dict(gate_resistance=-1.0), dict(gate_resistance=float("nan")), dict(source_resistance=float("inf")),
    dict(source_resistance="low"),
])
def test_network_refuses_garbled_resistances(change):
    with pytest.raises(ValueError):
        board(**change)


# lg from im(zin) = 0

@pytest.mark.parametrize("net", [worked(), board()], ids=["ideal", "board"])
@pytest.mark.parametrize("cex", [0.0, 300e-15, 800e-15])
def test_gate_inductance_cancels_the_reactance(net, cex):
    lg = network.exact_gate_inductance(net, LS, cex)
    zin = network.stage_point(net, LS, cex, lg).zin
    assert abs(zin.imag) <= 1e-6 * abs(zin)


def test_no_gate_inductance_for_an_inductive_pad():
    with pytest.raises(ValueError, match="not capacitive"):
        network.exact_gate_inductance(worked(), 3e-9, 5e-12)


# peak picking

def test_greatest_in_both_orders():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    heights = [1.0, 3.0, 7.0, 4.0, 2.0]
    assert network.greatest(values, heights)[:2] == (3.0, 7.0)
    assert network.greatest(values[::-1], heights[::-1])[:2] == (3.0, 7.0)


def test_greatest_of_two_unequal_peaks_in_both_orders():
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    first_higher = [0.0, 5.0, 1.0, 0.0, 1.0, 4.9, 0.0]
    second_higher = [0.0, 4.9, 1.0, 0.0, 1.0, 5.0, 0.0]
    assert network.greatest(values, first_higher)[0] == 2.0
    assert network.greatest(values[::-1], first_higher[::-1])[0] == 2.0
    assert network.greatest(values, second_higher)[0] == 6.0
    assert network.greatest(values[::-1], second_higher[::-1])[0] == 6.0


@pytest.mark.parametrize("values, heights", [
    ([1.0, 2.0], [1.0, float("nan")]),
    ([1.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([], []),
    ([1.0, "two"], [1.0, 2.0]),
])
def test_greatest_refuses_garbled_curves(values, heights):
    with pytest.raises(ValueError):
        network.greatest(values, heights)


# gain ceiling

def test_ceiling_meets_s11_and_beats_its_grid():
    net = board()
    ceiling = network.gain_ceiling(net, LS_GRID, CEX_GRID)
    assert ceiling.s11_db <= -10.0
    s11_db, s21_db = network.stage_db(net, ceiling.ls, ceiling.cex, ceiling.lg)
    assert (s11_db, s21_db) == pytest.approx((ceiling.s11_db, ceiling.s21_db), abs=1e-9)
    assert ceiling.lg == pytest.approx(network.exact_gate_inductance(net, ceiling.ls, ceiling.cex), rel=1e-12)

    # brute force over the same grid
    best = -math.inf
    for ls in LS_GRID:
        for cex in CEX_GRID:
            try:
                lg = network.exact_gate_inductance(net, ls, cex)
            except ValueError:
                continue
            s11_db, s21_db = network.stage_db(net, ls, cex, lg)
            if s11_db <= -10.0:
                best = max(best, s21_db)
    assert ceiling.s21_db >= best
    assert ceiling.s21_db - best < 0.5


def test_ceiling_with_grids_in_both_orders():
    net = board()
    forward = network.gain_ceiling(net, LS_GRID, CEX_GRID)
    backward = network.gain_ceiling(net, LS_GRID[::-1], CEX_GRID[::-1])
    assert backward == forward


def test_ceiling_just_past_the_s11_limit():
    net = board()
    found = network.gain_ceiling(net, LS_GRID, CEX_GRID, refinements=0)
    tighter = network.gain_ceiling(net, LS_GRID, CEX_GRID, s11_limit_db=found.s11_db - 0.01, refinements=0)
    assert tighter.s11_db <= found.s11_db - 0.01
    assert (tighter.ls, tighter.cex) != (found.ls, found.cex)
    assert tighter.s21_db < found.s21_db
    same = network.gain_ceiling(net, LS_GRID, CEX_GRID, s11_limit_db=found.s11_db, refinements=0)
    assert same == found


def test_ceiling_without_a_match_fails():
    with pytest.raises(network.NoMatch):
        network.gain_ceiling(board(), LS_GRID, CEX_GRID, s11_limit_db=-300.0)


def test_ceiling_curve_against_cp():
    curve = network.ceiling_curve(board(), [75e-15, 100e-15, 235e-15], LS_GRID, CEX_GRID)
    assert [cp for cp, _ in curve] == [75e-15, 100e-15, 235e-15]
    gains = [found.s21_db for _, found in curve]
    assert gains[0] > gains[1] > gains[2]
    assert all(found.s11_db <= -10.0 for _, found in curve)


def test_ceiling_curve_marks_no_match():
    curve = network.ceiling_curve(board(), [100e-15], LS_GRID, CEX_GRID, s11_limit_db=-300.0)
    assert curve == [(100e-15, None)]


# garbled inputs

@pytest.mark.parametrize("change", [
    dict(cp=0.0), dict(cp=-1e-15), dict(cgs=0.0), dict(cgs=float("nan")), dict(gm=float("nan")),
    dict(frequency=0.0), dict(cgd=-1e-15), dict(cout=float("nan")), dict(rl=0.0), dict(lg_q=-30.0),
    dict(gm="fast"), dict(cp=None), dict(ls_loss=float("inf")),
])
def test_network_refuses_garbled_figures(change):
    with pytest.raises(ValueError):
        board(**change)


@pytest.mark.parametrize("call", [
    lambda: network.paper_branch(FREQUENCY, GM, 0.0, LS),
    lambda: network.paper_branch(FREQUENCY, GM, -CT, LS),
    lambda: network.paper_real_part(FREQUENCY, GM, CT, LS, float("nan")),
    lambda: network.paper_real_part_against_cex(FREQUENCY, GM, CT, [0.0, float("nan")], LS, CP),
    lambda: network.paper_real_part_against_cex(FREQUENCY, GM, CT, -1e-15, LS, CP),
    lambda: network.paper_gate_inductance(FREQUENCY, GM, CT, LS, 0.0),
    lambda: network.paper_peak(float("nan"), GM, LS, CP),
    lambda: network.exact_real_part(worked(), LS, [0.0, -1e-15]),
    lambda: network.exact_input_impedance(worked(), 0.0, 0.0),
    lambda: network.exact_gate_inductance(worked(), LS, float("nan")),
    lambda: network.stage_point(worked(), LS, 0.0, -1e-9),
    lambda: network.gain_ceiling(board(), [], CEX_GRID),
    lambda: network.gain_ceiling(board(), [0.0, 1e-9], CEX_GRID),
    lambda: network.ceiling_curve(board(), [0.0], LS_GRID, CEX_GRID),
])
def test_equations_refuse_garbled_inputs(call):
    with pytest.raises(ValueError):
        call()


# comparison with ngspice

@pytest.fixture(scope="module")
def near_ceiling():
    net = board()
    return net, network.gain_ceiling(net, LS_GRID, CEX_GRID)


@pytest.fixture(scope="module")
def spice_near_ceiling(near_ceiling, tmp_path_factory):
    net, point = near_ceiling
    return network.spice_db(net, point.ls, point.cex, point.lg, tmp_path_factory.mktemp("ceiling"))


def test_deck_holds_every_element(near_ceiling):
    net, point = near_ceiling
    deck = network.spice_deck(net, point.ls, point.cex, point.lg)
    names = [line.split()[0] for line in deck.splitlines()[1:] if line and not line.startswith((".", "*", "let", "echo", "sp "))]
    assert names == ["vp1", "llg", "rlg", "cp", "rgp", "ct", "lls", "rls", "gm", "ggds",
                     "ccgd", "vcgd", "fcgd", "rl", "cout", "vp2"]
    ideal = network.spice_deck(worked(), LS, 0.0, 2.5e-9)
    assert "rlg" not in ideal and "ggds" not in ideal and "ccgd" not in ideal and "\nrl " not in ideal


def test_ngspice_agrees_near_the_ceiling(near_ceiling, spice_near_ceiling):
    net, point = near_ceiling
    comparison = network.compare(network.stage_db(net, point.ls, point.cex, point.lg), spice_near_ceiling)
    assert comparison.agrees, comparison
    assert abs(comparison.s21_difference) <= 0.2
    assert abs(comparison.s11_difference) <= 0.5


def test_ngspice_agrees_on_the_ideal_worked_case(tmp_path):
    lg = network.exact_gate_inductance(worked(), LS, 564e-15)
    comparison = network.compare_with_ngspice(worked(), LS, 564e-15, lg, tmp_path)
    assert comparison.agrees, comparison


def test_ngspice_disagrees_with_gm_doubled_in_python(near_ceiling, spice_near_ceiling):
    net, point = near_ceiling
    doubled = replace(net, gm=2 * net.gm)
    comparison = network.compare(network.stage_db(doubled, point.ls, point.cex, point.lg), spice_near_ceiling)
    assert not comparison.agrees
    assert abs(comparison.s21_difference) > 0.2


def test_compare_with_ngspice_takes_a_separate_spice_network(near_ceiling, tmp_path):
    net, point = near_ceiling
    doubled = replace(net, gm=2 * net.gm)
    comparison = network.compare_with_ngspice(doubled, point.ls, point.cex, point.lg, tmp_path, spice_network=net)
    assert not comparison.agrees


@pytest.mark.parametrize("s11_offset, s21_offset, agrees", [
    (0.0, 0.19, True), (0.0, 0.21, False), (0.0, -0.21, False),
    (0.49, 0.0, True), (0.51, 0.0, False), (-0.51, 0.0, False),
])
def test_tolerances_just_past_each_side(near_ceiling, spice_near_ceiling, s11_offset, s21_offset, agrees):
    spice_s11, spice_s21 = spice_near_ceiling
    assert network.compare((spice_s11 + s11_offset, spice_s21 + s21_offset), spice_near_ceiling).agrees is agrees


@pytest.mark.parametrize("pair", [(float("nan"), 1.0), (1.0, "high"), (None, 1.0)])
def test_compare_refuses_garbled_values(pair):
    with pytest.raises(ValueError):
        network.compare(pair, (1.0, 1.0))


@pytest.mark.parametrize("output", [
    "s11_db = -12.5\n",
    "s11_db = -12.5\ns21_db = 3.1\ns21_db = 3.2\n",
    "s11_db = -12.5\ns21_db = nan-ish\n",
])
def test_garbled_ngspice_output_fails(monkeypatch, tmp_path, output):
    monkeypatch.setattr(spice, "run", lambda deck, folder, kit: output)
    with pytest.raises(spice.SpiceError):
        network.spice_db(worked(), LS, 0.0, 2.5e-9, tmp_path)


def test_ngspice_agrees_with_source_capacitance_and_coupling(tmp_path):
    net = board(cs=80e-15, cc=2e-12)
    lg = network.exact_gate_inductance(net, 1e-9, 50e-15)
    comparison = network.compare_with_ngspice(net, 1e-9, 50e-15, lg, tmp_path)
    assert comparison.agrees, comparison
    assert abs(comparison.s21_difference) < 0.01


def test_coupling_and_source_capacitance_move_the_pad():
    plain = network.exact_input_impedance(board(), 1e-9, 50e-15)
    coupled = network.exact_input_impedance(board(cc=2e-12), 1e-9, 50e-15)
    loaded = network.exact_input_impedance(board(cs=80e-15), 1e-9, 50e-15)
    assert abs(coupled - plain) > 1.0
    assert abs(loaded - plain) > 0.1
    assert network.exact_input_impedance(board(cc=math.inf), 1e-9, 50e-15) == plain


def test_drain_node_agrees_with_ngspice(tmp_path):
    net = board(cs=80e-15, cc=2e-12, gate_g=50e-6, cgb=40e-15,
                drain_y=complex(33e-3, 2 * math.pi * FREQUENCY * 150e-15))
    lg = network.exact_gate_inductance(net, 1e-9, 50e-15)
    comparison = network.compare_with_ngspice(net, 1e-9, 50e-15, lg, tmp_path)
    assert comparison.agrees, comparison
    assert abs(comparison.s21_difference) < 0.01 and abs(comparison.s11_difference) < 0.01


def test_a_stiff_drain_node_is_the_grounded_drain():
    plain = network.exact_input_impedance(board(cs=80e-15), 1e-9, 50e-15)
    stiff = network.exact_input_impedance(board(cs=80e-15, drain_y=complex(1e6, 0)), 1e-9, 50e-15)
    assert abs(stiff - plain) < 1e-3 * abs(plain)


@pytest.mark.parametrize("drain", [complex(0, 1e-3), complex(-1e-3, 0), complex(1e-3, -1e-3), complex(math.nan, 0)])
def test_garbled_drain_node_fails(drain):
    with pytest.raises(ValueError):
        board(drain_y=drain)
