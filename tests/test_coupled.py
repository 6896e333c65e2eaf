import numpy as np
import pytest

from dacrel.geometry.record import Geometry, load_record
from dacrel.lines.coupled import (line_resistance, maxwell_matrix, modal_transfer_moments, mode_moments, modes,
                                  vector_transfer_moments)
from dacrel.lines.moments import CapacitorLoad, PiLoad, line_moments
from dacrel.lines.reduce import FitError, PoleResidue, direct_two_pole, pade_three_pole, reduce_mode

LOADS = [PiLoad(120e-15, 90.0, 210e-15), CapacitorLoad(80e-15), None]


def geometry(c_ground=(0.046, 0.0073, 0.046), c12=0.113, c23=0.113, c13=0.0, r=(0.9, 0.9, 0.9)):
    return Geometry("test", "met1", 0.14, 0.14, r, c_ground, c12, c23, c13)


@pytest.fixture(scope="module")
def record():
    return load_record()


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("c13", [0.0, 0.004])
def test_modal_sum_and_vector_recursion_agree(load, c13):
    lines = geometry(c_ground=(0.046, 0.0073, 0.031), c23=0.09, c13=c13)
    args = (line_resistance(lines), maxwell_matrix(lines), 2.7e-3, load, 6)
    modal, vector = modal_transfer_moments(*args), vector_transfer_moments(*args)
    scale = np.abs(vector).max(axis=(0, 1))
    assert np.max(np.abs(modal - vector) / scale) < 1e-12


def test_every_drawn_geometry_agrees(record):
    for lines in record.values():
        args = (line_resistance(lines), maxwell_matrix(lines), 4.1e-3, LOADS[0], 6)
        modal, vector = modal_transfer_moments(*args), vector_transfer_moments(*args)
        assert np.max(np.abs(modal - vector) / np.abs(vector).max(axis=(0, 1))) < 1e-12


# The open line's m4 and m5 from the vector recursion sit 3.3e-11 and 3.2e-11 off the single
# line's series, above the 1e-12 asked. It stays in as the listed miss miss:coupled_open_line_high_moments.
@pytest.mark.parametrize("load", LOADS[:2] + [pytest.param(None, marks=pytest.mark.xfail(
    strict=True, reason="listed miss miss:coupled_open_line_high_moments: measured m4 2.365861451862905e-41 "
    "against 2.3658614517857154e-41 (rel 3.3e-11), m5 -1.5534024226497707e-51 against "
    "-1.5534024226007148e-51 (rel 3.2e-11), asked rel 1e-12"))])
def test_identical_lines_and_inputs_give_the_grounded_single_line(load):
    # no current flows in the coupling capacitors, so only c_g is seen
    lines = geometry(c_ground=(0.02, 0.02, 0.02), c12=0.113, c23=0.113, c13=0.01)
    resistance = line_resistance(lines)
    moments = vector_transfer_moments(resistance, maxwell_matrix(lines), 3e-3, load, 6)
    single = line_moments(resistance, 0.02e-9, 3e-3, load, 6)
    assert moments[1].sum(axis=0) == pytest.approx(single, rel=1e-12, abs=0)


def test_maxwell_matrix_is_symmetric_with_negative_couplings(record):
    for lines in record.values():
        matrix = maxwell_matrix(lines)
        assert np.array_equal(matrix, matrix.T)
        off = matrix[~np.eye(3, dtype=bool)]
        assert np.all(off[off != 0.0] < 0.0)
        assert np.all(matrix.sum(axis=1) > 0.0)


def test_maxwell_matrix_units_and_layout():
    matrix = maxwell_matrix(geometry(c_ground=(1.0, 2.0, 3.0), c12=0.5, c23=0.25, c13=0.125))
    expected = [[1.625, -0.5, -0.125], [-0.5, 2.75, -0.25], [-0.125, -0.25, 3.375]]
    assert matrix == pytest.approx(np.array(expected) * 1e-9, rel=1e-6, abs=0)


def test_modes_diagonalise_rc(record):
    lines = record["met1_s0p14"]
    resistance, capacitance = line_resistance(lines), maxwell_matrix(lines)
    values, forward, inverse = modes(resistance, capacitance)
    product = resistance * capacitance
    assert np.allclose(forward @ np.diag(values) @ inverse, product, rtol=0.0, atol=1e-12 * np.abs(product).max())
    # the common mode sees little more than the victim's ground term, the odd mode the whole coupling
    assert values.min() / resistance < values.max() / resistance / 5


def test_unequal_line_resistance_fails():
    with pytest.raises(ValueError, match="differ"):
        line_resistance(geometry(r=(0.9, 0.91, 0.9)))


def test_asymmetric_or_singular_capacitance_fails():
    with pytest.raises(ValueError, match="symmetric"):
        modes(1e6, np.array([[2.0, -1.0, 0.0], [-0.9, 2.0, -1.0], [0.0, -1.0, 2.0]]) * 1e-10)
    with pytest.raises(ValueError, match="positive definite"):
        modes(1e6, np.array([[1.0, -1.0, 0.0], [-1.0, 2.0, -1.0], [0.0, -1.0, 1.0]]) * 1e-10)
    with pytest.raises(ValueError, match="3x3"):
        modes(1e6, np.eye(2))


def test_coupling_transfer_with_zero_m0_has_finite_residues_and_no_zero(record):
    lines = record["met1_s0p14"]
    moments = vector_transfer_moments(line_resistance(lines), maxwell_matrix(lines), 3e-3, LOADS[0], 4)
    coupling = moments[1, 0]
    assert coupling[0] == 0.0
    model = direct_two_pole(coupling)
    assert model.order == 2
    assert np.all(np.isfinite(model.residues))
    assert model.residues[0] * model.poles[1] + model.residues[1] * model.poles[0] != 0.0
    assert model.time_constants()[2] is None


def test_pade_recovers_a_known_three_pole_function():
    known = PoleResidue((1.0e9, 12.0e9, 70.0e9), (1.3e9, -4.1e9, 2.9e9))
    model = pade_three_pole(known.moments(6))
    assert model.poles == pytest.approx(known.poles, rel=1e-8)
    assert model.residues == pytest.approx(known.residues, rel=1e-8)


def test_pade_matches_six_moments_of_a_mode(record):
    lines = record["met1_s0p14"]
    for moments in mode_moments(line_resistance(lines), maxwell_matrix(lines), 3e-3, LOADS[0], 6)[1:]:
        model = pade_three_pole(moments)
        assert model.moments(6) == pytest.approx(list(moments), rel=1e-9, abs=0)


def test_growing_pole_falls_to_two_poles(record):
    # the common mode of 3 mm of minimum-pitch met1 under this load
    lines = record["met1_s0p14"]
    moments = mode_moments(line_resistance(lines), maxwell_matrix(lines), 3e-3, LOADS[0], 6)[0]
    with pytest.raises(FitError, match="does not decay"):
        pade_three_pole(moments)
    assert reduce_mode(moments).order == 2


def test_complex_poles_fall_to_two_poles():
    # a damped pair at -4e9 +- 3e9 j beside a real pole at 1e9
    real = PoleResidue((1.0e9,), (0.8e9,)).moments(6)
    pair = [2.0 * ((4.0e9 + 3.0e9j) ** -(n + 1) * (0.5e9 + 0.1e9j) * (-1) ** n).real for n in range(6)]
    moments = [a + b for a, b in zip(real, pair)]
    with pytest.raises(FitError, match="complex"):
        pade_three_pole(moments)
    model = reduce_mode(moments)
    assert model.order == 2 or model.one_pole_limit


def test_order_pick_is_the_same_in_both_orders_of_the_candidates(record):
    lines = record["met1_s0p14"]
    growing, valid, _ = mode_moments(line_resistance(lines), maxwell_matrix(lines), 3e-3, LOADS[0], 6)
    assert reduce_mode(valid, (3, 2)) == reduce_mode(valid, (2, 3))
    assert reduce_mode(valid, (3, 2)).order == 3
    assert reduce_mode(growing, (3, 2)) == reduce_mode(growing, (2, 3))
    assert reduce_mode(growing, (2, 3)).order < 3
    assert reduce_mode(valid, (2,)).order == 2


def test_garbled_moments_and_orders_fail():
    with pytest.raises(FitError, match="m0 to m5"):
        pade_three_pole([1.0, -1.0, 0.5, -0.2, 0.1])
    with pytest.raises(FitError, match="not finite"):
        pade_three_pole([1.0, -1.0, 0.5, float("nan"), 0.1, -0.05])
    with pytest.raises(FitError, match="time scale"):
        pade_three_pole([1.0, 1.0, 0.5, -0.2, 0.1, -0.05])
    with pytest.raises(ValueError, match="drawn from"):
        reduce_mode([1.0] * 6, (4,))
    with pytest.raises(ValueError, match="drawn from"):
        reduce_mode([1.0] * 6, ())
