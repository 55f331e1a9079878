import math
from typing import NamedTuple

import numpy as np

CONDITION_BOUND = 100.0


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _nonnegative(name, value):
    value = _number(name, value)
    if not value >= 0:
        raise ValueError(f"{name} must be zero or more, got {value!r}")
    return value


def _admittance(name, value):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a complex number: {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def _coefficients(gamma, delta, c, alpha):
    gamma, delta, alpha = _positive("gamma", gamma), _positive("delta", delta), _positive("alpha", alpha)
    c = _nonnegative("c", c)
    if not c < 1:
        raise ValueError(f"|c| must be below 1, got {c!r}")
    return gamma, delta, c, alpha


def omega(frequency):
    return 2 * math.pi * _positive("frequency", frequency)


def factor_to_db(factor):
    return 10 * math.log10(_number("noise factor", factor))


def db_to_factor(figure_db):
    return 10 ** (_number("noise figure", figure_db) / 10)


def noise_factor(fmin, rn, yopt, ys):
    """F = Fmin + (Rn / Gs) |Ys - Yopt|^2, the two-port form behind the sub-mA paper, section II, Eq. 1.

    Eq. 1 itself is not coded, because as printed its last term adds Rs^2 to s Lg^2.
    """
    fmin, rn = _number("fmin", fmin), _nonnegative("rn", rn)
    if fmin < 1:
        raise ValueError(f"fmin {fmin!r} is below 1")
    yopt, ys = _admittance("yopt", yopt), _admittance("ys", ys)
    if not ys.real > 0:
        raise ValueError(f"the source conductance must be positive, got {ys.real!r}")
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


def minimum_noise_factor(frequency, gamma, delta, c, alpha, gd0, cgs):
    """Fmin of the sub-mA paper, section II, Eq. 2, with wT = alpha gd0 / Cgs."""
    gamma, delta, c, alpha = _coefficients(gamma, delta, c, alpha)
    transit = alpha * _positive("gd0", gd0) / _positive("cgs", cgs)
    return 1 + 2 / math.sqrt(5) * omega(frequency) / transit * math.sqrt(gamma * delta * (1 - c * c))


def noise_resistance(gamma, alpha, gd0):
    """Rn = gamma / (alpha gm) with gm = alpha gd0, the sub-mA paper, section II, Eq. 4 (ohm)."""
    alpha = _positive("alpha", alpha)
    return _positive("gamma", gamma) / (alpha * alpha * _positive("gd0", gd0))


def _optimum_parts(gamma, delta, c, alpha, ratio):
    # Eq. 3 as printed divides the real part by sqrt(1 - |c|^2). Fmin = 1 + 2 Rn Gopt, which
    # Eqs. 2 and 4 meet, needs it as a factor instead, so the inversion leaves Gopt out.
    real = alpha * math.sqrt(delta / (5 * gamma * (1 - c * c)))
    imaginary = ratio + alpha * c * math.sqrt(delta / (5 * gamma))
    return real, imaginary


def optimum_impedance(frequency, gamma, delta, c, alpha, cgs, cex=0.0, ls=0.0):
    """Zopt of the sub-mA paper, section II, Eq. 3, as the paper prints it (complex, ohm)."""
    gamma, delta, c, alpha = _coefficients(gamma, delta, c, alpha)
    w, cgs = omega(frequency), _positive("cgs", cgs)
    ratio = (cgs + _nonnegative("cex", cex)) / cgs
    real, imaginary = _optimum_parts(gamma, delta, c, alpha, ratio)
    return complex(real, imaginary) / (w * cgs * (real * real + imaginary * imaginary)) - 1j * w * _nonnegative("ls", ls)


def input_impedance(frequency, gm, ct, ls):
    """Zin = s Ls + 1/(s Ct) + gm Ls / Ct, the sub-mA paper, section II, Eq. 5 (complex, ohm)."""
    w = omega(frequency)
    gm, ct, ls = _positive("gm", gm), _positive("ct", ct), _positive("ls", ls)
    return complex(gm * ls / ct, w * ls - 1 / (w * ct))


def match_error(zopt, zin):
    """Zopt - Zin*, zero at the simultaneous match of the sub-mA paper, section II, Eq. 6 (ohm)."""
    return _admittance("zopt", zopt) - _admittance("zin", zin).conjugate()


class Match(NamedTuple):
    ct: float
    cex: float
    ls: float
    lg: float
    lg_power: float


def noise_match(frequency, gamma, delta, c, alpha, gd0, cgs, source=50.0):
    """Ct, Cex, Ls and Lg that the sub-mA paper, section II, Eqs. 7 to 9 ask for (F, H).

    The source seen from the gate is Rs + j w Lg. Eq. 7 sets Ct, Eq. 9 sets Ls and
    Eq. 8 sets Lg. lg_power is the Lg of Eq. 10, which the paper drops as close to Eq. 8.
    """
    gamma, delta, c, alpha = _coefficients(gamma, delta, c, alpha)
    w, cgs, source = omega(frequency), _positive("cgs", cgs), _positive("source", source)
    gm = alpha * _positive("gd0", gd0)
    real, offset = _optimum_parts(gamma, delta, c, alpha, 0.0)

    # eq. 7 for t = ct / cgs
    square = real / (w * cgs * source) - real * real
    if not square > 0:
        raise ValueError("Eq. 7 has no solution: Re(Zopt) stays below Rs at every Ct")
    ratio = -offset + math.sqrt(square)
    if ratio < 1:
        raise ValueError(f"Eq. 7 asks for Ct = {ratio:.4g} Cgs, below Cgs, so Cex would be negative")
    ct = ratio * cgs

    ls = source * ct / gm
    imaginary = ratio + offset
    lg = (imaginary / (w * cgs * (real * real + imaginary * imaginary)) - w * ls) / w
    return Match(ct, ct - cgs, ls, lg, 1 / (w * w * ct) - ls)


def noise_match_from_figures(frequency, yopt, gm, cgs, source=50.0):
    """Cex, Ls and Lg of Eqs. 7 to 9 from the simulated Yopt of the bare device (F, H).

    Cex in shunt at the gate moves Yopt by -j w Cex and leaves Fmin and Rn alone, and Ls
    moves Zopt by -j w Ls, as in Eq. 3, so the match needs no gamma, delta or c.
    """
    w, yopt = omega(frequency), _admittance("yopt", yopt)
    gm, cgs, source = _positive("gm", gm), _positive("cgs", cgs), _positive("source", source)
    if not 0 < yopt.real < 1 / source:
        raise ValueError(f"Gopt {yopt.real!r} S must lie between 0 and 1/Rs for Eq. 7 to hold")
    cex = (yopt.imag + math.sqrt(yopt.real / source - yopt.real ** 2)) / w
    if cex < 0:
        raise ValueError(f"Eq. 7 asks for Cex = {cex:.4g} F, below zero")
    ct = cgs + cex
    ls = source * ct / gm
    zopt = 1 / (yopt - 1j * w * cex)
    return Match(ct, cex, ls, (zopt.imag - w * ls) / w, 1 / (w * w * ct) - ls)


def stage_noise_figure_db(frequency, nfmin_db, rn, yopt, cex, ls, lg, source=50.0):
    """NF (dB) of the device with Cex and Ls from a source Rs behind Lg, from NFmin, Rn and Yopt directly."""
    w = omega(frequency)
    yopt = _admittance("yopt", yopt)
    zopt = 1 / (yopt - 1j * w * _nonnegative("cex", cex)) - 1j * w * _nonnegative("ls", ls)
    ys = 1 / (_positive("source", source) + 1j * w * _nonnegative("lg", lg))
    return factor_to_db(noise_factor(db_to_factor(nfmin_db), rn, 1 / zopt, ys))


# inversion of Eqs. 2 to 4

class Inversion(NamedTuple):
    gamma: float | None
    delta: float | None
    c: float | None
    condition: float
    gopt_ratio: float
    reason: str


def _jacobian(fmin, gamma, delta, c, alpha):
    # rows ln Fmin, ln Rn, ln |Bopt|; columns ln gamma, ln delta, ln c
    excess = (fmin - 1) / fmin
    share = alpha * c * math.sqrt(delta / (5 * gamma))
    share = share / (1 + share)
    return np.array([
        [excess / 2, excess / 2, -excess * c * c / (1 - c * c)],
        [1.0, 0.0, 0.0],
        [-share / 2, share / 2, share],
    ])


def inversion_condition(frequency, gamma, delta, c, alpha, gd0, cgs):
    """Condition number of the relative sensitivities of (Fmin, Rn, Bopt) to (gamma, delta, c).

    A relative error e in the simulated figures moves gamma, delta or c by up to about
    condition times e.
    """
    fmin = minimum_noise_factor(frequency, gamma, delta, c, alpha, gd0, cgs)
    if c == 0 or fmin == 1:
        return math.inf
    return float(np.linalg.cond(_jacobian(fmin, gamma, delta, c, alpha)))


def solve_noise_coefficients(frequency, nfmin_db, rn, yopt, alpha, gd0, cgs):
    """gamma, delta and c (signed) from NFmin, Rn and Bopt through Eqs. 2, 4 and the imaginary part of Eq. 3.

    Gopt is not used: Eq. 3 as printed places (1 - |c|^2) where Fmin = 1 + 2 Rn Gopt does not.
    """
    w, yopt = omega(frequency), _admittance("yopt", yopt)
    fmin = db_to_factor(nfmin_db)
    if fmin < 1:
        raise ValueError(f"NFmin {nfmin_db!r} dB is below zero")
    rn, alpha = _positive("rn", rn), _positive("alpha", alpha)
    gd0, cgs = _positive("gd0", gd0), _positive("cgs", cgs)
    gm = alpha * gd0

    gamma = rn * alpha * gm
    product = ((fmin - 1) * math.sqrt(5) * gm / (2 * w * cgs)) ** 2 / gamma
    correlated = (-yopt.imag / (w * cgs) - 1) * math.sqrt(5 * gamma) / alpha
    delta = product + correlated ** 2
    c = correlated / math.sqrt(delta) if delta > 0 else math.nan
    return gamma, delta, c


def invert_noise_coefficients(frequency, nfmin_db, rn, yopt, alpha, gd0, cgs, bound=CONDITION_BOUND):
    """gamma, delta and c from simulated figures, given only where the inversion is well conditioned.

    Otherwise they come back as None with the condition number and the reason. gopt_ratio is
    the simulated Gopt over the Gopt of Eq. 3 with the values found (nan where none).
    """
    gamma, delta, c = solve_noise_coefficients(frequency, nfmin_db, rn, yopt, alpha, gd0, cgs)
    bound = _positive("bound", bound)
    if not (delta > 0 and 0 < c < 1):
        return Inversion(None, None, None, math.inf, math.nan,
                         f"no physical solution (delta {delta:.4g}, c {c:.4g})")
    condition = inversion_condition(frequency, gamma, delta, c, alpha, gd0, cgs)
    zopt = optimum_impedance(frequency, gamma, delta, c, alpha, cgs)
    gopt_ratio = complex(yopt).real / (1 / zopt).real
    if not condition < bound:
        return Inversion(None, None, None, condition, gopt_ratio,
                         f"condition number {condition:.4g} is not below {bound:.4g}")
    return Inversion(gamma, delta, c, condition, gopt_ratio, "")
