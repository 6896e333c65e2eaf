import math

import numpy as np
import pytest

from dacrel.geometry.record import load_record
from dacrel.lines.delay import (CrossingTable, TableRangeError, bracketed_crossing, build_table,
                                newton_step, normalised_model, quiet_crossing)
from dacrel.lines.quiet import pi_load, quiet_line_model
from dacrel.lines.reduce import FitError, PoleResidue
from dacrel.lines.table import (FAST_AXIS, INPUT_AXIS, THRESHOLD_AXIS, ZERO_AXIS, default_table)
from dacrel.lines.waveforms import exponential_time_constant
from dacrel.study.sweep import quiet_ratio_sweep

AXES = (np.array([0.1, 0.4, 0.9]), np.array([0.0, 0.05, 0.2]),
        np.array([-0.12, -0.02, 0.0, 0.02]), np.array([0.004, 0.1, 1.0, 2.5]))
COEFFICIENTS = (1.3, -0.7, 2.9, 0.37)


def _multilinear(point):
    # every corner of every cell differs, and a swapped axis changes the value
    a, b, c, d = (c * v for c, v in zip(COEFFICIENTS, point))
    return 5.0 + a + b + c + d + a * b - 0.5 * c * d + 0.25 * a * c * d + 0.1 * a * b * c * d


def _synthetic():
    grid = np.meshgrid(*AXES, indexing="ij")
    return CrossingTable(AXES, _multilinear(grid))


def test_corners_of_the_synthetic_table_all_differ():
    values = _synthetic().values
    assert len(np.unique(np.round(values, 12))) == values.size


@pytest.mark.parametrize("point", [
    (0.23, 0.0, -0.02, 0.1),        # off the grid in the threshold axis
    (0.4, 0.031, -0.02, 0.1),       # fast ratio
    (0.4, 0.05, -0.071, 0.1),       # zero ratio
    (0.4, 0.05, -0.02, 0.47),       # input ratio
    (0.77, 0.16, 0.013, 2.2),       # last interval of every axis
    (0.12, 0.01, -0.11, 0.005),     # first interval of every axis
    (0.9, 0.2, 0.02, 2.5),          # far corner itself
])
def test_interpolation_off_the_grid_is_multilinear(point):
    assert _synthetic().lookup(*point) == pytest.approx(_multilinear(point), rel=1e-12)


@pytest.mark.parametrize("axis", range(4))
@pytest.mark.parametrize("side", ["low", "high"])
def test_query_just_past_an_axis_fails(axis, side):
    point = [0.4, 0.05, -0.02, 0.1]
    edge = AXES[axis][0] if side == "low" else AXES[axis][-1]
    step = 1e-9 * max(abs(edge), 1.0)
    point[axis] = edge - step if side == "low" else edge + step
    with pytest.raises(TableRangeError):
        _synthetic().lookup(*point)
    point[axis] = edge
    _synthetic().lookup(*point)


def test_built_table_matches_a_bracketed_solve_on_and_off_the_grid():
    table = build_table(*AXES)
    for point in [(0.4, 0.05, -0.02, 0.1), (0.9, 0.2, 0.02, 2.5), (0.1, 0.0, -0.12, 0.004)]:
        model = normalised_model(point[1], point[2])
        assert table.lookup(*point) == pytest.approx(bracketed_crossing(model, point[3], point[0]),
                                                     rel=1e-9)


def test_single_pole_entry_against_closed_form():
    # one pole under a step: t = -ln(1 - x)
    table = default_table()
    assert table.lookup(0.5, 0.0, 0.0, INPUT_AXIS[0]) == pytest.approx(math.log(2), rel=0.02)


def test_one_newton_step_against_the_bracketed_root():
    table = default_table()
    line = load_record()["met1_s0p14"]
    for length, transition, fraction in [(1000, 50, 0.5), (4700, 430, 0.3), (2600, 120, 0.7)]:
        model = quiet_line_model(line.r_ohm_per_um[1], line.victim_grounded_ff_per_um, length,
                                 pi_load(120, 70, 230))
        tau = exponential_time_constant(transition * 1e-12)
        crossing = quiet_crossing(table, model, tau, fraction)
        exact = bracketed_crossing(model, tau, fraction)
        assert crossing.time == pytest.approx(exact, rel=1e-6, abs=0)
        assert abs(crossing.guess - exact) < 0.01 * exact


def test_bracketed_solve_takes_the_last_of_three_crossings():
    # step response 1 - e^-0.5t + 1.5 e^-2t - 1.5 e^-8t rises past 0.68, dips below and rises again
    model = PoleResidue((0.5, 2.0, 8.0), (0.5, -3.0, 12.0))
    times = np.linspace(0, 20, 20001)
    from dacrel.lines.waveforms import response
    values, _ = response(model, 0.0, times)
    crossings = np.flatnonzero(np.diff(np.sign(values - 0.68)))
    assert len(crossings) == 3
    assert bracketed_crossing(model, 0.0, 0.68) == pytest.approx(times[crossings[-1]], abs=2e-3)


def test_newton_with_a_flat_slope_fails():
    model = normalised_model(0.1, -0.05)
    with pytest.raises(FitError):
        newton_step(model, 0.2, 0.5, -1.0)


def test_axes_cover_the_swept_study_range():
    ranges, models, _ = quiet_ratio_sweep(load_record())
    assert models > 0
    for name, axis in (("fast_ratio", FAST_AXIS), ("zero_ratio", ZERO_AXIS), ("input_ratio", INPUT_AXIS)):
        low, high = ranges[name]
        assert axis[0] <= low and high <= axis[-1], name
    assert THRESHOLD_AXIS[0] <= 0.3 and THRESHOLD_AXIS[-1] >= 0.7


def test_axes_cover_the_driver_chain_on_every_cell():
    """Design review row 29: the driver chain hands the table tau_in/tau_slow up to about 40."""
    from dacrel.cells.states import LINE_PINS
    from dacrel.cells.tables import read_cells
    from dacrel.drivers.sweep import REVIEW_NET, case_net, driver_ratio_sweep
    from dacrel.study.cases import study_draw
    from pathlib import Path

    record = load_record()
    library = read_cells(Path(__file__).resolve().parents[1] / "lib" / "dacrel_hd__tt_025C_1v80.lib",
                         list(LINE_PINS))
    nets = [case_net(case) for case in study_draw(record)[:6]] + [REVIEW_NET]
    ranges, count = driver_ratio_sweep(record, library, nets)
    assert count == len(LINE_PINS) * 2 * (6 * 3 + 1)
    for name, axis in (("fast_ratio", FAST_AXIS), ("zero_ratio", ZERO_AXIS), ("input_ratio", INPUT_AXIS)):
        low, high = ranges[name]
        assert axis[0] <= low and high <= axis[-1], name
    # the weak drivers reach well past the ideal edges' 2.5
    assert ranges["input_ratio"][1] > 30


def test_the_input_axis_keeps_its_first_values():
    assert np.allclose(INPUT_AXIS[:31], np.geomspace(0.004, 2.5, 31), rtol=1e-15)
    assert np.all(np.diff(np.log(INPUT_AXIS)) == pytest.approx(np.log(INPUT_AXIS[1] / INPUT_AXIS[0]), rel=1e-9))
