import math
import re
from pathlib import Path

import pytest

from dacrel.cells import nldm
from dacrel.cells.nldm import (ABSOLUTE_BOUND, MAX_POINTS, NEGATIVE, NON_UNATE, POSITIVE, TABLES, ArcSimulator,
                               DeckSpec, EdgeResult, NldmError, PointPlan, PointResult, arc_sense, cached_points,
                               check_points, check_states, characterise_arc, edge_results, grid_points,
                               measure_names, output_edge, pick_point, plan_point, read_points, refine, render_deck,
                               slowest, start_axis, table_accuracy, worst_intervals)
from dacrel.kit import KitError, liberty_header, liberty_path, pdk_root
from dacrel.spice.ngspice import run_ngspice

CASES = Path(__file__).parent / "cases" / "cells"
PS = 1e-12
FF = 1e-15

SMALL_TRANSITIONS = (1e-10, 2e-10, 4e-10)
SMALL_LOADS = (1e-14, 2e-14, 4e-14)

# the kit header's threshold attributes, written out for the tests that run no deck
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}


def edge(delay, transition=None):
    return EdgeResult(delay, 2 * abs(delay) + PS if transition is None else transition, 0.0, 1e-9)


def synthetic(function, **others):
    """evaluate() taking every table from function(transition, load), unless a table is named in others."""
    calls = []

    def value(table, point):
        return others.get(table, function)(*point)

    def evaluate(points, states=None):
        calls.append(list(points))
        return {point: PointResult(0, EdgeResult(value("cell_rise", point), value("rise_transition", point), 0, 1),
                                   0, EdgeResult(value("cell_fall", point), value("fall_transition", point), 0, 1))
                for point in points}

    evaluate.calls = calls
    return evaluate


def bilinear(x, y):
    return 400 * PS + 0.3 * x + 2e3 * y + 1e13 * x * y


def bumped(base, point, bump):
    return lambda x, y: base(x, y) + (bump if (x, y) == point else 0.0)


def bump_for(ratio, value, bound=nldm.RELATIVE_BOUND):
    """The bump that puts a value at ratio times the relative bound of the bumped value."""
    return ratio * bound * value / (1 - ratio * bound)


def accuracy_of(evaluate, transitions, loads):
    """Refine, then hold the tables to their off-grid points and check points, as characterise_arc does."""
    found = refine(evaluate, transitions, loads)
    grid = {point: found.values[point] for point in grid_points(found.transitions, found.loads)}
    off_grid = {point: value for point, value in found.values.items() if point not in grid}
    checks = evaluate(check_points(found.transitions, found.loads))
    return found, table_accuracy(grid, found.transitions, found.loads, off_grid, checks)


# refinement rounds

def test_bilinear_surface_needs_no_point():
    evaluate = synthetic(bilinear)
    found = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert (len(found.transitions), len(found.loads), found.rounds) == (7, 7, 1)
    # grid, transition-edge and load-edge midpoints, centres
    assert [len(batch) for batch in evaluate.calls] == [49 + 42 + 42 + 36]


@pytest.mark.parametrize("table", TABLES)
def test_transition_edge_just_past_two_percent_adds_a_transition(table):
    point = (nldm.midpoint(*SMALL_TRANSITIONS[:2]), SMALL_LOADS[1])
    base = bilinear(*point)
    assert nldm.RELATIVE_BOUND * base > ABSOLUTE_BOUND
    evaluate = synthetic(bilinear, **{table: bumped(bilinear, point, bump_for(1.001, base))})
    found = refine(evaluate, SMALL_TRANSITIONS, SMALL_LOADS)
    assert found.transitions == tuple(sorted(SMALL_TRANSITIONS + (point[0],)))
    assert found.loads == SMALL_LOADS
    # the first round, then the new transition edges' midpoints and the new cells' centres
    assert [len(batch) for batch in evaluate.calls] == [9 + 6 + 6 + 4, 2 * 3 + 2 * 2]


@pytest.mark.parametrize("table", TABLES)
def test_load_edge_just_past_two_percent_adds_a_load(table):
    point = (SMALL_TRANSITIONS[2], nldm.midpoint(*SMALL_LOADS[1:]))
    base = bilinear(*point)
    evaluate = synthetic(bilinear, **{table: bumped(bilinear, point, bump_for(1.001, base))})
    found = refine(evaluate, SMALL_TRANSITIONS, SMALL_LOADS)
    assert (found.transitions, found.loads) == (SMALL_TRANSITIONS, tuple(sorted(SMALL_LOADS + (point[1],))))


@pytest.mark.parametrize("table", TABLES)
def test_edge_just_inside_two_percent_keeps_the_grid(table):
    point = (nldm.midpoint(*SMALL_TRANSITIONS[:2]), SMALL_LOADS[1])
    base = bilinear(*point)
    found = refine(synthetic(bilinear, **{table: bumped(bilinear, point, bump_for(0.999, base))}),
                   SMALL_TRANSITIONS, SMALL_LOADS)
    assert (found.transitions, found.loads, found.rounds) == (SMALL_TRANSITIONS, SMALL_LOADS, 1)


def test_a_centre_alone_adds_no_value():
    # a bump at a centre leaves both axes' edge midpoints on their lines
    point = nldm.centre(SMALL_TRANSITIONS, SMALL_LOADS, 0, 0)
    evaluate = synthetic(bilinear, cell_rise=bumped(bilinear, point, bump_for(3, bilinear(*point))))
    found = refine(evaluate, SMALL_TRANSITIONS, SMALL_LOADS)
    assert (found.transitions, found.loads, found.rounds) == (SMALL_TRANSITIONS, SMALL_LOADS, 1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("bump, refined", [(1.001 * PS, True), (0.999 * PS, False)])
def test_one_picosecond_floor_where_the_delay_crosses_zero(sign, bump, refined):
    # delay through zero at a transition edge's midpoint, negative on one side of it
    point = (nldm.midpoint(*SMALL_TRANSITIONS[:2]), SMALL_LOADS[0])

    def crossing(x, y):
        return sign * 100 * PS * (x - point[0]) / 1e-10 + 1e3 * (y - point[1])

    assert abs(crossing(*point)) < 1e-6 * PS
    assert crossing(SMALL_TRANSITIONS[0], SMALL_LOADS[0]) * crossing(SMALL_TRANSITIONS[1], SMALL_LOADS[0]) < 0
    found = refine(synthetic(crossing, cell_fall=bumped(crossing, point, sign * bump)),
                   SMALL_TRANSITIONS, SMALL_LOADS)
    assert (point[0] in found.transitions) == refined
    assert found.loads == SMALL_LOADS


def test_curvature_along_one_axis_refines_that_axis_only():
    def along_transition(x, y):
        return 1e-10 * math.log(x / 1e-12) + 1e3 * y

    def along_load(x, y):
        return 1e-10 + 1e-10 * math.log(y / 1e-16) + 0.1 * x

    found = refine(synthetic(along_transition), start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(found.transitions) > 7 and len(found.loads) == 7
    found = refine(synthetic(along_load), start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(found.transitions) == 7 and len(found.loads) > 7


def test_an_axis_gains_at_most_two_values_a_round():
    def along_transition(x, y):
        return 1e-10 * math.log(x / 1e-12) + 1e3 * y

    evaluate = synthetic(along_transition)
    found = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    # each round after the first adds two transitions and simulates their edges and cells alone
    assert len(found.transitions) == 7 + 2 * (found.rounds - 1)
    asked = [point for batch in evaluate.calls for point in batch]
    assert len(asked) == len(set(asked)) == len(found.values)


@pytest.mark.parametrize("misses, expected", [
    ({0: 1.5, 1: 3.0, 2: 2.0}, (1, 2)),
    ({0: 2.0, 1: 3.0, 2: 1.5}, (1, 0)),
    ({0: 1.001, 1: 1.0, 2: 0.5}, (0,)),
    ({0: 1.0, 1: 0.999}, ()),
])
def test_the_worst_two_edges_split_their_intervals(misses, expected):
    axis = (1.0, 2.0, 4.0, 8.0)
    assert worst_intervals(misses, axis, room=5) == tuple(nldm.midpoint(axis[i], axis[i + 1]) for i in expected)


@pytest.mark.parametrize("room, count", [(0, 0), (1, 1), (2, 2), (9, 2)])
def test_room_left_on_an_axis_limits_the_gain(room, count):
    assert len(worst_intervals({0: 3.0, 1: 2.0, 2: 4.0}, (1.0, 2.0, 4.0, 8.0), room)) == count


def curved(x, y):
    return PS * math.exp(x / 1e-9) + 1e3 * y


def test_rounds_stop_when_the_axis_holds_its_cap():
    evaluate = synthetic(curved)
    found = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(found.transitions) == MAX_POINTS == 25 and len(found.loads) == 7
    assert found.transitions_capped and not found.loads_capped
    misses = nldm.interval_misses(found.values, found.transitions, found.loads)
    assert max(misses["transition"].values()) > 1


def test_axis_one_short_of_the_cap_takes_one_value():
    transitions = start_axis(*nldm.TRANSITION_RANGE, count=MAX_POINTS - 1)
    found = refine(synthetic(curved), transitions, start_axis(*nldm.LOAD_RANGE))
    assert len(found.transitions) == MAX_POINTS and found.rounds == 2


def test_axis_past_the_cap_fails():
    with pytest.raises(ValueError, match="more than the cap"):
        refine(synthetic(bilinear), start_axis(*nldm.TRANSITION_RANGE, count=MAX_POINTS + 1), SMALL_LOADS)


@pytest.mark.parametrize("axis", [(1e-10,), (2e-10, 1e-10, 4e-10), (1e-10, 1e-10), (-1e-10, 1e-10)])
def test_garbled_axis_fails(axis):
    with pytest.raises(ValueError, match="axis must"):
        refine(synthetic(bilinear), axis, SMALL_LOADS)


def test_evaluator_that_drops_a_point_fails():
    def short(points, states=None):
        return dict(list(synthetic(bilinear)(points).items())[1:])
    with pytest.raises(NldmError, match="got 24 back"):
        refine(short, SMALL_TRANSITIONS, SMALL_LOADS)


# side states in the rounds

def state_evaluator(delays):
    """evaluate() over states whose rising delays are delays[state](x, y); falls copy the first state."""
    calls = []

    def evaluate(points, states=None):
        states = states or {"rise": tuple(range(len(delays))), "fall": tuple(range(len(delays)))}
        calls.append((list(points), states))
        found = {}
        for point in points:
            rises = [EdgeResult(delays[state](*point), PS, 0, 1) for state in states["rise"]]
            falls = [EdgeResult(delays[0](*point), PS, 0, 1) for _ in states["fall"]]
            rise_state, rise = nldm.pick_from(states["rise"], rises)
            fall_state, fall = nldm.pick_from(states["fall"], falls)
            found[point] = PointResult(rise_state, rise, fall_state, fall)
        return found

    evaluate.calls = calls
    return evaluate


def test_a_state_never_slowest_drops_out_of_the_rounds():
    delays = [lambda x, y: 100 * PS + 1e-10 * math.log(x / 1e-12), lambda x, y: 50 * PS + 0 * x,
              lambda x, y: 100 * PS + 1e-10 * math.log(x / 1e-12) + (1 * PS if x > 1e-9 else 0)]
    evaluate = state_evaluator(delays)
    found = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE), state_count=3)
    assert found.kept == {"rise": (0, 2), "fall": (0,)}
    assert found.rounds > 1
    assert [states for _, states in evaluate.calls[1:]] == [{"rise": (0, 2), "fall": (0,)}] * (found.rounds - 1)
    assert evaluate.calls[0][1] == {"rise": (0, 1, 2), "fall": (0, 1, 2)}


def point_results(point, delays):
    """{(point, state, output edge): EdgeResult} from {(state, output edge): delay}"""
    return {(point, state, output): edge(delay) for (state, output), delay in delays.items()}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_picks_over_the_states_run_keep_the_slowest_in_both_orders(order):
    # a kept state 0 and dropped states 2 and 3 that the rule runs again; 60 and 45 ps change states by order
    point = (1e-10, 1e-14)
    second, third = (60 * PS, 45 * PS) if order == (0, 1) else (45 * PS, 60 * PS)
    results = point_results(point, {(0, "rise"): 80 * PS, (0, "fall"): 30 * PS, (2, "rise"): second,
                                    (2, "fall"): second, (3, "rise"): third, (3, "fall"): third})
    picked = nldm.pick_results(results, point, {"rise": (0, 2, 3), "fall": (0, 2, 3)})
    assert (picked.rise_state, picked.rise.delay) == (0, 80 * PS)
    assert (picked.fall_state, picked.fall.delay) == ((2 if order == (0, 1) else 3), 60 * PS)
    only_kept = nldm.pick_results(results, point, {"rise": (0,), "fall": (0,)})
    assert (only_kept.fall_state, only_kept.fall.delay) == (0, 30 * PS)


def test_a_tie_between_states_run_keeps_the_lower_state():
    point = (1e-10, 1e-14)
    results = point_results(point, {(1, "rise"): 10 * PS, (3, "rise"): 10 * PS, (1, "fall"): 10 * PS,
                                    (5, "fall"): 10 * PS})
    picked = nldm.pick_results(results, point, {"rise": (1, 3), "fall": (1, 5)})
    assert (picked.rise_state, picked.fall_state) == (1, 1)


def test_a_pick_of_a_state_not_run_fails():
    point = (1e-10, 1e-14)
    results = point_results(point, {(0, "rise"): 10 * PS, (0, "fall"): 10 * PS})
    with pytest.raises(KeyError):
        nldm.pick_results(results, point, {"rise": (0, 1), "fall": (0,)})


# dropped side states

FIRST_TRANSITIONS = (1e-11, 1e-10, 1e-9)
FIRST_LOADS = (1e-15, 1e-14, 1e-13)


def first_round_delays(kept_delay, dropped_delay):
    """Delays of a kept state 0 and a dropped state 1, both output edges, at every first-round point."""
    points = nldm.round_points(FIRST_TRANSITIONS, FIRST_LOADS)
    delays = {}
    for x, y in points:
        for output in ("rise", "fall"):
            delays[((x, y), 0, output)] = kept_delay(x, y)
            delays[((x, y), 1, output)] = dropped_delay(x, y)
    return delays


def first_axes():
    return start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE)


def test_a_constant_gap_at_a_large_delay_is_not_run_again():
    """a222oi_1 A1: the dropped states trail by an almost constant 29 ps at delays of nanoseconds."""
    delays = first_round_delays(lambda x, y: 3e-9 + 1e3 * y, lambda x, y: 3e-9 + 1e3 * y - 29 * PS)
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0,), "fall": (0,)}, 2)
    assert rerun == {"rise": {1: set()}, "fall": {1: set()}}


def test_a_gap_that_grows_with_the_load_is_not_run_again():
    """a222oi_1 C1 rising, dropped state 0 in one first-round cell of the cold run's first round: its gap
    grows from 140.5 ps to 385.5 ps across the loads and hardly moves along the transitions. The gap's change
    across the cell (245 ps) exceeds its least value, but it follows the bilinear of its corners, so its least
    value lies at a corner and it cannot close."""
    loads = (FIRST_LOADS[1], FIRST_LOADS[2])

    def gap(x, y):
        u = (math.log10(x) + 11) / 2
        v = (y - loads[0]) / (loads[1] - loads[0])
        return (140.54 - 8.77 * u + 244.95 * v) * PS

    delays = first_round_delays(lambda x, y: 2e-9, lambda x, y: 2e-9 - gap(x, y))
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0,), "fall": (0,)}, 2)
    assert rerun["rise"][1] == set()


def test_a_small_moving_gap_is_run_again_in_its_cell_only():
    """The gap closes from 3 ps to 0.5 ps across the high-load cells, where the dropped state overtakes between
    the first round's points; in the low-load cells it stays at 20 ps."""
    def dropped(x, y):
        if y <= 1e-14:
            return 1e-9 - 20 * PS
        return 1e-9 - (3 * PS - 2.5 * PS * math.log10(y / 1e-14))

    delays = first_round_delays(lambda x, y: 1e-9, dropped)
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0,), "fall": (0,)}, 2)
    assert rerun["rise"][1] == {(0, 1), (1, 1)} and rerun["fall"][1] == {(0, 1), (1, 1)}
    # a point inside a flagged cell takes the dropped state, one in a clear cell does not
    assert nldm.states_at((3e-11, 5e-14), FIRST_TRANSITIONS, FIRST_LOADS, rerun) == {"rise": (1,), "fall": (1,)}
    assert nldm.states_at((3e-11, 5e-15), FIRST_TRANSITIONS, FIRST_LOADS, rerun) == {"rise": (), "fall": ()}


def test_a_dropped_state_that_overtakes_inside_a_cell_is_found():
    """Corner gaps of 2 to 14 ps that move, and a gap that bends down to 0.25 ps at the middle load and below
    zero a third of the way along it, between the first round's points: the cell is flagged, and a later point
    there takes the dropped state, which is the slower."""
    def gap(x, y):
        u = (x - FIRST_TRANSITIONS[0]) / (FIRST_TRANSITIONS[1] - FIRST_TRANSITIONS[0])
        v = (y - FIRST_LOADS[0]) / (FIRST_LOADS[1] - FIRST_LOADS[0])
        return (2 + 4 * u + 8 * v - 23 * v * (1 - v)) * PS

    kept = lambda x, y: 1e-9 + 1e3 * y
    dropped = lambda x, y: kept(x, y) - gap(x, y)
    delays = first_round_delays(kept, dropped)
    xs, ys = nldm.first_cell_axes(FIRST_TRANSITIONS, FIRST_LOADS, 0, 0)
    corners = [gap(x, y) for x in (xs[0], xs[2]) for y in (ys[0], ys[2])]
    assert min(corners) == pytest.approx(2 * PS) and max(corners) == pytest.approx(14 * PS)
    assert min(gap(x, y) for x in xs for y in ys) > 0
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0,), "fall": (0,)}, 2)
    assert (0, 0) in rerun["rise"][1]
    # a later point where the gap is below zero takes the dropped state in the pick
    point = (xs[0], ys[0] + 0.326 * (ys[2] - ys[0]))
    assert gap(*point) < 0
    assert nldm.states_at(point, FIRST_TRANSITIONS, FIRST_LOADS, rerun)["rise"] == (1,)
    ruled = nldm.rule_states(point, (FIRST_TRANSITIONS, FIRST_LOADS), rerun, {"rise": (0,), "fall": (0,)})
    assert ruled == {"rise": (0, 1), "fall": (0, 1)}
    results = point_results(point, {(0, "rise"): kept(*point), (1, "rise"): dropped(*point),
                                    (0, "fall"): kept(*point), (1, "fall"): dropped(*point)})
    picked = nldm.pick_results(results, point, ruled)
    assert picked.rise_state == 1 and picked.rise.delay == dropped(*point)


@pytest.mark.xfail(strict=True, reason="listed miss miss:gap_rule_unseen_bend: a gap that bends only between the "
                   "first round's points shows no departure, so the rule leaves the cell alone")
def test_a_dropped_state_that_overtakes_between_the_first_rounds_points_is_found():
    """Corner gaps of 2 to 10 ps that follow a plane at all nine first-round points, and a gap that dips below
    zero at a quarter of the load between them: the change across the cell (8 ps) exceeds the least gap, but
    the departure from the corners' bilinear is zero."""
    def gap(x, y):
        u = (x - FIRST_TRANSITIONS[0]) / (FIRST_TRANSITIONS[1] - FIRST_TRANSITIONS[0])
        v = (y - FIRST_LOADS[0]) / (FIRST_LOADS[1] - FIRST_LOADS[0])
        return (2 + 4 * u + 4 * v - 6 * (1 - u) * math.sin(2 * math.pi * v) ** 2) * PS

    kept = lambda x, y: 1e-9 + 1e3 * y
    delays = first_round_delays(kept, lambda x, y: kept(x, y) - gap(x, y))
    xs, ys = nldm.first_cell_axes(FIRST_TRANSITIONS, FIRST_LOADS, 0, 0)
    assert min(gap(x, y) for x in xs for y in ys) == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert gap(xs[0], ys[0] + 0.25 * (ys[2] - ys[0])) < 0
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0,), "fall": (0,)}, 2)
    assert (0, 0) in rerun["rise"][1]


def test_each_dropped_state_runs_over_all_the_points_that_need_it():
    rerun = {"rise": {1: {(0, 1)}, 2: {(0, 1), (1, 1)}}, "fall": {1: set()}}
    points = [(3e-11, 5e-14), (3e-10, 5e-14), (3e-11, 5e-15)]
    found = nldm.points_by_state(points, (FIRST_TRANSITIONS, FIRST_LOADS), rerun)
    assert found == {("rise", 1): [(3e-11, 5e-14)], ("rise", 2): [(3e-11, 5e-14), (3e-10, 5e-14)]}


CELL_XS = (1.0, 2.0, 3.0)
CELL_YS = (10.0, 20.0, 30.0)


def plane_gaps(least, bend=0.0):
    """Gaps of a cell that rise along both axes from least at its first corner, with the centre moved by bend."""
    gaps = [[least + (x - 1) * 2 * PS + (y - 10) * 0.5 * PS for y in CELL_YS] for x in CELL_XS]
    gaps[1][1] += bend
    return gaps


@pytest.mark.parametrize("gaps, closes", [
    (plane_gaps(5 * PS), False),
    # a plane: departure zero, so the least gap meets the 1 ps margin alone
    (plane_gaps(1.01 * PS), False), (plane_gaps(0.99 * PS), True),
    # the centre bent up by 3 ps: least 3.99 ps < 3 + 1 ps is false, least 3.98 ps... see the margins
    (plane_gaps(4.01 * PS, 3 * PS), False), (plane_gaps(3.99 * PS, 3 * PS), True),
    # bent down by 3 ps at the centre, which lies above the least corner by 2 + 5 = 7 ps
    (plane_gaps(4.01 * PS, -3 * PS), False), (plane_gaps(3.99 * PS, -3 * PS), True)])
def test_gap_rule_just_inside_and_past_its_limit(gaps, closes):
    assert nldm.gap_may_close(CELL_XS, CELL_YS, gaps) is closes


def test_departure_is_the_largest_of_the_five_inner_points():
    gaps = plane_gaps(10 * PS)
    gaps[0][1] += 1 * PS
    gaps[2][1] -= 2.5 * PS
    assert nldm.corner_departure(CELL_XS, CELL_YS, gaps) == pytest.approx(2.5 * PS)
    gaps[0][1], gaps[2][1] = gaps[0][1] - 3.5 * PS, gaps[2][1] + 3.5 * PS
    assert nldm.corner_departure(CELL_XS, CELL_YS, gaps) == pytest.approx(2.5 * PS)


@pytest.mark.parametrize("gaps", [[], [[PS, PS], [PS, PS]], [[PS] * 3, [PS] * 3]])
def test_gap_rule_needs_three_by_three_gaps(gaps):
    with pytest.raises(ValueError):
        nldm.gap_may_close(CELL_XS, CELL_YS, gaps)


def test_gap_rule_fails_on_a_gap_that_is_not_a_number():
    gaps = plane_gaps(5 * PS)
    gaps[1][1] = float("nan")
    with pytest.raises(ValueError):
        nldm.gap_may_close(CELL_XS, CELL_YS, gaps)


def test_probes_lie_at_the_middle_of_each_first_round_cell_in_the_logarithm():
    assert nldm.probe_points((1e-11, 4e-11, 1e-9), (1e-15, 1e-13)) == [(2e-11, 1e-14), (2e-10, 1e-14)]


def test_gap_runs_from_the_slowest_kept_state():
    # kept states 0 and 2; the dropped state 1 trails state 2 by a constant 10 ps, and state 0 by up to 40 ps
    points = nldm.round_points(FIRST_TRANSITIONS, FIRST_LOADS)
    delays = {}
    for x, y in points:
        for output in ("rise", "fall"):
            delays[((x, y), 0, output)] = 1e-9 + 3e13 * y * PS
            delays[((x, y), 1, output)] = 1e-9 - 10 * PS
            delays[((x, y), 2, output)] = 1e-9
    rerun = nldm.rerun_cells(delays, FIRST_TRANSITIONS, FIRST_LOADS, {"rise": (0, 2), "fall": (0, 2)}, 3)
    assert rerun["rise"][1] == set()


# accuracy of a finished table

def test_smooth_bilinear_table_meets_the_bound_everywhere():
    found, accuracy = accuracy_of(synthetic(bilinear), SMALL_TRANSITIONS, SMALL_LOADS)
    assert all(result.passed and result.ratio < 1e-6 for result in accuracy.values())
    # 12 edge midpoints and 4 centres off the grid, and two check points in each of the 4 cells
    assert {(result.points, result.checks) for result in accuracy.values()} == {(16 + 8, 8)}


def test_a_centre_past_five_percent_fails_while_its_checks_lie_inside():
    point = nldm.centre(SMALL_TRANSITIONS, SMALL_LOADS, 1, 0)
    base = bilinear(*point)
    bump = bump_for(1.1, base, nldm.CHECK_RELATIVE_BOUND)
    found, accuracy = accuracy_of(synthetic(bilinear, fall_transition=bumped(bilinear, point, bump)),
                                  SMALL_TRANSITIONS, SMALL_LOADS)
    assert (found.transitions, found.loads) == (SMALL_TRANSITIONS, SMALL_LOADS)
    miss = accuracy["fall_transition"]
    assert not miss.passed and miss.over == 1 and miss.kind == "off_grid"
    assert (miss.transition, miss.load) == point
    assert miss.ratio == pytest.approx(1.1, rel=1e-6) and miss.error == pytest.approx(-bump, rel=1e-6)
    assert all(accuracy[table].passed for table in TABLES if table != "fall_transition")


@pytest.mark.parametrize("ratio, passed", [(1.001, False), (0.999, True)])
def test_a_check_point_against_five_percent(ratio, passed):
    point = check_points(SMALL_TRANSITIONS, SMALL_LOADS)[5]
    base = bilinear(*point)
    evaluate = synthetic(bilinear, cell_rise=bumped(bilinear, point, bump_for(ratio, base, nldm.CHECK_RELATIVE_BOUND)))
    _, accuracy = accuracy_of(evaluate, SMALL_TRANSITIONS, SMALL_LOADS)
    miss = accuracy["cell_rise"]
    assert (miss.passed, miss.kind, (miss.transition, miss.load)) == (passed, "check", point)
    assert miss.ratio == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("bump, passed", [(2.002 * PS, False), (1.998 * PS, True)])
def test_a_check_point_near_zero_against_two_picoseconds(bump, passed):
    point = check_points(SMALL_TRANSITIONS, SMALL_LOADS)[0]

    def crossing(x, y):
        return 100 * PS * (x - point[0]) / 1e-10 + 1e3 * (y - point[1])

    _, accuracy = accuracy_of(synthetic(crossing, cell_fall=bumped(crossing, point, bump)),
                              SMALL_TRANSITIONS, SMALL_LOADS)
    assert accuracy["cell_fall"].passed == passed


def test_check_points_lie_at_thirds_in_the_logarithm():
    points = check_points((1e-11, 8e-11), (1e-15, 1e-12))
    assert points == [(2e-11, 1e-14), (4e-11, 1e-13)]


def test_no_point_off_the_grid_fails():
    grid = synthetic(bilinear)(grid_points(SMALL_TRANSITIONS, SMALL_LOADS))
    with pytest.raises(NldmError, match="no point off the grid"):
        table_accuracy(grid, SMALL_TRANSITIONS, SMALL_LOADS, {}, {})


# interpolation, off the grid in both axes and in the last interval

def test_lookup_in_the_last_cell_by_hand():
    transitions, loads = (1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13)
    corners = {(1e-10, 1e-14): 10 * PS, (1e-10, 1e-13): 30 * PS, (1e-9, 1e-14): 70 * PS, (1e-9, 1e-13): 150 * PS}
    values = synthetic(lambda x, y: corners.get((x, y), 5 * PS))(grid_points(transitions, loads))
    x = 1e-10 + 0.25 * 9e-10
    y = 1e-14 + 0.6 * 9e-14
    by_hand = 0.75 * 0.4 * 10 + 0.75 * 0.6 * 30 + 0.25 * 0.4 * 70 + 0.25 * 0.6 * 150
    assert nldm.interpolate(values, transitions, loads, (x, y))["cell_rise"] == pytest.approx(by_hand * PS, rel=1e-12,
                                                                                            abs=0)
    assert nldm.interpolate(values, transitions, loads, (1e-9, 1e-13))["cell_fall"] == 150 * PS


@pytest.mark.parametrize("point", [(2e-9, 1e-14), (1e-10, 2e-13), (5e-12, 1e-14), (1e-10, 5e-16)])
def test_lookup_off_the_axes_fails(point):
    transitions, loads = (1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13)
    values = synthetic(bilinear)(grid_points(transitions, loads))
    with pytest.raises(ValueError, match="lies off index_"):
        nldm.interpolate(values, transitions, loads, point)


# slowest side state

@pytest.mark.parametrize("delays, index", [((10 * PS, 12 * PS), 1), ((12 * PS, 10 * PS), 0),
                                           ((-5 * PS, -3 * PS), 1), ((-3 * PS, -5 * PS), 0)])
def test_slowest_state_in_both_orders(delays, index):
    assert slowest([edge(delay) for delay in delays])[0] == index


def test_tie_keeps_the_first_state():
    assert slowest([edge(10 * PS, 5 * PS), edge(10 * PS, 9 * PS)]) == (0, edge(10 * PS, 5 * PS))


@pytest.mark.parametrize("swap", [False, True])
def test_output_edges_pick_their_own_state(swap):
    # state A rises slowest, state B falls slowest; the transition follows the delay's state
    rises = [edge(50 * PS, 20 * PS), edge(40 * PS, 90 * PS)]
    falls = [edge(30 * PS, 15 * PS), edge(45 * PS, 10 * PS)]
    if swap:
        rises.reverse()
        falls.reverse()
    picked = pick_point(rises, falls)
    assert (picked.rise_state, picked.fall_state) == ((1, 0) if swap else (0, 1))
    assert picked.table_values() == {"cell_rise": 50 * PS, "rise_transition": 20 * PS,
                                     "cell_fall": 45 * PS, "fall_transition": 10 * PS}


def batched(measure):
    """ArcSimulator.measure_many from a fake measure(self, points, states) of one request."""
    def measure_many(self, requests):
        every = []
        for points, states in requests:
            found = measure(self, list(points), states)
            self.record(list(points), found)
            every.append(found)
        return every
    return measure_many


def test_arc_tables_hold_each_edge_of_its_own_state(monkeypatch):
    # mux2i_2 S: A0/A1 = 1/0 follows S, 0/1 inverts it; state 1 rises slowest, state 0 falls slowest
    states = [({"A0": 1, "A1": 0}, POSITIVE), ({"A0": 0, "A1": 1}, NEGATIVE)]

    def delay(state, output, x, y):
        if output == "rise":
            return (100 * PS if state == 0 else 120 * PS) + 0.1 * x + 1e3 * y
        return (90 * PS if state == 0 else 80 * PS) + 0.2 * x + 2e3 * y

    def measure(self, points, states=None):
        chosen = self.wanted(states)
        self.transients += sum(len(chosen[output]) for output in chosen) * len(points)
        return {(state, output): [EdgeResult(delay(state, output, x, y), 2 * delay(state, output, x, y),
                                             (state + 1) * (FF if output == "rise" else -0.1 * FF),
                                             (state + 1) * 1e-9) for x, y in points]
                for output in ("rise", "fall") for state in chosen[output]}

    monkeypatch.setattr(ArcSimulator, "measure_many", batched(measure))
    arc = characterise_arc("mux2i_2", "S", states, thresholds=THRESHOLDS)
    assert (arc.cell, arc.pin, arc.timing_sense, arc.senses) == ("mux2i_2", "S", NON_UNATE, (POSITIVE, NEGATIVE))
    assert arc.states == ((("A0", 1), ("A1", 0)), (("A0", 0), ("A1", 1)))
    assert arc.index_1 == start_axis(*nldm.TRANSITION_RANGE) and arc.index_2 == start_axis(*nldm.LOAD_RANGE)
    assert arc.index_1[0] == 10 * PS and arc.index_1[-1] == 10e-9
    assert arc.index_2[0] == 0.5 * FF and arc.index_2[-1] == 3e-12
    for i, x in enumerate(arc.index_1):
        for j, y in enumerate(arc.index_2):
            assert arc.cell_rise[i, j] == delay(1, "rise", x, y)
            assert arc.rise_transition[i, j] == 2 * delay(1, "rise", x, y)
            assert arc.cell_fall[i, j] == delay(0, "fall", x, y)
            assert arc.fall_transition[i, j] == 2 * delay(0, "fall", x, y)
    assert (arc.rise_state == 1).all() and (arc.fall_state == 0).all()
    assert (arc.rise_charge == 2 * FF).all() and (arc.rise_window == 2e-9).all()
    assert (arc.fall_charge == -0.1 * FF).all() and (arc.fall_window == 1e-9).all()
    assert not arc.transitions_capped and not arc.loads_capped
    assert arc.failed_tables == () and arc.rounds == 1
    # state 0 never rises slowest and state 1 never falls slowest, and their gaps are constant, so the check
    # points run the kept states alone; the first round runs every state, and so do the 36 probes
    assert arc.kept == {"rise": (1,), "fall": (0,)}
    assert arc.transients == 4 * (49 + 42 + 42 + 36) + 2 * 2 * 36 + 4 * 36
    assert {edge: (found.count, found.excess) for edge, found in arc.rule_misses.items()} == \
        {"rise": (0, 0.0), "fall": (0, 0.0)}
    assert {arc.accuracy[table].probes for table in TABLES} == {36}


def recording_measure(delay):
    """ArcSimulator.measure for two states that records the points and states of each call."""
    def measure(self, points, states=None):
        chosen = self.wanted(states)
        self.calls.append((list(points), chosen))
        self.transients += sum(len(chosen[output]) for output in chosen) * len(points)
        return {(state, output): [EdgeResult(delay(state, output, x, y), PS, 0, 1e-9) for x, y in points]
                for output in ("rise", "fall") for state in chosen.get(output, ())}
    return measure


def test_dropped_states_run_again_at_new_grid_points_and_checks(monkeypatch):
    # state 1 falls slower only between 15 and 16 ps, where the rounds add a transition and no first-round
    # point lies
    states = [({"A0": 1, "A1": 0}, POSITIVE), ({"A0": 0, "A1": 1}, NEGATIVE)]

    def delay(state, output, x, y):
        curve = 1e-10 * math.log(x / 1e-12) + 1e3 * y
        if output == "fall":
            return curve + (5 * PS if state == 1 and 15 * PS < x < 16 * PS else 0.0)
        return curve + (0.0 if state == 0 else -2 * PS)

    monkeypatch.setattr(ArcSimulator, "calls", [], raising=False)
    monkeypatch.setattr(ArcSimulator, "measure_many", batched(recording_measure(delay)))
    arc = characterise_arc("mux2i_2", "S", states, thresholds=THRESHOLDS)
    assert arc.kept == {"rise": (0,), "fall": (0,)} and arc.rounds > 1
    calls = ArcSimulator.calls
    assert calls[0][1] == {"rise": (0, 1), "fall": (0, 1)}
    assert all(chosen == {"rise": (0,), "fall": (0,)} for _, chosen in calls[1:arc.rounds])
    # state 1 falls as fast as state 0 at every first-round point, a gap of zero, so it runs again everywhere on
    # the falling edge; it rises 2 ps faster everywhere, a gap that follows its corners and is not less than
    # 1 ps. After the rounds one batch: the check points at the kept states, the probes at every state, and the
    # dropped state once over every later point and check point that needs it.
    checks, chosen = calls[arc.rounds]
    assert chosen == {"rise": (0,), "fall": (0,)}
    assert checks == check_points(arc.index_1, arc.index_2)
    probes, chosen = calls[arc.rounds + 1]
    assert chosen == {"rise": (0, 1), "fall": (0, 1)} and probes == nldm.probe_points(*first_axes())
    again, rest = calls[arc.rounds + 2]
    assert rest == {"fall": (1,)}
    first = set(calls[0][0])
    simulated = {point for points, _ in calls[:arc.rounds] for point in points}
    assert sorted(again) == sorted((simulated - first) | set(checks))
    assert set(grid_points(arc.index_1, arc.index_2)) - first <= set(again)
    assert len(calls) == arc.rounds + 3
    # the dropped state is slowest at a grid point added in the rounds, and the table holds it there
    i = next(k for k, x in enumerate(arc.index_1) if 15 * PS < x < 16 * PS)
    assert (arc.fall_state[i] == 1).all() and (arc.index_1[i], arc.index_2[0]) not in first


@pytest.mark.parametrize("count", [1, 2])
def test_one_pass_on_given_axes_simulates_the_grid_alone(monkeypatch, count):
    states = [({"A0": 1, "A1": 0}, POSITIVE), ({"A0": 0, "A1": 1}, NEGATIVE)][:count]
    monkeypatch.setattr(ArcSimulator, "calls", [], raising=False)
    monkeypatch.setattr(ArcSimulator, "measure_many",
                        batched(recording_measure(lambda state, output, x, y: x + 1e3 * y)))
    transitions = start_axis(*nldm.TRANSITION_RANGE, count=9)
    arc = characterise_arc("mux2i_2", "S", states, thresholds=THRESHOLDS, transitions=transitions,
                           loads=SMALL_LOADS, refined=False)
    assert (arc.index_1, arc.index_2, arc.accuracy, arc.rounds) == (transitions, SMALL_LOADS, None, 0)
    assert arc.transients == 9 * 3 * count * 2
    assert [sorted(points) for points, _ in ArcSimulator.calls] == [sorted(grid_points(transitions, SMALL_LOADS))]


def test_simulator_picks_each_edge_across_states():
    states = [({"A2": 1, "B1": 1, "B2": 0, "C1": 1, "C2": 0}, NEGATIVE),
              ({"A2": 1, "B1": 0, "B2": 0, "C1": 0, "C2": 0}, NEGATIVE)]

    def measure(self, points, states=None):
        return {(0, "rise"): [edge(60 * PS) for _ in points], (0, "fall"): [edge(40 * PS) for _ in points],
                (1, "rise"): [edge(55 * PS) for _ in points], (1, "fall"): [edge(54 * PS) for _ in points]}

    class Fake(ArcSimulator):
        measure_many = batched(measure)

    picked = Fake("a222oi_1", "A1", states, THRESHOLDS)([(1e-11, 1e-15), (1e-10, 1e-14)])
    assert {(value.rise_state, value.fall_state) for value in picked.values()} == {(0, 1)}


# side states and senses

@pytest.mark.parametrize("senses, expected", [((POSITIVE,), POSITIVE), ((NEGATIVE, NEGATIVE), NEGATIVE),
                                              ((POSITIVE, NEGATIVE), NON_UNATE), ((NEGATIVE, POSITIVE), NON_UNATE)])
def test_arc_sense(senses, expected):
    assert arc_sense(senses) == expected


@pytest.mark.parametrize("sense, input_edge, expected", [(POSITIVE, "rise", "rise"), (POSITIVE, "fall", "fall"),
                                                         (NEGATIVE, "rise", "fall"), (NEGATIVE, "fall", "rise")])
def test_output_edge(sense, input_edge, expected):
    assert output_edge(sense, input_edge) == expected


@pytest.mark.parametrize("cell, pin, states, message", [
    ("nand3_2", "A", [({"B": 1}, NEGATIVE)], "exactly"),
    ("nand3_2", "A", [({"B": 1, "C": 1, "A": 1}, NEGATIVE)], "exactly"),
    ("nand3_2", "A", [({"B": 1, "C": 2}, NEGATIVE)], "must be 0 or 1"),
    ("nand3_2", "A", [({"B": 1, "C": True}, NEGATIVE)], "must be 0 or 1"),
    ("nand3_2", "A", [({"B": 1, "C": 1}, "unate")], "neither"),
    ("nand3_2", "A", [({"B": 1, "C": 1}, NEGATIVE), ({"C": 1, "B": 1}, NEGATIVE)], "twice"),
    ("nand3_2", "A", [], "no side states"),
    ("nand3_2", "D", [({}, NEGATIVE)], "no input"),
    ("nokit_cell", "A", [({}, NEGATIVE)], "not one of the cells"),
])
def test_bad_states_fail(cell, pin, states, message):
    with pytest.raises(ValueError, match=message):
        check_states(cell, pin, states)


# point plan

def test_stop_and_step_follow_the_point():
    plans = {(x, y): plan_point("inv_4", "A", x, y, THRESHOLDS, "rise") for x in (1e-11, 1e-8) for y in (5e-16, 3e-12)}
    for (x, y), plan in plans.items():
        assert plan.ramp == pytest.approx(x / 0.6, rel=1e-5)
        assert plan.stop > plan.ramp
        assert plan.stop / nldm.STEPS_PER_STOP * (1 - 1e-5) <= plan.step <= plan.stop / 1000
        assert plan.stop < plan.end < plan.stop * 1.0001
    # light loads keep the fine step, and the heaviest takes about a third as many
    assert plans[(1e-8, 5e-16)].step == pytest.approx(plans[(1e-8, 5e-16)].stop / 4000, rel=1e-5)
    assert plans[(1e-11, 3e-12)].stop / plans[(1e-11, 3e-12)].step == pytest.approx(1280, rel=0.02)
    assert plans[(1e-11, 3e-12)].stop > 50 * plans[(1e-11, 5e-16)].stop
    assert plans[(1e-8, 5e-16)].stop - plans[(1e-11, 5e-16)].stop == pytest.approx((1e-8 - 1e-11) / 0.6, rel=1e-5)
    weaker = plan_point("a222oi_1", "A1", 1e-11, 3e-12, THRESHOLDS, "rise")
    assert weaker.stop == pytest.approx(4 * plans[(1e-11, 3e-12)].stop, rel=0.01)


@pytest.mark.parametrize("load, fine", [(9.8e-15, True), (10.1e-15, False), (50e-15, False)])
def test_the_step_follows_the_load_past_a_few_femtofarads(load, fine):
    """inv_4 at 100 ps (7.5 kohm a unit): the load time over 160 passes stop/4000 at 9.93 fF."""
    plan = plan_point("inv_4", "A", 1e-10, load, THRESHOLDS, "rise")
    if fine:
        assert plan.step == pytest.approx(plan.stop / 4000, rel=1e-5)
    else:
        assert plan.step == pytest.approx(7.5e3 * load / 160, rel=1e-5)
        assert plan.step > plan.stop / 4000


@pytest.mark.parametrize("cell, pin", [("buf_8", "A"), ("and2_1", "B"), ("mux2i_2", "S")])
def test_an_internal_stage_keeps_the_fine_step(cell, pin):
    plan = plan_point(cell, pin, 1e-9, 1e-12, THRESHOLDS, "fall")
    assert plan.step == pytest.approx(plan.stop / 4000, rel=1e-5)
    data = plan_point("mux2i_2", "A0", 1e-9, 1e-12, THRESHOLDS, "fall")
    assert data.step > 2 * data.stop / 4000


def test_a_fixed_step_count_overrides_the_rule():
    plan = plan_point("inv_4", "A", 1e-10, 3e-12, THRESHOLDS, "rise", steps_per_stop=40000)
    assert plan.step == pytest.approx(plan.stop / 40000, rel=1e-5)


# decks

def spec(plans, sense=NEGATIVE, input_edge="rise", cell="inv_4", pin="A", side=()):
    return DeckSpec(cell, pin, side, sense, input_edge, tuple(plans))


def hand_plan(transition, load, stop):
    return PointPlan(transition, load, transition / 0.6, stop / nldm.STEPS_PER_STOP, stop, stop * 1.00001)


@pytest.mark.parametrize("sense, input_edge, input_word, output_word", [
    (NEGATIVE, "rise", "rise=1", "fall=last"), (NEGATIVE, "fall", "fall=1", "rise=last"),
    (POSITIVE, "rise", "rise=1", "rise=last"), (POSITIVE, "fall", "fall=1", "fall=last")])
def test_deck_measures_the_edges_it_drives(sense, input_edge, input_word, output_word):
    deck = render_deck(spec([hand_plan(1e-10, 5e-14, 4e-9)], sense, input_edge, "buf_8"), THRESHOLDS)
    assert f"meas tran tin when v(in)=0.9 {input_word}" in deck
    assert f"meas tran tout when v(out)=0.9 {output_word}" in deck
    assert f"meas tran tlower when v(out)=0.36 {output_word}" in deck
    assert f"meas tran tupper when v(out)=1.44 {output_word}" in deck
    source = "pulse(0 1.8 0" if input_edge == "rise" else "pulse(1.8 0 0"
    assert source in deck


def test_deck_names_kit_files_through_pdk_root_and_ties_side_inputs():
    states = check_states("nand3_2", "A", [({"B": 1, "C": 0}, NEGATIVE)])
    deck = render_deck(spec([hand_plan(1e-10, 5e-14, 4e-9)], cell="nand3_2", side=states[0][0]), THRESHOLDS)
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck
    assert str(pdk_root()) not in deck
    assert re.search(r"^Xcell in high 0 0 0 vdd vdd out sky130_fd_sc_hd__nand3_2$", deck, re.M)


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        render_deck(spec([hand_plan(1e-10, 5e-14, 4e-9)]), THRESHOLDS, kit="nokit")


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="no section 'nokit'"):
        render_deck(spec([hand_plan(1e-10, 5e-14, 4e-9)]), THRESHOLDS, corner="nokit")


def test_thresholds_above_are_the_kit_header():
    assert liberty_header(liberty_path()) == {**THRESHOLDS, "nom_voltage": 1.8}


# points file

GOOD_PLANS = [hand_plan(1e-10, 5e-14, 4.26667e-09), hand_plan(1e-9, 5e-15, 3.06667e-09)]


def test_points_file_reads_back():
    measures = read_points(CASES / "nldm_points_good.txt", 2)
    assert sorted(measures) == sorted(measure_names(2))
    assert measures["p001_tout"] == 1.672545e-10
    assert measures["p002_qvdd"] == 2.028193e-15
    results = edge_results(spec(GOOD_PLANS), measures, THRESHOLDS, 1.8)
    assert results[0].delay == pytest.approx(1.672545e-10 - 8.33335e-11, abs=1e-22)
    assert results[0].transition == pytest.approx(1.967781e-10 - 1.352724e-10, abs=1e-22)
    assert results[1].charge == -2.028193e-15
    assert results[1].window == 3.06667e-09


@pytest.mark.parametrize("name, count, message, point", [
    ("nldm_points_failed_measure.txt", 2, "point 2 has no tin, tout", 2),
    ("nldm_points_one_point.txt", 2, "holds 1 points, the deck has 2", 2),
    ("nldm_points_good.txt", 3, "holds 2 points, the deck has 3", 3),
    ("nldm_points_garbled.txt", 2, "tout of point 2 is not a number", 2),
    ("nldm_points_nan.txt", 2, "qvdd of point 2 is not a number", 2),
    ("nldm_points_extra_line.txt", 2, "unparsed line 'slew", 2),
    ("nldm_points_missing_measure.txt", 2, "unparsed line 'tupper", 2),
    ("nldm_points_out_of_order.txt", 2, "point 3 where point 2 should be", 2),
    ("nldm_points_good.txt", 1, "point 2 past the deck's 1 points", 2),
    ("nldm_points_empty.txt", 2, "holds 0 points", 1),
    ("nldm_points_absent.txt", 2, "unreadable", None),
])
def test_bad_points_file_fails(name, count, message, point):
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        read_points(CASES / name, count)
    assert caught.value.point == point


@pytest.mark.parametrize("name, value, message", [
    ("tin", 8.4e-11, "the input crosses its threshold"),
    ("vend", 1.8, "reads 1.8 V at the stop time"),
    ("vend", 0.004, "reads 0.004 V at the stop time"),
    ("tupper", 2.0e-10, "slew thresholds out of order"),
])
def test_raw_values_out_of_line_fail(name, value, message):
    measures = read_points(CASES / "nldm_points_good.txt", 2)
    measures[f"p001_{name}"] = value
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        edge_results(spec(GOOD_PLANS), measures, THRESHOLDS, 1.8)
    assert "point 1 (transition 100 ps, load 50 fF)" in str(caught.value)


def test_deck_replaced_in_the_run_folder_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("another process's deck\n")
    with pytest.raises(NldmError, match="replaced during the run"):
        nldm.check_run_folder("our deck\n", tmp_path)
    nldm.check_run_folder("another process's deck\n", tmp_path)
    with pytest.raises(NldmError, match="unreadable"):
        nldm.check_run_folder("our deck\n", tmp_path / "nokit")


# inv_4 A in ngspice

HAND_TRANSITION = 100 * PS
HAND_LOAD = 50 * FF


def measure_line(stdout, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def inv_4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nldm_inv_4")
    thresholds = liberty_header(liberty_path())
    simulator = ArcSimulator("inv_4", "A", [({}, NEGATIVE)], thresholds, cache_dir=folder / "cache",
                             run_root=folder / "run", workers=2)
    measured = simulator.measure([(HAND_TRANSITION, HAND_LOAD)])
    return simulator, measured, folder


def test_inv_4_against_a_hand_deck(inv_4, tmp_path):
    # The hand deck drives a PWL ramp up and back down, at a fixed 0.1 ps step
    # under default tolerances, and measures with .meas trig/targ.
    simulator, measured, _ = inv_4
    assert simulator.transients == simulator.transients_run == 2
    stdout = run_ngspice((CASES / "nldm_inv_4_hand.sp").read_text(), tmp_path)
    fall = measured[(0, "fall")][0]
    rise = measured[(0, "rise")][0]
    assert fall.delay == pytest.approx(measure_line(stdout, "fall_delay"), rel=0.001)
    assert fall.transition == pytest.approx(measure_line(stdout, "fall_transition"), rel=0.001)
    assert rise.delay == pytest.approx(measure_line(stdout, "rise_delay"), rel=0.001)
    assert rise.transition == pytest.approx(measure_line(stdout, "rise_transition"), rel=0.001)
    # supply charge of the rising output over the hand deck's 5 ns second half
    assert rise.charge == pytest.approx(-measure_line(stdout, "rise_current") * 5e-9, rel=0.001)
    assert rise.charge > HAND_LOAD * 1.8


def test_inv_4_second_run_comes_from_the_cache(inv_4):
    simulator, measured, folder = inv_4
    again = ArcSimulator("inv_4", "A", [({}, NEGATIVE)], simulator.thresholds, cache_dir=folder / "cache",
                         run_root=folder / "again", workers=2)
    assert again.measure([(HAND_TRANSITION, HAND_LOAD)]) == measured
    assert (again.transients, again.transients_run) == (2, 0)


def test_output_that_never_crosses_names_the_point(tmp_path):
    # the second point stops before its input ramp is half done
    plans = [hand_plan(HAND_TRANSITION, HAND_LOAD, 4e-9), hand_plan(1e-9, 5 * FF, 0.5e-9)]
    deck_spec = spec(plans)
    deck = render_deck(deck_spec, liberty_header(liberty_path()))
    with pytest.raises(NldmError, match=re.escape("point 2 (transition 1000 ps, load 5 fF): a measure failed")):
        cached_points(deck, deck_spec, tmp_path / "cache", tmp_path / "run")
    assert not (tmp_path / "cache").exists()
    assert not (tmp_path / "run" / nldm.POINTS_FILE).exists()


def test_characterisation_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("dacrel.spice.ngspice.NGSPICE", "nokit-ngspice")
    monkeypatch.setattr("dacrel.spice.cache.version_line", lambda: "ngspice-45")
    with pytest.raises(NldmError, match="not on the path"):
        characterise_arc("inv_4", "A", [({}, NEGATIVE)], cache_dir=tmp_path / "cache", run_root=tmp_path / "run",
                         workers=1, transitions=SMALL_TRANSITIONS[:2], loads=SMALL_LOADS[:2])
