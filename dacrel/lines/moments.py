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


def line_moments(resistance, capacitance, length, load=None, count=4):
    """Moments m_0 .. m_(count-1) of the far-end transfer function.

    resistance and capacitance are per metre, length in metres. The near end
    is an ideal source and the far end meets the load admittance.
    """
    if not (resistance > 0 and capacitance > 0 and length > 0):
        raise ValueError("line resistance, capacitance and length must be positive")
    if count < 1:
        raise ValueError("at least one moment is needed")

    # position is normalised to xi = x / length, so V_k'' = (r c l^2) V_(k-1)
    total = resistance * capacitance * length ** 2
    series = resistance * length
    admittance = admittance_moments(load, count)

    far_values = []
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
        previous = voltage

    return np.array(far_values)


def input_admittance_moments(resistance, capacitance, length, load=None, count=4):
    """Moments y_0 .. y_(count-1) of the near end's driving-point admittance Y(s) = sum y_k s^k.

    The same recursion as line_moments, with the near end driven by a unit voltage: the near-end current
    of moment order k is -(r l)^-1 times the slope of V_k at xi = 0, which is the linear term alone, since
    the particular part starts at xi^2. y_0 is zero, y_1 the total capacitance, y_2 negative.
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
        particular = np.array([1.0]) if k == 0 else polynomial.polyint(previous, 2) * total
        slope_particular = polynomial.polyval(1.0, polynomial.polyder(particular)) if particular.size > 1 else 0.0
        value_particular = polynomial.polyval(1.0, particular)
        load_current = sum(far_values[i] * admittance[k - i] for i in range(k))
        slope = -(load_current + slope_particular / series + admittance[0] * value_particular) / (
            1.0 / series + admittance[0])
        voltage = polynomial.polyadd(particular, np.array([0.0, slope]))
        far_values.append(polynomial.polyval(1.0, voltage))
        currents.append(-slope / series)
        previous = voltage
    return np.array(currents)
