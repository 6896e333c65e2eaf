"""Exact moments of a uniform RC line, carried as polynomials in position."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial


@dataclass(frozen=True)
class CapacitorLoad:
    capacitance: float


@dataclass(frozen=True)
class PiLoad:
    near_capacitance: float
    resistance: float
    far_capacitance: float


def admittance_moments(load, count):
    """Y_0 .. Y_(count-1) of the load admittance, in SI units."""
    moments = np.zeros(count)
    if load is None:
        return moments
    if isinstance(load, CapacitorLoad):
        if count > 1:
            moments[1] = load.capacitance
        return moments
    if isinstance(load, PiLoad):
        if count > 1:
            moments[1] = load.near_capacitance + load.far_capacitance
        for k in range(2, count):
            moments[k] = (-load.resistance) ** (k - 1) * load.far_capacitance ** k
        return moments
    raise TypeError(f"unknown load {load!r}")


def _recursion(resistance, capacitance, length, load, count):
    """(far-end voltages, near-end currents) of moment orders 0 .. count-1, the near end held at a unit step.

    Position is normalised to xi = x / length, so V_k'' = (r c l^2) V_(k-1). The particular part of V_k starts
    at xi^2, so the linear term alone carries the near-end current, -(r l)^-1 times its slope.
    """
    if not (resistance > 0 and capacitance > 0 and length > 0):
        raise ValueError("line resistance, capacitance and length must be positive")
    if count < 1:
        raise ValueError("at least one moment is needed")

    total = resistance * capacitance * length ** 2
    series = resistance * length
    admittance = admittance_moments(load, count)

    far_values = []
    currents = []
    previous = None
    for k in range(count):
        if k == 0:
            particular = np.array([1.0])
        else:
            particular = polynomial.polyint(previous, 2) * total
        slope_particular = polynomial.polyval(1.0, polynomial.polyder(particular)) if particular.size > 1 else 0.0
        value_particular = polynomial.polyval(1.0, particular)

        # far-end current balance, I_k(l) = sum_i V_i(l) Y_(k-i)
        load_current = sum(far_values[i] * admittance[k - i] for i in range(k))
        slope = -(load_current + slope_particular / series + admittance[0] * value_particular) / (
            1.0 / series + admittance[0])

        voltage = polynomial.polyadd(particular, np.array([0.0, slope]))
        far_values.append(polynomial.polyval(1.0, voltage))
        currents.append(-slope / series)
        previous = voltage

    return np.array(far_values), np.array(currents)


def line_moments(resistance, capacitance, length, load=None, count=4):
    """Moments m_0 .. m_(count-1) of the far-end transfer function.

    resistance and capacitance are per metre, length in metres. The near end
    is an ideal source and the far end meets the load admittance.
    """
    return _recursion(resistance, capacitance, length, load, count)[0]


def input_admittance_moments(resistance, capacitance, length, load=None, count=4):
    """Moments y_0 .. y_(count-1) of the near end's driving-point admittance Y(s) = sum y_k s^k.

    y_0 is zero, y_1 the total capacitance, y_2 negative.
    """
    return _recursion(resistance, capacitance, length, load, count)[1]
