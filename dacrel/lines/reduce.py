"""Two-pole, one-zero reduction by the direct formulas, in pole-residue form."""

import math
from dataclasses import dataclass

import numpy as np

# Equation 3.16 of the paper survives only as a determinant of m0, m1, m1, m2.
# Both readings are kept; doc/method.md derives them and records the choice.
SECOND_MOMENT = "second_moment"
POLE_PRODUCT = "pole_product"
READINGS = (SECOND_MOMENT, POLE_PRODUCT)
P2_READING = POLE_PRODUCT

# Poles closer than this (relative) leave residues that are quotients of round-off
POLE_SEPARATION = 1e-9

# m2^2 and m1 m3 closer than this (relative) leave p2 a quotient of round-off
DEGENERATE = 1e-9


class FitError(ValueError):
    """The moments give no model: p1 <= 0, p1 equal to p2, or a moment unusable."""


@dataclass(frozen=True)
class PoleResidue:
    """H(s) = direct + sum k_i / (s + p_i), poles as positive decay rates."""

    poles: tuple
    residues: tuple
    direct: float = 0.0
    one_pole_limit: bool = False
    blocks_dc: bool = False

    @property
    def order(self):
        return len(self.poles)

    @property
    def dc_gain(self):
        # a coupling term has m0 = 0 exactly; its residues give only round-off
        if self.blocks_dc:
            return 0.0
        return self.direct + sum(k / p for k, p in zip(self.residues, self.poles))

    @property
    def slowest_time_constant(self):
        return 1.0 / min(self.poles)

    def moments(self, count):
        values = []
        for n in range(count):
            total = sum(k * (-1.0) ** n / p ** (n + 1) for k, p in zip(self.residues, self.poles))
            if n == 0:
                total += self.direct
            values.append(total)
        return values

    def time_constants(self):
        """(tau_slow, tau_fast, tau_z) of (1 + s tau_z)/((1 + s tau_1)(1 + s tau_2)) times m0.

        tau_fast is 0 for a single pole. tau_z is None where m0 is zero, because
        for a coupling term it would be a quotient of round-off.
        """
        if self.direct != 0.0:
            raise ValueError("time constants are defined for strictly proper models only")
        if self.order == 1:
            return 1.0 / self.poles[0], 0.0, 0.0
        if self.order != 2:
            raise ValueError("time constants are defined for one or two poles")
        (p1, p2), (k1, k2) = self.poles, self.residues
        tau_slow, tau_fast = sorted((1.0 / p1, 1.0 / p2), reverse=True)
        numerator = k1 * p2 + k2 * p1
        if self.blocks_dc or numerator == 0.0 or self.dc_gain == 0.0:
            return tau_slow, tau_fast, None
        return tau_slow, tau_fast, (k1 + k2) / numerator


def _finite(*values):
    return all(math.isfinite(value) for value in values)


def second_pole(m0, m1, m2, m3, p1, reading):
    if reading == SECOND_MOMENT:
        return (m0 * m3 - m1 * m2) / (m2 * m2 - m1 * m3)
    if reading == POLE_PRODUCT:
        return (m0 * m2 - m1 * m1) / ((m1 * m3 - m2 * m2) * p1)
    raise ValueError(f"unknown reading {reading!r} of equation 3.16")


def direct_two_pole(moments, reading=P2_READING):
    """Poles and residues from m0..m3 by the paper's direct formulas (Section 3.1)."""
    if len(moments) < 4:
        raise FitError("the direct formulas need m0 to m3")
    m0, m1, m2, m3 = (float(value) for value in moments[:4])
    if not _finite(m0, m1, m2, m3):
        raise FitError("a moment is not finite")
    if m3 == 0.0:
        raise FitError("m3 is zero, so the first pole -m2/m3 cannot be formed")

    p1 = -m2 / m3
    if not (math.isfinite(p1) and p1 > 0.0):
        raise FitError(f"first pole p1 = {p1:.4g} is not a positive decay rate")

    # The one-pole limit: a lumped load behind a light line, or moments that
    # carry no second pole at all (m2^2 = m1 m3 to round-off, as one pole gives).
    one_pole = PoleResidue((p1,), (m0 * p1,), one_pole_limit=True, blocks_dc=m0 == 0.0)
    if abs(m2 * m2 - m1 * m3) <= DEGENERATE * m2 * m2:
        return one_pole
    p2 = second_pole(m0, m1, m2, m3, p1, reading)
    if not math.isfinite(p2):
        raise FitError("second pole is not finite")
    if p2 <= 0.0:
        return one_pole
    if abs(p1 - p2) <= POLE_SEPARATION * max(p1, p2):
        raise FitError(f"p1 and p2 are equal ({p1:.6g})")

    k1 = p1 * p1 * (m0 + m1 * p2) / (p1 - p2)
    k2 = -p2 * p2 * (m0 + m1 * p1) / (p1 - p2)
    if not _finite(k1, k2):
        raise FitError("residues are not finite")
    return PoleResidue((p1, p2), (k1, k2), blocks_dc=m0 == 0.0)


# Imaginary parts below this share of a root's modulus are round-off of a real root.
REAL_ROOT = 1e-9


def pade_three_pole(moments):
    """Three poles from the [2/3] Pade fit of m0 to m5, kept only where they are real and decaying.

    The denominator 1 + a1 s + a2 s^2 + a3 s^3 makes m3 to m5 vanish from the
    product with H(s); the residues then match m0 to m2. Time is scaled by
    -m1/m0 first, so the small system is well conditioned.
    """
    if len(moments) < 6:
        raise FitError("a three-pole fit needs m0 to m5")
    values = [float(value) for value in moments[:6]]
    if not _finite(*values):
        raise FitError("a moment is not finite")
    m0, m1 = values[0], values[1]
    if not (m0 != 0.0 and m1 != 0.0 and -m1 / m0 > 0.0):
        raise FitError("the first two moments give no positive time scale")
    scale = -m1 / m0
    scaled = [value / scale ** n for n, value in enumerate(values)]

    system = [[scaled[n - 1], scaled[n - 2], scaled[n - 3]] for n in (3, 4, 5)]
    try:
        a1, a2, a3 = np.linalg.solve(system, [-scaled[3], -scaled[4], -scaled[5]])
    except np.linalg.LinAlgError:
        raise FitError("the Pade system is singular") from None
    if a3 == 0.0:
        raise FitError("the Pade denominator has no cubic term")

    roots = np.roots([a3, a2, a1, 1.0])
    if np.any(np.abs(roots.imag) > REAL_ROOT * np.abs(roots)):
        raise FitError("the Pade fit has complex poles")
    poles = np.sort(-roots.real)
    if not np.all(np.isfinite(poles)) or poles[0] <= 0.0:
        raise FitError("the Pade fit has a pole that does not decay")
    if np.any(np.diff(poles) <= POLE_SEPARATION * poles[1:]):
        raise FitError("the Pade fit has a repeated pole")

    # m_n = sum k_i (-1)^n / p_i^(n+1) for n = 0, 1, 2
    vandermonde = [[(-1.0) ** n / p ** (n + 1) for p in poles] for n in range(3)]
    residues = np.linalg.solve(vandermonde, scaled[:3])
    if not _finite(*residues):
        raise FitError("residues are not finite")
    return PoleResidue(tuple(float(p) / scale for p in poles), tuple(float(k) / scale for k in residues))


ORDERS = (3, 2)


def reduce_mode(moments, orders=ORDERS, reading=P2_READING):
    """The highest order of `orders` that gives a model; order 2 carries its one-pole limit.

    The rule reads nothing but the moments. A FitError from the last order tried
    is raised, because no lower order stands in for it.
    """
    chosen = sorted(set(orders), reverse=True)
    if not chosen or any(order not in (2, 3) for order in chosen):
        raise ValueError(f"orders {orders!r} must be drawn from 2 and 3")

    def fit(order):
        return pade_three_pole(moments) if order == 3 else direct_two_pole(moments, reading)

    for order in chosen[:-1]:
        try:
            return fit(order)
        except FitError:
            pass
    return fit(chosen[-1])
