import itertools
import math
import re
from pathlib import Path

import pytest

from dacrel.cells import nldm
from dacrel.cells.nldm import (ABSOLUTE_BOUND, MAX_POINTS, NEGATIVE, NON_UNATE, POSITIVE, TABLES, ArcSimulator,
                               DeckSpec, EdgeResult, NldmError, PointPlan, PointResult, arc_sense, cached_points,
                               centre, check_states, characterise_arc, edge_results, measure_names, output_edge,
                               pick_point, plan_point, read_points, refine, render_deck, slowest, start_axis, take)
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

    def evaluate(points):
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


def bump_for(ratio, value):
    """The bump that puts a value at ratio times 2% of the bumped value."""
    return ratio * nldm.RELATIVE_BOUND * value / (1 - ratio * nldm.RELATIVE_BOUND)


def mid_cell_misses(function, transitions, loads):
    """(miss over bound, miss) at every cell centre, against bilinear lookup at that centre."""
    found = []
    for (x0, x1), (y0, y1) in itertools.product(zip(transitions, transitions[1:]), zip(loads, loads[1:])):
        x, y = centre((x0, x1), (y0, y1), 0, 0)
        u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
        lookup = ((1 - u) * (1 - v) * function(x0, y0) + (1 - u) * v * function(x0, y1)
                  + u * (1 - v) * function(x1, y0) + u * v * function(x1, y1))
        miss = abs(function(x, y) - lookup)
        found.append((miss / max(0.02 * abs(function(x, y)), PS), miss))
    return found


# refinement bound

def test_bilinear_surface_needs_no_point():
    evaluate = synthetic(bilinear)
    grid = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert (len(grid.transitions), len(grid.loads)) == (7, 7)
    assert len(evaluate.calls) == 1 and len(evaluate.calls[0]) == 49 + 36
    assert all(not miss.over_bound and miss.absolute < 1e-6 * PS for miss in grid.misses.values())


@pytest.mark.parametrize("table", TABLES)
def test_miss_just_past_two_percent_adds_the_centre_to_both_axes(table):
    point = centre(SMALL_TRANSITIONS, SMALL_LOADS, 0, 0)
    base = bilinear(*point)
    assert nldm.RELATIVE_BOUND * base > ABSOLUTE_BOUND
    evaluate = synthetic(bilinear, **{table: bumped(bilinear, point, bump_for(1.001, base))})
    grid = refine(evaluate, SMALL_TRANSITIONS, SMALL_LOADS)

    # a bump at the centre alone leaves both edge midpoints on the line, so both axes gain it
    assert grid.transitions == tuple(sorted(SMALL_TRANSITIONS + (point[0],)))
    assert grid.loads == tuple(sorted(SMALL_LOADS + (point[1],)))
    # grid and centres, edge midpoints, then two new grid points and eight new centres
    assert [len(batch) for batch in evaluate.calls] == [9 + 4, 4, 2 + 8]
    assert not any(miss.over_bound for miss in grid.misses.values())


@pytest.mark.parametrize("table", TABLES)
def test_miss_just_inside_two_percent_keeps_the_grid(table):
    point = centre(SMALL_TRANSITIONS, SMALL_LOADS, 0, 0)
    base = bilinear(*point)
    bump = bump_for(0.999, base)
    grid = refine(synthetic(bilinear, **{table: bumped(bilinear, point, bump)}), SMALL_TRANSITIONS, SMALL_LOADS)
    assert (grid.transitions, grid.loads) == (SMALL_TRANSITIONS, SMALL_LOADS)
    miss = grid.misses[table]
    assert miss.absolute == pytest.approx(bump, rel=1e-9)
    assert miss.relative == pytest.approx(0.999 * nldm.RELATIVE_BOUND, rel=1e-6)
    assert miss.ratio == pytest.approx(0.999, rel=1e-6)
    assert (miss.transition, miss.load, miss.over_bound, miss.centres_over, miss.centres) == \
        (point[0], point[1], False, 0, 4)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("bump, refined", [(1.001 * PS, True), (0.999 * PS, False)])
def test_one_picosecond_floor_where_the_delay_crosses_zero(sign, bump, refined):
    # delay through zero at the centre of the first cell, negative below it
    point = centre(SMALL_TRANSITIONS, SMALL_LOADS, 0, 0)

    def crossing(x, y):
        return sign * 100 * PS * (x - point[0]) / 1e-10 + 1e3 * (y - point[1])

    assert abs(crossing(*point)) < 1e-6 * PS
    assert crossing(SMALL_TRANSITIONS[0], SMALL_LOADS[0]) * crossing(SMALL_TRANSITIONS[1], SMALL_LOADS[0]) < 0
    grid = refine(synthetic(crossing, cell_fall=bumped(crossing, point, sign * bump)),
                  SMALL_TRANSITIONS, SMALL_LOADS)
    assert (point[0] in grid.transitions) == refined
    assert (point[1] in grid.loads) == refined
    assert grid.misses["cell_fall"].over_bound is False


def test_smooth_delay_through_zero_is_not_held_to_two_percent():
    # centre misses: 0.25 c = 0.75 ps beside zero, c = 3 ps beside 157 ps (bound 3.1 ps)
    curvature = 3 * PS

    def delay(x, y):
        u = (x - 1.49e-10) / 1e-10
        return 100 * PS * u + curvature * u * u

    flat = {table: (lambda x, y: 200 * PS) for table in TABLES if table != "cell_rise"}
    grid = refine(synthetic(delay, **flat), SMALL_TRANSITIONS, SMALL_LOADS[:2])
    assert (grid.transitions, grid.loads) == (SMALL_TRANSITIONS, SMALL_LOADS[:2])
    # the worst for its bound is the 3 ps miss; the 0.75 ps one is 75% of its value but inside the floor
    miss = grid.misses["cell_rise"]
    assert miss.absolute == pytest.approx(curvature, rel=1e-6)
    middle = delay(*centre(grid.transitions, grid.loads, 1, 0))
    assert miss.ratio == pytest.approx(curvature / (nldm.RELATIVE_BOUND * middle), rel=1e-6)
    assert not miss.over_bound


def test_curvature_along_one_axis_refines_that_axis_only():
    def along_transition(x, y):
        return 1e-10 * math.log(x / 1e-12) + 1e3 * y

    def along_load(x, y):
        return 1e-10 + 1e-10 * math.log(y / 1e-16) + 0.1 * x

    grid = refine(synthetic(along_transition), start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(grid.transitions) > 7 and len(grid.loads) == 7
    grid = refine(synthetic(along_load), start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(grid.transitions) == 7 and len(grid.loads) > 7


def test_refinement_simulates_only_new_points():
    def along_transition(x, y):
        return 1e-10 * math.log(x / 1e-12) + 1e3 * y

    evaluate = synthetic(along_transition)
    refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    asked = [point for batch in evaluate.calls for point in batch]
    assert len(asked) == len(set(asked))


# point cap

def curved(x, y):
    return PS * math.exp(x / 1e-9) + 1e3 * y


def test_axis_at_the_cap_stops_and_keeps_its_miss():
    evaluate = synthetic(curved)
    grid = refine(evaluate, start_axis(*nldm.TRANSITION_RANGE), start_axis(*nldm.LOAD_RANGE))
    assert len(grid.transitions) == MAX_POINTS and len(grid.loads) == 7
    assert grid.transitions_capped and not grid.loads_capped
    found = mid_cell_misses(curved, grid.transitions, grid.loads)
    ratio, miss = max(found)
    for table in TABLES:
        assert grid.misses[table].over_bound
        assert (grid.misses[table].ratio, grid.misses[table].absolute) == pytest.approx((ratio, miss), rel=1e-12)
        assert grid.misses[table].centres_over == sum(1 for ratio, _ in found if ratio > 1)
    asked = {point[0] for batch in evaluate.calls for point in batch}
    centres = {centre(grid.transitions, grid.loads, i, 0)[0] for i in range(len(grid.transitions) - 1)}
    assert asked <= set(grid.transitions) | centres


def test_axis_one_short_of_the_cap_takes_one_point():
    transitions = start_axis(*nldm.TRANSITION_RANGE, count=MAX_POINTS - 1)
    grid = refine(synthetic(curved), transitions, start_axis(*nldm.LOAD_RANGE))
    assert len(grid.transitions) == MAX_POINTS and grid.transitions_capped


def test_full_axis_gains_no_point():
    # the load edges are still tried, and miss nothing, so the grid stays
    transitions = start_axis(*nldm.TRANSITION_RANGE, count=MAX_POINTS)
    loads = start_axis(*nldm.LOAD_RANGE)
    evaluate = synthetic(curved)
    grid = refine(evaluate, transitions, loads)
    assert (grid.transitions, grid.loads) == (transitions, loads)
    assert {point[0] for point in evaluate.calls[-1]} <= set(transitions)
    assert grid.misses["cell_rise"].over_bound


@pytest.mark.parametrize("wanted, room, expected", [
    ({1.0: 3.0, 2.0: 5.0}, 1, (2.0,)),
    ({1.0: 5.0, 2.0: 3.0}, 1, (1.0,)),
    ({1.0: 5.0, 2.0: 3.0}, 2, (1.0, 2.0)),
    ({1.0: 5.0}, 0, ()),
])
def test_worst_misses_take_the_room_first(wanted, room, expected):
    assert take(wanted, room) == expected


def test_axis_past_the_cap_fails():
    with pytest.raises(ValueError, match="more than the cap"):
        refine(synthetic(bilinear), start_axis(*nldm.TRANSITION_RANGE, count=MAX_POINTS + 1), SMALL_LOADS)


def test_evaluator_that_drops_a_point_fails():
    def short(points):
        return dict(list(synthetic(bilinear)(points).items())[1:])
    with pytest.raises(NldmError, match="got 12 back"):
        refine(short, SMALL_TRANSITIONS, SMALL_LOADS)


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


def test_arc_tables_hold_each_edge_of_its_own_state(monkeypatch):
    # mux2i_2 S: A0/A1 = 1/0 follows S, 0/1 inverts it; state 1 rises slowest, state 0 falls slowest
    states = [({"A0": 1, "A1": 0}, POSITIVE), ({"A0": 0, "A1": 1}, NEGATIVE)]

    def delay(state, output, x, y):
        if output == "rise":
            return (100 * PS if state == 0 else 120 * PS) + 0.1 * x + 1e3 * y
        return (90 * PS if state == 0 else 80 * PS) + 0.2 * x + 2e3 * y

    def measure(self, points):
        self.transients += 4 * len(points)
        return {(state, output): [EdgeResult(delay(state, output, x, y), 2 * delay(state, output, x, y),
                                             (state + 1) * (FF if output == "rise" else -0.1 * FF),
                                             (state + 1) * 1e-9) for x, y in points]
                for state in (0, 1) for output in ("rise", "fall")}

    monkeypatch.setattr(ArcSimulator, "measure", measure)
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
    assert not any(miss.over_bound for miss in arc.misses.values())
    assert arc.transients == 4 * (49 + 36)


def test_simulator_picks_each_edge_across_states():
    states = [({"A2": 1, "B1": 1, "B2": 0, "C1": 1, "C2": 0}, NEGATIVE),
              ({"A2": 1, "B1": 0, "B2": 0, "C1": 0, "C2": 0}, NEGATIVE)]

    class Fake(ArcSimulator):
        def measure(self, points):
            return {(0, "rise"): [edge(60 * PS) for _ in points], (0, "fall"): [edge(40 * PS) for _ in points],
                    (1, "rise"): [edge(55 * PS) for _ in points], (1, "fall"): [edge(54 * PS) for _ in points]}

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
    plans = {(x, y): plan_point("inv_4", x, y, THRESHOLDS, "rise") for x in (1e-11, 1e-8) for y in (5e-16, 3e-12)}
    for (x, y), plan in plans.items():
        assert plan.ramp == pytest.approx(x / 0.6, rel=1e-5)
        assert plan.stop > plan.ramp
        assert plan.step == pytest.approx(plan.stop / nldm.STEPS_PER_STOP, rel=1e-5)
        assert plan.stop < plan.end < plan.stop * 1.0001
    assert plans[(1e-11, 3e-12)].stop > 50 * plans[(1e-11, 5e-16)].stop
    assert plans[(1e-8, 5e-16)].stop - plans[(1e-11, 5e-16)].stop == pytest.approx((1e-8 - 1e-11) / 0.6, rel=1e-5)
    weaker = plan_point("a222oi_1", 1e-11, 3e-12, THRESHOLDS, "rise")
    assert weaker.stop == pytest.approx(4 * plans[(1e-11, 3e-12)].stop, rel=0.01)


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
