import math
from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy as np

from kouzin import spice

PORT_OHM = 50.0
S11_LIMIT_DB = -10.0
S21_TOLERANCE_DB = 0.2
S11_TOLERANCE_DB = 0.5
GOLDEN = (math.sqrt(5) - 1) / 2


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    return value


def _positive(name, value, infinite=False):
    value = _number(name, value)
    if not value > 0 or (math.isinf(value) and not infinite):
        raise ValueError(f"{name} must be a finite positive value, got {value!r}")
    return value


def _nonnegative(name, value):
    value = _number(name, value)
    if not value >= 0 or math.isinf(value):
        raise ValueError(f"{name} must be a finite value of zero or more, got {value!r}")
    return value


def _array(name, values, least=0.0, strict=False):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a non-number") from None
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or an infinite value")
    low = values.min()
    if low < least or (strict and low <= least):
        raise ValueError(f"{name} must be {'above' if strict else 'at least'} {least}, got {low!r}")
    return values


def omega(frequency):
    return 2 * math.pi * _positive("frequency", frequency)


def to_db(ratio):
    return 20 * np.log10(np.abs(ratio))


# paper approximation

class Branch(NamedTuple):
    impedance: complex
    c1: float
    req: float
    validity: float


class Conversion(NamedTuple):
    resistance: float
    capacitance: float
    validity: float


class Approximation(NamedTuple):
    value: float
    validity: float


class PaperPeak(NamedTuple):
    ct: float
    real_part: float
    validity: float


def paper_branch(frequency, gm, ct, ls):
    """Z'in, C1 and Req of the 5 GHz paper, section 2.1, Eqs. 1 and 2, with Ct for Cgs (section 2.2, Eq. 9).

    The algebra is exact for the ideal device. validity is Req over the magnitude of the
    series reactance of the Ct branch, which the conversions of Eqs. 3 to 6 need well below 1.
    """
    w = omega(frequency)
    gm, ct, ls = _positive("gm", gm), _positive("ct", ct), _positive("ls", ls)
    req = gm * ls / ct
    inverse_c1 = 1 / ct - w * w * ls
    c1 = 1 / inverse_c1 if inverse_c1 != 0 else math.inf
    reactance = -inverse_c1 / w
    impedance = complex(req, reactance)
    validity = req / abs(reactance) if reactance != 0 else math.inf
    return Branch(impedance, c1, req, validity)


def paper_parallel_form(frequency, req, c1):
    """Series Req, C1 to parallel R2, C1, the 5 GHz paper, section 2.1, Eq. 5.

    Exact R2 is Req (1 + 1 / (w C1 Req)^2), so the approximation holds while
    validity = w |C1| Req is well below 1.
    """
    w = omega(frequency)
    req = _positive("req", req)
    c1 = _number("c1", c1)
    if c1 == 0 or math.isinf(c1):
        raise ValueError(f"c1 must be finite and nonzero, got {c1!r}")
    return Conversion(1 / (req * (w * c1) ** 2), c1, w * abs(c1) * req)


def paper_series_form(frequency, r2, c2):
    """Parallel R2, C2 to series Rin, Ceq, the 5 GHz paper, section 2.1, Eqs. 3 and 4.

    The approximation holds while validity = 1 / (w |C2| R2) is well below 1.
    """
    w = omega(frequency)
    r2 = _positive("r2", r2)
    c2 = _number("c2", c2)
    if c2 == 0 or math.isinf(c2):
        raise ValueError(f"c2 must be finite and nonzero, got {c2!r}")
    return Conversion(1 / (r2 * (w * c2) ** 2), c2, 1 / (w * abs(c2) * r2))


def paper_coefficients(frequency, ls, cp):
    """a and b of the 5 GHz paper, section 2.2, Eq. 11."""
    w = omega(frequency)
    cp, ls = _positive("cp", cp), _positive("ls", ls)
    return cp, 1 - w * w * ls * cp


def _paper_validity(w, gm, ct, ls, cp):
    req = gm * ls / ct
    inverse_c1 = 1 / ct - w * w * ls
    first = req * w / np.abs(inverse_c1)
    c1 = 1 / inverse_c1
    second = first * np.abs(c1 / (c1 + cp))
    return np.maximum(first, second)


def paper_real_part(frequency, gm, ct, ls, cp):
    """Re(Zin) with Cp, the 5 GHz paper, section 2.1, Eq. 7 (section 2.2, Eq. 8 with Ct).

    validity is the larger ratio of the two conversions, Eqs. 5 and 3.
    """
    branch = paper_branch(frequency, gm, ct, ls)
    cp = _positive("cp", cp)
    parallel = paper_parallel_form(frequency, branch.req, branch.c1)
    series = paper_series_form(frequency, parallel.resistance, parallel.capacitance + cp)
    value = (branch.c1 / (branch.c1 + cp)) ** 2 * branch.req
    return Approximation(value, max(parallel.validity, series.validity))


def paper_real_part_against_cex(frequency, gm, cgs, cex, ls, cp):
    """Re(Zin) against Cex, the 5 GHz paper, section 2.2, Eq. 10, with a = Cp and b = 1 - w^2 Ls Cp.

    cex may be an array. validity is the ratio of paper_real_part at each Cex.
    """
    w = omega(frequency)
    gm, cgs, ls = _positive("gm", gm), _positive("cgs", cgs), _positive("ls", ls)
    cex = _array("cex", cex)
    a, b = paper_coefficients(frequency, ls, cp)
    ct = cgs + cex
    value = np.asarray(gm * ls / (a * a / ct + b * b * ct + 2 * a * b))
    validity = np.asarray(_paper_validity(w, gm, ct, ls, a))
    if value.ndim == 0:
        return Approximation(float(value), float(validity))
    return Approximation(value, validity)


def paper_peak(frequency, gm, ls, cp):
    """Ct = a/b and the peak gm Ls / (4 a b) of the 5 GHz paper, section 2.2, Eq. 10."""
    w = omega(frequency)
    gm, ls = _positive("gm", gm), _positive("ls", ls)
    a, b = paper_coefficients(frequency, ls, cp)
    if b <= 0:
        raise ValueError(f"b = 1 - w^2 Ls Cp = {b:.4g} is not positive, so Eq. 10 has no peak")
    ct = a / b
    return PaperPeak(ct, gm * ls / (4 * a * b), float(_paper_validity(w, gm, ct, ls, a)))


def paper_input_impedance(frequency, gm, ct, ls, cp, lg):
    """Zin = Rin + s Lg + 1 / (s Ceq) of the 5 GHz paper, section 2.2, Eq. 12.

    The paper expands the reactance as 1/(s Ct) + s Ls, which leaves out Cp. The Ceq form,
    with Ceq = C1 + Cp from section 2.1, Eq. 4, is kept because Eq. 13 tunes exactly it out.
    """
    w = omega(frequency)
    lg = _nonnegative("lg", lg)
    real = paper_real_part(frequency, gm, ct, ls, cp)
    ceq = paper_branch(frequency, gm, ct, ls).c1 + cp
    if ceq == 0:
        raise ValueError("C1 + Cp is zero, so Eq. 12 has no finite reactance")
    return Approximation(complex(real.value, w * lg - 1 / (w * ceq)), real.validity)


def paper_gate_inductance(frequency, gm, ct, ls, cp):
    """Lg of the 5 GHz paper, section 2.2, Eq. 13, with the validity of Eq. 12 beside it."""
    w = omega(frequency)
    ct, ls, cp = _positive("ct", ct), _positive("ls", ls), _positive("cp", cp)
    c3 = ct / (1 - w * w * ct * ls) + cp
    if not c3 > 0:
        raise ValueError(f"C3 = {c3:.4g} F is not positive, so Eq. 13 gives no inductor")
    return Approximation(1 / (c3 * w * w), paper_real_part(frequency, gm, ct, ls, cp).validity)


# exact network

@dataclass(frozen=True)
class Network:
    """Device and board around the input stage, in SI units.

    ls_loss is the series resistance of the Ls bondwire per henry at the frequency
    (0.3 ohm per nH is 3e8). lg_q is the board Q of Lg, infinite for a lossless part.
    rl is infinite when the load is the 50 ohm port alone. cs is the capacitance of the
    source node to ground (the LS pad and its diodes), and cc a coupling capacitor in
    series between the pad and the gate, infinite where the gate sits on the pad.
    gate_g is a conductance from the gate to AC ground (the bias resistor RG) and cgb the
    gate's capacitance to the body, which sits at ground. gate_resistance is the wiring
    in series between CC's gate-side plate (the pad where cc is infinite) and the gate node
    that carries Ct, Cgd, Cgb and gate_g; source_resistance is the wiring in series between
    M1's source and the source node that carries Ls, cs and gs, the conductance of the LS pad's diodes. gmb is
    M1's body transconductance,
    the body at ground. supply_y is the admittance that the supply bondwires add at the pad,
    read back from the extraction; its real part is negative where the die's ground, lifted by
    the block's own return current, feeds the pad. drain_y
    is the admittance of M1's drain node to ground without M1 itself: the cascode's
    source admittance and the junctions on that node. None holds the drain at AC
    ground. Its real part is taken as the current that the cascode passes to RFOUT.
    """
    frequency: float
    gm: float
    cgs: float
    cp: float
    gp: float = 0.0
    cgd: float = 0.0
    gds: float = 0.0
    rl: float = math.inf
    lg_q: float = math.inf
    ls_loss: float = 0.0
    cout: float = 0.0
    cs: float = 0.0
    cc: float = math.inf
    gate_g: float = 0.0
    cgb: float = 0.0
    drain_y: complex | None = None
    gate_resistance: float = 0.0
    source_resistance: float = 0.0
    gmb: float = 0.0
    supply_y: complex = 0j
    gs: float = 0.0

    def __post_init__(self):
        for name in ("frequency", "gm", "cgs", "cp"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        for name in ("gp", "cgd", "gds", "ls_loss", "cout", "cs", "gate_g", "cgb", "gate_resistance",
                     "source_resistance", "gmb", "gs"):
            object.__setattr__(self, name, _nonnegative(name, getattr(self, name)))
        for name in ("rl", "lg_q", "cc"):
            object.__setattr__(self, name, _positive(name, getattr(self, name), infinite=True))
        if self.drain_y is not None:
            drain = complex(self.drain_y)
            if not (math.isfinite(drain.real) and math.isfinite(drain.imag)) or drain.real <= 0 or drain.imag < 0:
                raise ValueError(f"drain_y must have a positive real part and no inductive part, not {self.drain_y!r}")
            object.__setattr__(self, "drain_y", drain)
        supply = complex(self.supply_y)
        if not (math.isfinite(supply.real) and math.isfinite(supply.imag)):
            raise ValueError(f"supply_y must be finite, not {self.supply_y!r}")
        object.__setattr__(self, "supply_y", supply)

    @property
    def omega(self):
        return 2 * math.pi * self.frequency


class Point(NamedTuple):
    zpad: complex
    zin: complex
    s11: complex
    s21: complex


class ExactPeak(NamedTuple):
    ct: float
    cex: float
    real_part: float


class Ceiling(NamedTuple):
    s21_db: float
    s11_db: float
    ls: float
    cex: float
    lg: float


class NoMatch(ValueError):
    pass


def _branch(network, ls, cex):
    """Ct-branch impedance Z' and the source-node impedance behind it, for arrays ls and cex.

    The cascode holds the drain of M1 near AC ground (its input is about 1/gm2, small
    against 1/(w Cgd)), so Cgd is taken from gate to ground with a Miller factor of 1,
    and gds from source to ground.
    """
    w = network.omega
    ct = network.cgs + cex
    if network.source_resistance > 0:
        source = 1 / (1 / (network.source_resistance + 1 / _source_node(network, ls)) + network.gds + network.gmb)
    else:
        source = 1 / (1 / (1j * w * ls + network.ls_loss * ls) + network.gds + network.gmb + network.gs
                      + 1j * w * network.cs)
    return 1 / (1j * w * ct) + (1 + network.gm / (1j * w * ct)) * source, ct


def _source_node(network, ls):
    """Admittance of the source node to ground: Ls with its loss, and cs."""
    w = network.omega
    return 1 / (1j * w * ls + network.ls_loss * ls) + network.gs + 1j * w * network.cs


def _coupling(network):
    return 0.0 if math.isinf(network.cc) else 1 / (1j * network.omega * network.cc)


def _device(network, ls, cex):
    """Impedance to ground seen through the gate resistance, and the gate, source and drain voltages
    for one volt before the gate resistance."""
    gate, source, drain, ct = _inner_device(network, ls, cex)
    if network.gate_resistance > 0:
        outer = gate + network.gate_resistance
        ratio = gate / outer
        return outer, ratio, source * ratio, drain * ratio, ct
    return gate, 1.0, source, drain, ct


def _inner_device(network, ls, cex):
    """Impedance of the gate node to ground, and the source and drain voltages for one volt on the gate."""
    w = network.omega
    branch, ct = _branch(network, ls, cex)
    if network.drain_y is None:
        gate = 1 / (1 / branch + 1j * w * (network.cgd + network.cgb) + network.gate_g)
        source = 1 - 1 / (branch * 1j * w * ct)
        return gate, source, np.zeros_like(source), ct

    # gate, source and drain nodes solved together for a unit current into the gate
    shape = np.broadcast(np.asarray(ls), np.asarray(cex)).shape
    ls = np.broadcast_to(ls, shape)
    ct = np.broadcast_to(ct, shape)
    ys = _source_node(network, ls)
    if network.source_resistance > 0:
        ys = 1 / (network.source_resistance + 1 / ys)
    yct, ycgd = 1j * w * ct, 1j * w * network.cgd
    matrix = np.zeros(shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = yct + ycgd + 1j * w * network.cgb + network.gate_g
    matrix[..., 0, 1] = -yct
    matrix[..., 0, 2] = -ycgd
    matrix[..., 1, 0] = -yct - network.gm
    matrix[..., 1, 1] = yct + ys + network.gds + network.gm + network.gmb
    matrix[..., 1, 2] = -network.gds
    matrix[..., 2, 0] = -ycgd + network.gm
    matrix[..., 2, 1] = -network.gds - network.gm - network.gmb
    matrix[..., 2, 2] = ycgd + network.gds + network.drain_y
    drive = np.zeros(shape + (3, 1), dtype=complex)
    drive[..., 0, 0] = 1
    voltages = np.linalg.solve(matrix, drive)[..., 0]
    gate = voltages[..., 0]
    return gate, voltages[..., 1] / gate, voltages[..., 2] / gate, ct


def _pad_from_gate(network, gate):
    return 1 / (1 / (gate + _coupling(network)) + network.gp + 1j * network.omega * network.cp + network.supply_y)


def _pad(network, ls, cex):
    return _pad_from_gate(network, _device(network, ls, cex)[0])


def _gate_inductance(network, zpad):
    lg = -np.imag(zpad) / network.omega
    return np.where(lg > 0, lg, np.nan)


def _stage(network, ls, cex, lg):
    w = network.omega
    gate_node, inner, source, drain, _ = _device(network, ls, cex)
    zpad = _pad_from_gate(network, gate_node)
    zin = zpad + 1j * w * lg + w * lg / network.lg_q
    s11 = (zin - PORT_OHM) / (zin + PORT_OHM)

    # one volt of emf behind the source port
    pad = zpad / (PORT_OHM + zin)
    outer = pad * gate_node / (gate_node + _coupling(network))
    gate = outer * inner if network.gate_resistance > 0 else outer
    source, drain = outer * source, outer * drain

    # current drawn down from RFOUT: the channel current less what Cgd feeds into the
    # drain, or with a drain node, what the cascode passes on
    if network.drain_y is None:
        drain_current = (network.gm * (gate - source) - (network.gds + network.gmb) * source
                         - 1j * w * network.cgd * gate)
    else:
        drain_current = -network.drain_y.real * drain
    load = 1 / (1 / network.rl + 1 / PORT_OHM + 1j * w * network.cout)
    s21 = -2 * drain_current * load
    return zpad, zin, s11, s21


def _check_point(ls, cex):
    return _positive("ls", ls), _nonnegative("cex", cex)


def exact_input_impedance(network, ls, cex):
    """Input impedance at the pad, before Lg, of the exact network (complex, ohm)."""
    ls, cex = _check_point(ls, cex)
    return complex(_pad(network, ls, cex))


def exact_real_part(network, ls, cex):
    """Re(Zin) at the pad against Cex (ohm); cex may be an array."""
    ls = _positive("ls", ls)
    cex = _array("cex", cex)
    value = np.asarray(np.real(_pad(network, ls, cex)))
    return float(value) if value.ndim == 0 else value


def exact_gate_inductance(network, ls, cex):
    """Lg that makes Im(Zin) zero at the source port (H), solved exactly.

    Lg is in series with its own loss w Lg / Q, which is real, so Lg = -Im(Zpad) / w.
    """
    ls, cex = _check_point(ls, cex)
    zpad = complex(_pad(network, ls, cex))
    if not zpad.imag < 0:
        raise ValueError(f"Im(Zpad) = {zpad.imag:.4g} ohm is not capacitive, so no Lg cancels it")
    return -zpad.imag / network.omega


def stage_point(network, ls, cex, lg):
    """Pad impedance, input impedance, S11 and S21 into 50 ohm of the whole stage."""
    ls, cex = _check_point(ls, cex)
    lg = _nonnegative("lg", lg)
    return Point(*(complex(value) for value in _stage(network, ls, cex, lg)))


def stage_db(network, ls, cex, lg):
    """(S11, S21) of the stage in dB."""
    point = stage_point(network, ls, cex, lg)
    return float(to_db(point.s11)), float(to_db(point.s21))


def greatest(values, heights):
    """(value, height, index) of the greatest height, whatever the order of values.

    A tie goes to the lowest value.
    """
    values = _array("values", values, least=-math.inf)
    heights = _array("heights", heights, least=-math.inf)
    if values.ndim != 1 or values.shape != heights.shape:
        raise ValueError("values and heights must be flat and of one length")
    if len(np.unique(values)) != len(values):
        raise ValueError("values repeat")
    order = np.argsort(values, kind="stable")
    best = order[int(np.argmax(heights[order]))]
    return float(values[best]), float(heights[best]), int(best)


def exact_peak(network, ls, ct_max=None, points=400, refinements=60):
    """Peak of the exact Re(Zin) over Ct from Cgs (Cex = 0) to ct_max.

    The search takes `points` geometric steps of Ct, picks the greatest, then runs
    `refinements` golden-section steps inside its two neighbouring cells.
    """
    ls = _positive("ls", ls)
    ct_max = 40 * (network.cgs + network.cp) if ct_max is None else _positive("ct_max", ct_max)
    if ct_max <= network.cgs:
        raise ValueError(f"ct_max {ct_max:.4g} F is not above Cgs {network.cgs:.4g} F")
    if points < 3 or refinements < 0:
        raise ValueError("points must be 3 or more and refinements 0 or more")
    grid = np.geomspace(network.cgs, ct_max, int(points))

    def height(ct):
        return np.real(_pad(network, ls, np.maximum(ct - network.cgs, 0.0)))

    _, _, index = greatest(grid, height(grid))
    if index == len(grid) - 1:
        raise ValueError(f"Re(Zin) still rises at ct_max = {ct_max:.4g} F, so the peak lies beyond it")
    low, high = grid[max(index - 1, 0)], grid[index + 1]
    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    for _ in range(int(refinements)):
        if height(left) >= height(right):
            high, right = right, left
            left = high - GOLDEN * (high - low)
        else:
            low, left = left, right
            right = low + GOLDEN * (high - low)
    candidates = np.array([low, left, right, high, grid[index]])
    best = candidates[int(np.argmax(height(candidates)))]
    return ExactPeak(float(best), float(best - network.cgs), float(height(best)))


def _evaluate(network, ls_values, cex_values, s11_limit_db):
    ls, cex = np.meshgrid(ls_values, cex_values, indexing="ij")
    zpad = _pad(network, ls, cex)
    lg = _gate_inductance(network, zpad)
    _, _, s11, s21 = _stage(network, ls, cex, np.nan_to_num(lg))
    s11_db, s21_db = to_db(s11), to_db(s21)
    usable = np.isfinite(lg) & (s11_db <= s11_limit_db)
    return np.where(usable, s21_db, -np.inf), s11_db, lg


def gain_ceiling(network, ls_values, cex_values, s11_limit_db=S11_LIMIT_DB, refinements=3, refine_points=21):
    """Highest S21 (dB) that meets S11 at most s11_limit_db, over Ls and Cex grids.

    Lg comes from Im(Zin) = 0 at every point. After the grid, `refinements` passes each
    search a refine_points by refine_points grid over the cells around the best point.
    Raises NoMatch when no point meets S11.
    """
    ls_values = np.sort(_array("ls_values", ls_values, strict=True))
    cex_values = np.sort(_array("cex_values", cex_values))
    s11_limit_db = _number("s11_limit_db", s11_limit_db)
    if ls_values.ndim != 1 or cex_values.ndim != 1:
        raise ValueError("ls_values and cex_values must be flat")
    if refinements < 0 or refine_points < 3:
        raise ValueError("refinements must be 0 or more and refine_points 3 or more")

    best = None
    for _ in range(int(refinements) + 1):
        gain, s11_db, lg = _evaluate(network, ls_values, cex_values, s11_limit_db)
        i, j = np.unravel_index(int(np.argmax(gain)), gain.shape)
        if not np.isfinite(gain[i, j]):
            break
        if best is None or gain[i, j] > best.s21_db:
            best = Ceiling(float(gain[i, j]), float(s11_db[i, j]), float(ls_values[i]),
                           float(cex_values[j]), float(lg[i, j]))
        ls_values = np.linspace(ls_values[max(i - 1, 0)], ls_values[min(i + 1, len(ls_values) - 1)], refine_points)
        cex_values = np.linspace(cex_values[max(j - 1, 0)], cex_values[min(j + 1, len(cex_values) - 1)], refine_points)
    if best is None:
        raise NoMatch(f"no point of the grid meets S11 at most {s11_limit_db} dB")
    return best


def ceiling_curve(network, cp_values, ls_values, cex_values, s11_limit_db=S11_LIMIT_DB, refinements=3):
    """The gain ceiling against Cp, as (cp, Ceiling) pairs; Ceiling is None where no point matches."""
    curve = []
    for cp in _array("cp_values", cp_values, strict=True):
        try:
            found = gain_ceiling(replace(network, cp=cp), ls_values, cex_values, s11_limit_db, refinements)
        except NoMatch:
            found = None
        curve.append((float(cp), found))
    return curve


# comparison with ngspice

class Comparison(NamedTuple):
    python_s11_db: float
    python_s21_db: float
    spice_s11_db: float
    spice_s21_db: float
    s11_difference: float
    s21_difference: float
    agrees: bool


def _value(number):
    return f"{number:.12g}"


def spice_deck(network, ls, cex, lg):
    """ngspice deck of the same ideal network between two 50 ohm ports, printing s11_db and s21_db."""
    ls, cex = _check_point(ls, cex)
    lg = _positive("lg", lg)
    w = network.omega
    lines = [
        "* kouzin exact input network, ideal elements",
        f"vp1 in 0 dc 0 ac 1 portnum 1 z0 {_value(PORT_OHM)}",
    ]
    if math.isinf(network.lg_q):
        lines.append(f"llg in g {_value(lg)}")
    else:
        lines += [f"llg in lg_loss {_value(lg)}", f"rlg lg_loss g {_value(w * lg / network.lg_q)}"]
    lines.append(f"cp g 0 {_value(network.cp)}")
    if network.gp > 0:
        lines.append(f"rgp g 0 {_value(1 / network.gp)}")

    # the supply's admittance at the pad, at the one frequency of the deck
    if network.supply_y.real != 0:
        lines.append(f"gsupply g 0 g 0 {_value(network.supply_y.real)}")
    if network.supply_y.imag > 0:
        lines.append(f"csupply g 0 {_value(network.supply_y.imag / w)}")
    elif network.supply_y.imag < 0:
        lines.append(f"lsupply g 0 {_value(-1 / (w * network.supply_y.imag))}")
    gate = "g"
    if not math.isinf(network.cc):
        gate = "gate"
        lines.append(f"ccc g gate {_value(network.cc)}")
    if network.gate_resistance > 0:
        lines.append(f"rgw {gate} gi {_value(network.gate_resistance)}")
        gate = "gi"
    source = "s"
    if network.source_resistance > 0:
        lines.append(f"rsw si s {_value(network.source_resistance)}")
        source = "si"
    if network.gate_g > 0:
        lines.append(f"rgate {gate} 0 {_value(1 / network.gate_g)}")
    if network.cgb > 0:
        lines.append(f"ccgb {gate} 0 {_value(network.cgb)}")
    lines.append(f"ct {gate} {source} {_value(network.cgs + cex)}")
    if network.cs > 0:
        lines.append(f"ccs s 0 {_value(network.cs)}")
    if network.gs > 0:
        lines.append(f"rgs s 0 {_value(1 / network.gs)}")
    if network.ls_loss > 0:
        lines += [f"lls s ls_loss {_value(ls)}", f"rls ls_loss 0 {_value(network.ls_loss * ls)}"]
    else:
        lines.append(f"lls s 0 {_value(ls)}")
    drain = "out" if network.drain_y is None else "d"
    lines.append(f"gm {drain} {source} {gate} {source} {_value(network.gm)}")
    if network.gds > 0:
        lines.append(f"ggds {drain} {source} 0 {source} {_value(network.gds)}" if drain == "out"
                     else f"rgds d {source} {_value(1 / network.gds)}")
    if network.gmb > 0:
        lines.append(f"gmb {drain} {source} 0 {source} {_value(network.gmb)}")

    # cgd to ground through an ammeter, its current handed on to the output
    if network.cgd > 0 and drain == "out":
        lines += [f"ccgd {gate} cgd {_value(network.cgd)}", "vcgd cgd 0 dc 0", "fcgd 0 out vcgd 1"]
    elif network.cgd > 0:
        lines.append(f"ccgd {gate} d {_value(network.cgd)}")

    # the drain node, and the cascode passing its real part on to the output
    if drain == "d":
        lines.append(f"rdrain d 0 {_value(1 / network.drain_y.real)}")
        if network.drain_y.imag > 0:
            lines.append(f"cdrain d 0 {_value(network.drain_y.imag / w)}")
        lines.append(f"gcascode out 0 0 d {_value(network.drain_y.real)}")
    if not math.isinf(network.rl):
        lines.append(f"rl out 0 {_value(network.rl)}")
    if network.cout > 0:
        lines.append(f"cout out 0 {_value(network.cout)}")
    lines += [
        f"vp2 out 0 dc 0 ac 0 portnum 2 z0 {_value(PORT_OHM)}",
        ".control",
        f"sp lin 1 {_value(network.frequency)} {_value(network.frequency)}",
        "let s11_db = db(s_1_1)",
        "let s21_db = db(s_2_1)",
        'echo "s11_db = $&s11_db"',
        'echo "s21_db = $&s21_db"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_db(network, ls, cex, lg, folder, kit="sky130"):
    """(S11, S21) in dB of the same network from an ngspice run in folder."""
    output = spice.run(spice_deck(network, ls, cex, lg), folder, kit)
    found = spice.values(output, ["s11_db", "s21_db"])
    return found["s11_db"], found["s21_db"]


def compare(python_db, spice_db_pair, s11_tolerance=S11_TOLERANCE_DB, s21_tolerance=S21_TOLERANCE_DB):
    """Agreement of two (S11, S21) pairs in dB within the tolerances."""
    python_s11, python_s21 = (_number("python s11", python_db[0]), _number("python s21", python_db[1]))
    spice_s11, spice_s21 = (_number("spice s11", spice_db_pair[0]), _number("spice s21", spice_db_pair[1]))
    s11_difference = python_s11 - spice_s11
    s21_difference = python_s21 - spice_s21
    agrees = abs(s11_difference) <= s11_tolerance and abs(s21_difference) <= s21_tolerance
    return Comparison(python_s11, python_s21, spice_s11, spice_s21, s11_difference, s21_difference, agrees)


def compare_with_ngspice(network, ls, cex, lg, folder, kit="sky130", spice_network=None):
    """kouzin's S11 and S21 of network against ngspice's of spice_network (the same one unless given)."""
    measured = spice_db(spice_network or network, ls, cex, lg, folder, kit)
    return compare(stage_db(network, ls, cex, lg), measured)
