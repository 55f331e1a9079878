import math

import numpy as np
import pytest

from kouzin import noise

FREQUENCY = 2.4e9
W = 2 * math.pi * FREQUENCY
GD0 = 20e-3
CGS = 100e-15

# gamma, delta, c, alpha
HEALTHY = (2.0, 4.0, 0.5, 0.7)
FAINT_GATE_NOISE = (1.0, 0.01, 0.4, 0.8)


def figures(gamma, delta, c, alpha):
    """NFmin (dB), Rn and Yopt of the bare device from Eqs. 2 to 4."""
    fmin = noise.minimum_noise_factor(FREQUENCY, gamma, delta, c, alpha, GD0, CGS)
    zopt = noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS)
    return noise.factor_to_db(fmin), noise.noise_resistance(gamma, alpha, GD0), 1 / zopt


# equations against worked numbers

def test_noise_factor_by_hand():
    # |0.02 - (0.01 + j 0.01)|^2 = 2e-4, times Rn / Gs = 100 / 0.02 = 5000, gives 1.0
    assert noise.noise_factor(1.2, 100.0, 0.01 + 0.01j, 0.02) == pytest.approx(2.2)
    assert noise.noise_factor(1.2, 100.0, 0.01 + 0.01j, 0.01 + 0.01j) == pytest.approx(1.2)


def test_eq2_and_eq4_by_hand():
    # wT = 0.7 * 20 mS / 100 fF = 1.4e11, w / wT = 0.107711, sqrt(2 * 4 * 0.75) = 2.449490
    # Fmin = 1 + 0.894427 * 0.107711 * 2.449490 = 1.235985; Rn = 2 / (0.49 * 20 mS) = 204.082 ohm
    gamma, delta, c, alpha = HEALTHY
    assert noise.minimum_noise_factor(FREQUENCY, gamma, delta, c, alpha, GD0, CGS) == pytest.approx(1.235985, abs=1e-6)
    assert noise.noise_resistance(gamma, alpha, GD0) == pytest.approx(204.082, abs=1e-3)


def test_eq3_by_hand():
    # real 0.7 sqrt(4 / (10 * 0.75)) = 0.511208, imaginary 1 + 0.35 sqrt(0.4) = 1.221359
    # w Cgs (0.511208^2 + 1.221359^2) = 1.507964e-3 * 1.753052 = 2.643537e-3
    gamma, delta, c, alpha = HEALTHY
    zopt = noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS)
    assert zopt == pytest.approx(complex(0.511208, 1.221359) / 2.643537e-3, rel=1e-5)
    shifted = noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS, cex=0.0, ls=1e-9)
    assert shifted == pytest.approx(zopt - 1j * W * 1e-9, rel=1e-12)


def test_eq3_as_printed_misses_fmin_by_one_minus_c_squared():
    # Fmin - 1 = 2 Rn Gopt holds for any two-port with a real correlation-free Gopt; the
    # printed Eq. 3 meets it only with the factor (1 - |c|^2)
    gamma, delta, c, alpha = HEALTHY
    nfmin_db, rn, yopt = figures(*HEALTHY)
    assert noise.db_to_factor(nfmin_db) - 1 == pytest.approx(2 * rn * yopt.real * (1 - c * c), rel=1e-12)


def test_eq5_and_eq6_by_hand():
    # 29 mS * 1.5 nH / 103 fF = 422.33 ohm, w Ls - 1 / (w Ct) at 5.25 GHz = 49.48 - 294.33 ohm
    zin = noise.input_impedance(5.25e9, 29e-3, 103e-15, 1.5e-9)
    assert zin == pytest.approx(complex(422.33, -244.84), abs=0.01)
    assert noise.match_error(zin.conjugate(), zin) == 0
    assert abs(noise.match_error(zin, zin)) == pytest.approx(2 * 244.84, abs=0.02)


def test_cex_leaves_fmin_and_moves_yopt_by_its_susceptance():
    gamma, delta, c, alpha = HEALTHY
    bare = 1 / noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS)
    loaded = 1 / noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS, cex=200e-15)
    assert loaded == pytest.approx(bare - 1j * W * 200e-15, rel=1e-12)


# simultaneous match

def test_eqs_7_to_9_met_by_their_own_solution():
    gamma, delta, c, alpha = HEALTHY
    match = noise.noise_match(FREQUENCY, gamma, delta, c, alpha, GD0, CGS)
    assert match.cex > 0
    zopt = noise.optimum_impedance(FREQUENCY, gamma, delta, c, alpha, CGS, cex=match.cex, ls=match.ls)
    assert zopt == pytest.approx(complex(50.0, W * match.lg), rel=1e-12)
    assert noise.input_impedance(FREQUENCY, alpha * GD0, match.ct, match.ls).real == pytest.approx(50.0, rel=1e-12)
    # eq. 10 would tune the input reactance instead
    zin = noise.input_impedance(FREQUENCY, alpha * GD0, match.ct, match.ls)
    assert zin.imag + W * match.lg_power == pytest.approx(0.0, abs=1e-9)


def test_match_from_figures_equals_the_match_from_coefficients():
    gamma, delta, c, alpha = HEALTHY
    _, _, yopt = figures(*HEALTHY)
    direct = noise.noise_match_from_figures(FREQUENCY, yopt, alpha * GD0, CGS)
    through = noise.noise_match(FREQUENCY, gamma, delta, c, alpha, GD0, CGS)
    assert direct == pytest.approx(through, rel=1e-9)


def test_noise_figure_at_the_match_is_nfmin():
    gamma, delta, c, alpha = HEALTHY
    nfmin_db, rn, yopt = figures(*HEALTHY)
    match = noise.noise_match_from_figures(FREQUENCY, yopt, alpha * GD0, CGS)
    at_match = noise.stage_noise_figure_db(FREQUENCY, nfmin_db, rn, yopt, match.cex, match.ls, match.lg)
    assert at_match == pytest.approx(nfmin_db, abs=1e-9)
    for lg in (0.9 * match.lg, 1.1 * match.lg):
        assert noise.stage_noise_figure_db(FREQUENCY, nfmin_db, rn, yopt, match.cex, match.ls, lg) > nfmin_db + 0.01


def test_match_needing_negative_cex_fails():
    with pytest.raises(ValueError, match="negative|below zero"):
        noise.noise_match(FREQUENCY, 2.0, 4.0, 0.5, 0.7, GD0, 1e-12)
    with pytest.raises(ValueError, match="below zero"):
        noise.noise_match_from_figures(FREQUENCY, 0.005 - 0.01j, 14e-3, CGS)


def test_match_without_solution_fails():
    with pytest.raises(ValueError, match="no solution"):
        noise.noise_match(FREQUENCY, 2.0, 4.0, 0.5, 0.7, GD0, 1e-15, source=1e6)
    with pytest.raises(ValueError, match="between 0 and 1/Rs"):
        noise.noise_match_from_figures(FREQUENCY, 0.03 - 0.01j, 14e-3, CGS)


# inversion

def test_inversion_round_trips_a_well_conditioned_case():
    found = noise.invert_noise_coefficients(FREQUENCY, *figures(*HEALTHY), 0.7, GD0, CGS)
    assert found.reason == ""
    assert found.condition < noise.CONDITION_BOUND
    assert (found.gamma, found.delta, found.c) == pytest.approx(HEALTHY[:3], rel=1e-9)
    assert found.gopt_ratio == pytest.approx(1.0, rel=1e-9)


def test_inversion_reports_an_ill_conditioned_case_unavailable():
    nfmin_db, rn, yopt = figures(*FAINT_GATE_NOISE)
    assert nfmin_db < 0.1
    found = noise.invert_noise_coefficients(FREQUENCY, nfmin_db, rn, yopt, 0.8, GD0, CGS)
    assert (found.gamma, found.delta, found.c) == (None, None, None)
    assert found.condition > noise.CONDITION_BOUND
    assert "condition number" in found.reason
    # the raw solve still round-trips, it is only too sensitive to trust
    assert noise.solve_noise_coefficients(FREQUENCY, nfmin_db, rn, yopt, 0.8, GD0, CGS) == pytest.approx(
        FAINT_GATE_NOISE[:3], rel=1e-6)


def test_condition_bound_just_past_each_side():
    arguments = (FREQUENCY, *figures(*HEALTHY), 0.7, GD0, CGS)
    condition = noise.invert_noise_coefficients(*arguments).condition
    assert noise.invert_noise_coefficients(*arguments, bound=condition * (1 + 1e-6)).gamma is not None
    assert noise.invert_noise_coefficients(*arguments, bound=condition * (1 - 1e-6)).gamma is None
    assert noise.invert_noise_coefficients(*arguments, bound=condition).gamma is None


@pytest.mark.parametrize("case", [HEALTHY, FAINT_GATE_NOISE, (1.2, 2.5, 0.3, 0.9)])
def test_condition_number_against_finite_differences(case):
    gamma, delta, c, alpha = case

    def logs(parameters):
        g, d, k = np.exp(parameters)
        fmin = noise.minimum_noise_factor(FREQUENCY, g, d, k, alpha, GD0, CGS)
        bopt = (1 / noise.optimum_impedance(FREQUENCY, g, d, k, alpha, CGS)).imag
        return np.log([fmin, noise.noise_resistance(g, alpha, GD0), -bopt])

    centre = np.log([gamma, delta, c])
    step = 1e-6
    columns = [(logs(centre + step * unit) - logs(centre - step * unit)) / (2 * step) for unit in np.eye(3)]
    expected = np.linalg.cond(np.array(columns).T)
    assert noise.inversion_condition(FREQUENCY, gamma, delta, c, alpha, GD0, CGS) == pytest.approx(expected, rel=1e-4)


def test_inversion_with_bopt_on_the_far_side_is_unavailable():
    # Bopt above -w Cgs asks for a negative c under Eq. 3
    nfmin_db, rn, _ = figures(*HEALTHY)
    found = noise.invert_noise_coefficients(FREQUENCY, nfmin_db, rn, 7e-4 - 0.9j * W * CGS, 0.7, GD0, CGS)
    assert found.gamma is None and "no physical solution" in found.reason


@pytest.mark.parametrize("nfmin_db, rn, yopt", [
    (float("nan"), 200.0, 7e-4 - 2e-3j),
    (-0.1, 200.0, 7e-4 - 2e-3j),
    (0.9, -200.0, 7e-4 - 2e-3j),
    (0.9, 0.0, 7e-4 - 2e-3j),
    (0.9, 200.0, complex(float("nan"), -2e-3)),
    (0.9, 200.0, "open"),
    ("0.9 dB", 200.0, 7e-4 - 2e-3j),
])
def test_inversion_refuses_garbled_figures(nfmin_db, rn, yopt):
    with pytest.raises(ValueError):
        noise.invert_noise_coefficients(FREQUENCY, nfmin_db, rn, yopt, 0.7, GD0, CGS)


@pytest.mark.parametrize("call", [
    lambda: noise.minimum_noise_factor(FREQUENCY, 2.0, 4.0, 0.5, 0.7, GD0, 0.0),
    lambda: noise.minimum_noise_factor(FREQUENCY, 2.0, 4.0, 1.0, 0.7, GD0, CGS),
    lambda: noise.minimum_noise_factor(FREQUENCY, float("nan"), 4.0, 0.5, 0.7, GD0, CGS),
    lambda: noise.optimum_impedance(FREQUENCY, 2.0, 4.0, 0.5, 0.7, -CGS),
    lambda: noise.optimum_impedance(FREQUENCY, 2.0, 4.0, 0.5, 0.7, CGS, cex=-1e-15),
    lambda: noise.noise_resistance(2.0, 0.7, 0.0),
    lambda: noise.input_impedance(FREQUENCY, 14e-3, 0.0, 1e-9),
    lambda: noise.noise_factor(0.9, 100.0, 0.01, 0.02),
    lambda: noise.noise_factor(1.2, 100.0, 0.01, 0.0),
    lambda: noise.noise_match(FREQUENCY, 2.0, 4.0, 0.5, 0.7, GD0, float("nan")),
    lambda: noise.stage_noise_figure_db(FREQUENCY, 0.9, 200.0, 7e-4 - 2e-3j, float("nan"), 1e-9, 5e-9),
])
def test_equations_refuse_garbled_inputs(call):
    with pytest.raises(ValueError):
        call()
