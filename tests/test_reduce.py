import math

import pytest
from scipy.optimize import brentq

from dacrel.lines.reduce import (DEGENERATE, POLE_PRODUCT, POLE_SEPARATION, SECOND_MOMENT, FitError,
                                 PoleResidue, direct_two_pole, second_pole)

OPEN_LINE = [1.0, -1 / 2, 5 / 24, -61 / 720]


def test_open_line_poles_first_reading():
    model = direct_two_pole(OPEN_LINE, SECOND_MOMENT)
    assert model.poles[0] == pytest.approx(2.459, abs=5e-4)
    assert model.poles[1] == pytest.approx(18.67, abs=5e-3)
    # exact first pole of sech(sqrt(s)) is (pi/2)^2
    assert model.poles[0] == pytest.approx((math.pi / 2) ** 2, rel=0.004)
    assert model.moments(3) == pytest.approx(OPEN_LINE[:3], rel=1e-12, abs=0)


def test_open_line_poles_second_reading_keep_the_pade_product():
    model = direct_two_pole(OPEN_LINE, POLE_PRODUCT)
    m0, m1, m2, m3 = OPEN_LINE
    assert model.poles[0] * model.poles[1] == pytest.approx((m0 * m2 - m1 ** 2) / (m1 * m3 - m2 ** 2))
    assert model.moments(2) == pytest.approx(OPEN_LINE[:2], rel=1e-12, abs=0)


def test_known_two_pole_function_is_recovered():
    # A line's fast residue has the opposite sign. With both residues positive,
    # m2^2 <= m1 m3 always holds and the one-pole limit is taken instead.
    known = PoleResidue((2.0e9, 60.0e9), (2.4e9, -12.0e9))
    model = direct_two_pole(known.moments(4), SECOND_MOMENT)
    assert not model.one_pole_limit
    assert model.poles[0] == pytest.approx(2.0e9, rel=1e-3)
    assert model.residues[0] == pytest.approx(2.4e9, rel=2e-3)
    assert model.poles[1] == pytest.approx(60.0e9, rel=0.05)
    assert model.residues[1] == pytest.approx(-12.0e9, rel=0.05)
    assert model.moments(3) == pytest.approx(known.moments(3), rel=1e-10, abs=0)


@pytest.mark.parametrize("reading", [SECOND_MOMENT, POLE_PRODUCT])
def test_positive_residues_keep_two_poles(reading):
    # a heavy pi load's own R_L C_L2 pole: m2^2 < m1 m3, yet p2 is a real decay rate
    known = PoleResidue((2.0e9, 30.0e9), (1.6e9, 12.0e9))
    moments = known.moments(4)
    assert moments[2] ** 2 < moments[1] * moments[3]
    model = direct_two_pole(moments, reading)
    assert not model.one_pole_limit
    assert model.poles[0] == pytest.approx(-moments[2] / moments[3])
    assert model.poles[1] > 0.0 and min(model.residues) > 0.0
    assert model.moments(2) == pytest.approx(moments[:2], rel=1e-12, abs=0)


def test_single_pole_function_is_recovered_exactly():
    known = PoleResidue((3.0e9,), (3.0e9,))
    model = direct_two_pole(known.moments(4))
    assert model.one_pole_limit
    assert model.poles == pytest.approx((3.0e9,))
    assert model.residues == pytest.approx((3.0e9,))


def _with_m3(m3):
    return [1.0, -0.5, 5 / 24, m3]


@pytest.mark.parametrize("reading", [SECOND_MOMENT, POLE_PRODUCT])
def test_just_past_the_one_pole_condition(reading):
    # m2^2 = m1 m3 at m3 = m2^2 / m1; within DEGENERATE of it the moments hold one pole
    edge = (5 / 24) ** 2 / -0.5
    assert direct_two_pole(_with_m3(edge * (1 - 0.5 * DEGENERATE)), reading).one_pole_limit
    assert direct_two_pole(_with_m3(edge * (1 + 0.5 * DEGENERATE)), reading).one_pole_limit
    assert not direct_two_pole(_with_m3(edge * (1 - 2 * DEGENERATE)), reading).one_pole_limit


def test_just_past_p2_zero():
    # first reading: p2 changes sign where m0 m3 = m1 m2, here with m2^2 > m1 m3
    m0, m1, m2 = 1.0, -1.0, 1.2
    edge = m1 * m2 / m0
    just_inside = direct_two_pole([m0, m1, m2, edge * 0.999], SECOND_MOMENT)
    assert not just_inside.one_pole_limit and just_inside.poles[1] > 0.0
    past = [m0, m1, m2, edge * 1.001]
    assert m2 * m2 > m1 * past[3]
    assert direct_two_pole(past, SECOND_MOMENT).one_pole_limit


def test_just_past_p2_zero_second_reading():
    # second reading: p2 changes sign where m0 m2 = m1^2, here with m2^2 > m1 m3
    m0, m1, m3 = 1.0, -1.0, -0.5
    edge = m1 * m1 / m0
    just_inside = direct_two_pole([m0, m1, edge * 0.999, m3], POLE_PRODUCT)
    assert not just_inside.one_pole_limit and just_inside.poles[1] > 0.0
    past = [m0, m1, edge * 1.001, m3]
    assert past[2] ** 2 > m1 * m3
    assert direct_two_pole(past, POLE_PRODUCT).one_pole_limit


def test_just_past_p1_zero():
    with pytest.raises(FitError, match="first pole"):
        direct_two_pole([1.0, -0.5, -1e-30, -0.08])
    assert direct_two_pole([1.0, -0.5, 1e-30, -0.08]).poles[0] > 0.0


def test_equal_poles_are_a_fit_error_and_just_past_is_not():
    m0, m1, m2 = 1.0, -1.0, 0.5

    def gap(m3):
        p1 = -m2 / m3
        return second_pole(m0, m1, m2, m3, p1, SECOND_MOMENT) - p1

    equal = brentq(gap, -0.15, -0.14, xtol=1e-18)
    assert m2 * m2 > m1 * equal
    p1 = -m2 / equal
    slope = (gap(equal * (1 + 1e-7)) - gap(equal)) / (equal * 1e-7)
    past = equal + 4 * POLE_SEPARATION * p1 / abs(slope)
    inside = equal + 0.25 * POLE_SEPARATION * p1 / abs(slope)
    with pytest.raises(FitError, match="equal"):
        direct_two_pole([m0, m1, m2, inside], SECOND_MOMENT)
    model = direct_two_pole([m0, m1, m2, past], SECOND_MOMENT)
    assert model.order == 2


def test_equal_poles_second_reading():
    m0, m1, m2 = 1.0, -1.0, 0.5

    def gap(m3):
        p1 = -m2 / m3
        return second_pole(m0, m1, m2, m3, p1, POLE_PRODUCT) - p1

    low, high = -0.2, -0.16
    assert gap(low) * gap(high) < 0
    equal = brentq(gap, low, high, xtol=1e-18)
    assert m2 * m2 > m1 * equal
    p1 = -m2 / equal
    slope = (gap(equal * (1 + 1e-7)) - gap(equal)) / (equal * 1e-7)
    with pytest.raises(FitError, match="equal"):
        direct_two_pole([m0, m1, m2, equal + 0.25 * POLE_SEPARATION * p1 / abs(slope)], POLE_PRODUCT)
    assert direct_two_pole([m0, m1, m2, equal + 4 * POLE_SEPARATION * p1 / abs(slope)],
                           POLE_PRODUCT).order == 2


def test_zero_third_moment_is_a_fit_error():
    with pytest.raises(FitError, match="m3 is zero"):
        direct_two_pole([1.0, -0.5, 5 / 24, 0.0])


@pytest.mark.parametrize("moments", [[1.0, -0.5, 5 / 24], [1.0, float("nan"), 0.2, -0.08],
                                     [1.0, -0.5, float("inf"), -0.08]])
def test_missing_or_garbled_moments_fail(moments):
    with pytest.raises(FitError):
        direct_two_pole(moments)


def test_unknown_reading_fails():
    with pytest.raises(ValueError):
        direct_two_pole(OPEN_LINE, "third")


def test_time_constants_do_not_depend_on_pole_order():
    a = PoleResidue((2.0, 13.0), (1.7, 13 * (1 - 1.7 / 2)))
    b = PoleResidue((13.0, 2.0), (13 * (1 - 1.7 / 2), 1.7))
    assert a.time_constants() == pytest.approx(b.time_constants())
    assert a.time_constants()[0] == pytest.approx(0.5)
    assert a.time_constants()[1] == pytest.approx(1 / 13)


def test_zero_of_a_coupling_term_is_not_formed():
    # b0 = k1 p2 + k2 p1 exactly zero: residues stay finite and there is no tau_z
    coupling = PoleResidue((2.0, 5.0), (2.0, -5.0))
    assert coupling.dc_gain == 0.0
    assert coupling.time_constants()[2] is None


def test_even_mode_of_the_review_case_takes_the_one_pole_limit():
    # even mode of minimum-pitch met1 (mostly ground capacitance), 1.62 mm, pi 94 ohm 134/216 fF
    import numpy as np
    from dacrel.geometry.record import load_record
    from dacrel.lines.quiet import pi_load, quiet_line_model

    line = load_record()["met1_s0p14"]
    c1, c2, c3 = line.c_ground_ff_per_um
    c12, c23, c13 = line.c12_ff_per_um, line.c23_ff_per_um, line.c13_ff_per_um
    maxwell = np.array([[c1 + c12 + c13, -c12, -c13], [-c12, c2 + c12 + c23, -c23],
                        [-c13, -c23, c3 + c13 + c23]])
    even = min(np.linalg.eigvalsh(maxwell))
    model = quiet_line_model(line.r_ohm_per_um[1], even, 1620, pi_load(94, 134, 216))
    assert model.one_pole_limit
    odd = max(np.linalg.eigvalsh(maxwell))
    assert not quiet_line_model(line.r_ohm_per_um[1], odd, 1620, pi_load(94, 134, 216)).one_pole_limit
