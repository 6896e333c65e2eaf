"""Exact moments of a uniform RC line, carried as polynomials in position."""

import math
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


def _series_product(a, b, count):
    return np.convolve(a, b)[:count]


def _series_quotient(numerator, denominator, count):
    """Coefficients of numerator / denominator as a power series in s, denominator[0] nonzero."""
    quotient = np.zeros(count)
    for k in range(count):
        quotient[k] = (numerator[k] - np.dot(quotient[:k], denominator[k:0:-1])) / denominator[0]
    return quotient


def chain_moments(resistance, capacitance, length, load=None, count=4):
    """(A, B, C) of the chain matrix [[A, B], [C, D]] from the near end to the load's far node, as power series
    in s: the line, then a capacitor load at its end, or a pi's near capacitor, resistor and far capacitor.

    The line's own matrix is [[cosh q, r l sinh(q)/q], [s c l sinh(q)/q, cosh q]] with q^2 = s r c l^2.
    """
    if not (resistance > 0 and capacitance > 0 and length > 0):
        raise ValueError("line resistance, capacitance and length must be positive")
    if count < 1:
        raise ValueError("at least one moment is needed")
    total = resistance * capacitance * length ** 2
    even = np.array([total ** n / math.factorial(2 * n) for n in range(count)])
    odd = np.array([total ** n / math.factorial(2 * n + 1) for n in range(count)])
    shifted = np.concatenate([[0.0], odd[:-1]])
    matrix = [[even, resistance * length * odd], [capacitance * length * shifted, even]]

    def times(section):
        return [[_series_product(matrix[i][0], section[0][j], count)
                 + _series_product(matrix[i][1], section[1][j], count) for j in range(2)] for i in range(2)]

    one, zero = np.eye(1, count)[0], np.zeros(count)

    def shunt(farad):
        return [[one, zero], [farad * np.eye(1, count, 1)[0], one]]

    if isinstance(load, CapacitorLoad):
        matrix = times(shunt(load.capacitance))
    elif isinstance(load, PiLoad):
        for section in (shunt(load.near_capacitance), [[one, load.resistance * one], [zero, one]],
                        shunt(load.far_capacitance)):
            matrix = times(section)
    elif load is not None:
        raise TypeError(f"unknown load {load!r}")
    return matrix[0][0], matrix[0][1], matrix[1][0]


def far_port_moments(resistance, capacitance, length, load=None, count=4):
    """Moments of the line with its load as a two-port from the near end to the load's far node, in the hybrid
    form that a near end held at a voltage and a far node fed by a current take:

        i_near = Y(s) v_near - H(s) i_far,    v_far = H(s) v_near + Z(s) i_far,

    i_near flowing into the line at the near end and i_far into the far node. Returns (H, Y, Z): the far node's
    transfer with the far node open, the near end's admittance with the far node open, and the far node's
    impedance with the near end grounded. The two H are one by reciprocity (the chain matrix's determinant is 1).
    """
    a, b, c = chain_moments(resistance, capacitance, length, load, count)
    return (_series_quotient(np.eye(1, count)[0], a, count), _series_quotient(c, a, count),
            _series_quotient(b, a, count))
