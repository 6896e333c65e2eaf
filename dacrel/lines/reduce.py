"""Two-pole, one-zero reduction by the direct formulas, in pole-residue form."""

import math
from dataclasses import dataclass

# Equation 3.16 of the paper survives only as a determinant of m0, m1, m1, m2.
# Both readings are kept; doc/method.md derives them and records the choice.
SECOND_MOMENT = "second_moment"
POLE_PRODUCT = "pole_product"
READINGS = (SECOND_MOMENT, POLE_PRODUCT)
P2_READING = POLE_PRODUCT

# Poles closer than this (relative) leave residues that are quotients of round-off
POLE_SEPARATION = 1e-9


class FitError(ValueError):
    """The moments give no model: p1 <= 0, p1 equal to p2, or a moment unusable."""


@dataclass(frozen=True)
class PoleResidue:
    """H(s) = direct + sum k_i / (s + p_i), poles as positive decay rates."""

    poles: tuple
    residues: tuple
    direct: float = 0.0
    one_pole_limit: bool = False

    @property
    def order(self):
        return len(self.poles)

    @property
    def dc_gain(self):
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
        if numerator == 0.0 or self.dc_gain == 0.0:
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

    # lumped load behind a light line: the second pole means nothing
    one_pole = PoleResidue((p1,), (m0 * p1,), one_pole_limit=True)
    if m2 * m2 <= m1 * m3:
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
    return PoleResidue((p1, p2), (k1, k2))
