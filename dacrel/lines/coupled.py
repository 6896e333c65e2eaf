"""Three coupled lines: the Maxwell matrix, modal and vector moments (the paper, Section 3.2)."""

import numpy as np

from .moments import admittance_moments, line_moments

LINES = 3
VICTIM = 1
FARAD_PER_METRE_PER_FF_PER_UM = 1e-9
OHM_PER_METRE_PER_OHM_PER_UM = 1e6
METRE_PER_UM = 1e-6

# equal widths give equal r; a mismatch past this couples the modes at the far end
RESISTANCE_MATCH = 1e-9


def maxwell_matrix(geometry):
    """C of the three lines in F/m from a record row (fF/um)."""
    c1g, c2g, c3g = geometry.c_ground_ff_per_um
    c12, c23, c13 = geometry.c12_ff_per_um, geometry.c23_ff_per_um, geometry.c13_ff_per_um
    matrix = np.array([
        [c1g + c12 + c13, -c12, -c13],
        [-c12, c2g + c12 + c23, -c23],
        [-c13, -c23, c3g + c13 + c23],
    ])
    return matrix * FARAD_PER_METRE_PER_FF_PER_UM


def line_resistance(geometry):
    """The common r of the three lines in ohm/m."""
    values = np.array(geometry.r_ohm_per_um, dtype=float)
    if np.any(values <= 0.0) or np.ptp(values) > RESISTANCE_MATCH * values.max():
        raise ValueError(f"{geometry.geometry}: line resistances {tuple(values)} differ, and unequal r "
                         "couples the modes at the far end")
    return float(values.mean()) * OHM_PER_METRE_PER_OHM_PER_UM


def modes(resistance, capacitance):
    """(lambda, T, T^-1) with R C = T diag(lambda) T^-1, for R = r I and a symmetric C.

    With R = r I the eigenvectors of C serve, so T is orthogonal and T^-1 = T^T.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.shape != (LINES, LINES):
        raise ValueError(f"capacitance matrix must be {LINES}x{LINES}, got {capacitance.shape}")
    if not np.allclose(capacitance, capacitance.T, rtol=1e-12, atol=0.0):
        raise ValueError("capacitance matrix is not symmetric")
    values, vectors = np.linalg.eigh(capacitance)
    if np.any(values <= 0.0):
        raise ValueError(f"capacitance matrix is not positive definite (eigenvalues {values})")
    return resistance * values, vectors, vectors.T


def mode_moments(resistance, capacitance, length, load, count):
    """Moments of each mode's far-end transfer, shape (3, count).

    Mode k is a single line with per-unit-length capacitance lambda_k / r. The
    shared load is a multiple of the identity, so it commutes with T and the
    modes stay independent through both ends.
    """
    values, _, _ = modes(resistance, capacitance)
    return np.array([line_moments(resistance, value / resistance, length, load, count) for value in values])


def modal_transfer_moments(resistance, capacitance, length, load, count):
    """Moments of every H_ij as sum_k T_ik (T^-1)_kj H_k, shape (3, 3, count)."""
    _, forward, inverse = modes(resistance, capacitance)
    per_mode = mode_moments(resistance, capacitance, length, load, count)
    return np.einsum("ik,kj,kn->ijn", forward, inverse, per_mode)


def vector_transfer_moments(resistance, capacitance, length, load, count):
    """Moments of every H_ij from the vector recursion, with no diagonalisation.

    V_k(xi) is a polynomial in xi = x/l with 3x3 matrix coefficients, column j
    being the response to a unit source on line j. V_k'' = (R C l^2) V_(k-1),
    V_k(0) = 0 for k > 0, and at the far end -(R l)^-1 V_k'(1) = sum_i Y_(k-i) V_i(1).
    """
    resistance_matrix = np.asarray(resistance, dtype=float)
    if resistance_matrix.ndim == 0:
        resistance_matrix = resistance_matrix * np.eye(LINES)
    capacitance = np.asarray(capacitance, dtype=float)
    if count < 1:
        raise ValueError("at least one moment is needed")

    total = resistance_matrix @ capacitance * length ** 2
    conductance = np.linalg.inv(resistance_matrix * length)
    admittance = admittance_moments(load, count)
    boundary = np.linalg.inv(conductance + admittance[0] * np.eye(LINES))

    far_values = []
    previous = None
    for k in range(count):
        # coefficients[n] is the matrix coefficient of xi^n
        if k == 0:
            coefficients = [np.eye(LINES)]
        else:
            coefficients = [np.zeros((LINES, LINES)), np.zeros((LINES, LINES))]
            for n, term in enumerate(previous):
                coefficients.append(total @ term / ((n + 1) * (n + 2)))
        value = sum(coefficients)
        slope = sum(n * term for n, term in enumerate(coefficients) if n > 0) if len(coefficients) > 1 \
            else np.zeros((LINES, LINES))

        # far-end current balance fixes the linear term
        load_current = sum((far_values[i] * admittance[k - i] for i in range(k)), np.zeros((LINES, LINES)))
        linear = -boundary @ (load_current + conductance @ slope + admittance[0] * value)
        if len(coefficients) < 2:
            coefficients.append(np.zeros((LINES, LINES)))
        coefficients[1] = coefficients[1] + linear
        far_values.append(sum(coefficients))
        previous = coefficients

    return np.transpose(np.array(far_values), (1, 2, 0))

