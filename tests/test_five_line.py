import dataclasses
import math
import re

import numpy
import pytest

from dacrel import __main__ as command
from dacrel.geometry import field
from dacrel.geometry.record import load_record
from dacrel.spice import five_line
from dacrel.spice.coupled import CoupledCase, run_coupled_cases
from dacrel.cells.thresholds import ThresholdError
from dacrel.spice.errors import ConvergenceError, SimulationError
from dacrel.spice.five_line import (FiveLineCase, check_final_values, line_time, render_five_line_deck,
                                    run_five_line_cases)
from dacrel.spice.ladder import ABSOLUTE_CHANGE_S, RELATIVE_CHANGE, load_values
from dacrel.spice.ngspice import run_deck
from dacrel.study import five_line as check
from dacrel.study.five_line import Change, FiveLineError
from test_coupled_ladder import elements

PS = 1e-12
VDD = 1.8


def maxwell(ground, couplings):
    """5x5 Maxwell matrix from the ground term of each line and {(i, j): coupling}, lines from 1."""
    matrix = numpy.zeros((5, 5))
    for (first, second), value in couplings.items():
        matrix[first - 1, second - 1] = matrix[second - 1, first - 1] = -value
    for line in range(5):
        matrix[line, line] = ground[line] - matrix[line].sum()
    return tuple(tuple(float(value) for value in row) for row in matrix)


# a made-up bus with every coupling distinct, so that a swapped pair shows
GROUND = (0.037, 0.0146, 0.0134, 0.0144, 0.036)
COUPLINGS = {(1, 2): 0.130, (2, 3): 0.124, (3, 4): 0.123, (4, 5): 0.129, (1, 3): 0.0091, (2, 4): 0.0066,
             (3, 5): 0.0089, (1, 4): 0.0042, (2, 5): 0.0040, (1, 5): 0.0041}
BUS = maxwell(GROUND, COUPLINGS)


def case(name="five", matrix=BUS, length_um=1000.0, load=("pi", 100.0, 150.0, 150.0), transition_ps=100.0,
         inner="same", outer="opposite", edge="rise", thresholds=(0.5,)):
    return FiveLineCase(name, 0.9, matrix, length_um, load, transition_ps, inner, outer, edge, VDD, thresholds)


def source(deck, line):
    text = re.search(rf"^V{line} in{line} 0 (.*)$", deck, re.MULTILINE).group(1)
    form = re.fullmatch(r"EXP\((.*)\)|DC (\S+)", text)
    if form.group(1):
        return "EXP", [float(value) for value in form.group(1).split()]
    return "DC", [float(form.group(2))]


def settled_pair(first, second):
    """The doubling's own rule: within the larger of 0.5% and 0.1 ps."""
    return abs(first - second) <= max(RELATIVE_CHANGE * abs(second), ABSOLUTE_CHANGE_S)


# deck text

def test_deck_elements_from_the_matrix():
    sections = 4
    found = elements(render_five_line_deck(case(length_um=800.0), sections))
    nodes = ["in{}"] + [f"n{{}}_{k}" for k in range(1, sections)] + ["out{}"]

    assert sorted(name for name in found if name.startswith("V")) == [f"V{line}" for line in range(1, 6)]
    assert len([name for name in found if name.startswith("R") and "_" in name]) == 5 * sections
    assert len([name for name in found if name.startswith("Cc")]) == 10 * (sections + 1)
    for line in range(1, 6):
        values = [float(found[f"C{line}_{k}"][2]) for k in range(sections + 1)]
        assert [found[f"C{line}_{k}"][:2] for k in range(sections + 1)] == \
            [[nodes[k].format(line), "0"] for k in range(sections + 1)]
        assert sum(values) == pytest.approx(GROUND[line - 1] * 1e-15 * 800.0, rel=1e-9)
        assert values[0] == pytest.approx(values[1] / 2, rel=1e-12)
        assert float(found[f"R{line}_1"][2]) == pytest.approx(0.9 * 800.0 / sections, rel=1e-12)
        assert found[f"CLa{line}"] == [f"out{line}", "0", "1.5e-13"]
        assert found[f"RL{line}"] == [f"out{line}", f"far{line}", "100"]
        assert found[f"CLb{line}"] == [f"far{line}", "0", "1.5e-13"]

    for (first, second), per_um in COUPLINGS.items():
        total = 0.0
        for k in range(sections + 1):
            a, b, value = found[f"Cc{first}{second}_{k}"]
            assert (a, b) == (nodes[k].format(first), nodes[k].format(second))
            total += float(value)
        assert total == pytest.approx(per_um * 1e-15 * 800.0, rel=1e-9)


def test_uncoupled_pair_writes_no_capacitor():
    couplings = dict(COUPLINGS)
    couplings[(1, 5)] = 0.0
    deck = render_five_line_deck(case(matrix=maxwell(GROUND, couplings)), 2)
    assert "* no c15" in deck
    assert not any(name.startswith("Cc15") for name in elements(deck))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("inner, outer", [("quiet", "same"), ("same", "opposite"), ("opposite", "quiet"),
                                          ("opposite", "same")])
def test_edge_senses(edge, inner, outer):
    deck = render_five_line_deck(case(inner=inner, outer=outer, edge=edge), 2)
    victim = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    expected = {3: victim}
    for scenario, pair in ((inner, (2, 4)), (outer, (1, 5))):
        for line in pair:
            expected[line] = {"quiet": None, "same": victim, "opposite": victim[::-1]}[scenario]

    starts = set()
    for line, levels in expected.items():
        kind, values = source(deck, line)
        if levels is None:
            assert (kind, values) == ("DC", [0.0])
        else:
            assert kind == "EXP" and tuple(values[:2]) == levels
            assert values[3] == pytest.approx(100 * PS / math.log(9), rel=1e-9)
            starts.add(values[2])
    assert len(starts) == 1 and starts.pop() > 0


@pytest.mark.parametrize("edge, inner, outer", [("rise", "same", "opposite"), ("fall", "opposite", "same"),
                                                ("fall", "quiet", "quiet")])
def test_every_source_sits_at_its_final_value(tmp_path, edge, inner, outer):
    item = case(inner=inner, outer=outer, edge=edge, length_um=500.0)
    measures = run_deck(render_five_line_deck(item, 8), tmp_path)
    check_final_values(item, measures)
    finals = {name for name in measures if name.endswith("_end")}
    assert finals == {f"vin{line}_end" for line in five_line.edges(item)}


def test_source_short_of_its_final_value_fails():
    item = case(inner="same", outer="same")
    measures = {f"vin{line}_end": VDD for line in range(1, 6)}
    check_final_values(item, measures)
    measures["vin5_end"] = VDD * (1 - 1.01e-3)
    with pytest.raises(SimulationError, match="V5 reads"):
        check_final_values(item, measures)


@pytest.mark.parametrize("matrix", [BUS, maxwell(GROUND[::-1], {(6 - b, 6 - a): v for (a, b), v in COUPLINGS.items()})])
def test_line_time_covers_the_slowest_mode(matrix):
    item = case(matrix=matrix, length_um=3000.0)
    slowest = max(numpy.linalg.eigvals(0.9 * numpy.array(matrix) * 1e-15).real)
    near, resistance, far = load_values(item)
    elmore = slowest * 3000.0**2 / 2 + 0.9 * 3000.0 * (near + far) + resistance * far
    assert line_time(item) >= elmore


# garbled cases

def skewed(step):
    rows = [list(row) for row in BUS]
    rows[0][1] += step * max(rows[k][k] for k in range(5))
    return tuple(tuple(row) for row in rows)


@pytest.mark.parametrize("changes", [
    {"matrix": BUS[:4]}, {"matrix": tuple(row[:4] for row in BUS)}, {"matrix": [list(row) for row in BUS]},
    {"matrix": maxwell(GROUND, {**COUPLINGS, (2, 4): -0.001})},
    {"matrix": maxwell((0.037, 0.0146, 0.0, 0.0144, 0.036), COUPLINGS)},
    {"matrix": tuple(tuple(math.nan if k == 2 else value for k, value in enumerate(row)) for row in BUS)},
    {"matrix": skewed(1.01e-9)},
    {"inner": "crosstalk"}, {"outer": None}, {"edge": "up"}, {"length_um": 0.0}, {"transition_ps": -1.0},
    {"load": ("pi", 100.0, 150.0)}, {"thresholds": ()}, {"thresholds": (0.5, 0.5)}, {"name": ""},
])
def test_garbled_case_is_refused(changes):
    with pytest.raises(ValueError):
        case(**changes)


def test_symmetry_and_ground_just_inside_are_taken_and_ramps_are_refused():
    case(matrix=skewed(0.99e-9))
    case(matrix=maxwell((0.037, 0.0146, 1e-6, 0.0144, 0.036), COUPLINGS))
    with pytest.raises(ValueError, match="exponential inputs only"):
        dataclasses.replace(case(), shape="ramp")


def test_unsettled_ladder_names_the_case(monkeypatch):
    class Run:
        def __init__(self, measures):
            self.measures = measures

    def fake_run(deck, run_dir, cache_dir):
        sections = int(re.search(r"(\d+) pi sections", deck).group(1))
        return Run({"tin_50": 100 * PS, "tout_50": (200 + 1000 / sections) * PS,
                    **{f"vin{line}_end": 1.8 for line in range(1, 6)}})

    monkeypatch.setattr(five_line, "cached_run", fake_run)
    with pytest.raises(ConvergenceError, match=r"^wobbly: .*N = 512 gave .*N = 1024 gave"):
        five_line.five_line_delays(case("wobbly", inner="same", outer="same"), "unused", "unused")


# against the three-line ladder

def embedded(geometry):
    """The record's three lines as lines 2 to 4 of five; lines 1 and 5 carry ground capacitance only."""
    ground = (0.04, *geometry.c_ground_ff_per_um, 0.04)
    return maxwell(ground, {(2, 3): geometry.c12_ff_per_um, (3, 4): geometry.c23_ff_per_um,
                            (2, 4): geometry.c13_ff_per_um})


def three_line(name, geometry, ground, c12, c23, inner, edge, thresholds, length_um=1000.0):
    return CoupledCase(name, geometry.r_ohm_per_um, ground, c12, c23, 0.0, length_um, ("pi", 100.0, 150.0, 150.0),
                       100.0, (100.0, 100.0), inner, (0.0, 0.0), edge, thresholds=thresholds)


@pytest.fixture(scope="module")
def against_three_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("against_three")
    geometry = load_record()["met1_s0p14"]
    pairs = [(inner, edge) for inner in ("quiet", "same", "opposite") for edge in ("rise", "fall")]
    fives = [case(f"five-{inner}-{edge}", embedded(geometry), inner=inner, outer="quiet", edge=edge,
                  thresholds=(0.3866, 0.5)) for inner, edge in pairs]
    threes = [three_line(f"three-{inner}-{edge}", geometry, geometry.c_ground_ff_per_um, geometry.c12_ff_per_um,
                         geometry.c23_ff_per_um, inner, edge, (0.3866, 0.5)) for inner, edge in pairs]
    arguments = dict(workers=2, cache_dir=folder / "cache", run_root=folder / "run")
    return pairs, run_five_line_cases(fives, **arguments), run_coupled_cases(threes, **arguments)


def test_uncoupled_outer_lines_give_the_three_line_ladder(against_three_lines):
    pairs, fives, threes = against_three_lines
    for (inner, edge), five, three in zip(pairs, fives, threes):
        for x, delay in three.delays_s.items():
            assert settled_pair(five.delays_s[x], delay), \
                f"{inner} {edge} at {x}: {five.delays_s[x] / PS:.2f} against {delay / PS:.2f} ps"
    # the scenarios do move the victim, so the agreement is not a constant
    by_inner = {inner: three.delays_s[0.5] for (inner, edge), three in zip(pairs, threes) if edge == "rise"}
    assert by_inner["same"] < by_inner["quiet"] < by_inner["opposite"]


def test_quiet_coupled_outer_lines_give_the_grounded_three_line_ladder(tmp_path):
    # Lines 1 and 5 keep their nearest coupling to the inner pair and stay quiet, every
    # coupling beyond the nearest is zero, and the three-line ladder takes lines 2 to 4
    # with their coupling to lines 1 and 5 as ground. A quiet line is not ground, so this
    # holds only where it stays near ground, as on 1 mm; doc/geometry.md gives the bus
    # against that ladder at every length.
    geometry = load_record()["met1_s0p14"]
    matrix, _ = field.settled_matrix(field.cross_section(geometry, lines=5))
    ground, coupling = field.terms(matrix)
    nearest = maxwell(ground, {pair: coupling[pair] for pair in ((1, 2), (2, 3), (3, 4), (4, 5))})
    terms = check.FieldTerms("met1_s0p14", False, 0.9, nearest, ())
    five = check.five_line_case(terms, 1000.0, "same", "quiet", "rise", (0.3866, 0.5))
    three = check.three_line_case(terms, 1000.0, "same", "rise", (0.3866, 0.5), "grounded")
    assert three.c_ground_ff_per_um[0] == pytest.approx(ground[1] + coupling[(1, 2)], rel=1e-9)
    assert three.c13_ff_per_um == 0.0
    arguments = dict(workers=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "run")
    five_delays = run_five_line_cases([five], **arguments)[0].delays_s
    three_delays = run_coupled_cases([three], **arguments)[0].delays_s
    for x, delay in three_delays.items():
        assert settled_pair(five_delays[x], delay), f"{x}: {five_delays[x] / PS:.2f} against {delay / PS:.2f} ps"


# hand check: every line switching with the victim

def sakurai_half(r_ohm, c_farad, load_farad, input_tau_s):
    """50% delay of a distributed line into a lumped load, 0.377 RC + 0.693 R C_L, after an exponential input.

    The exponential lags a step by its time constant on average and reaches 50% at
    ln 2 of it, so a slow line adds tau (1 - ln 2) to the step's delay.
    """
    return 0.377 * r_ohm * c_farad + 0.693 * r_ohm * load_farad + input_tau_s * (1 - math.log(2))


@pytest.fixture(scope="module")
def all_same(tmp_path_factory):
    folder = tmp_path_factory.mktemp("all_same")
    geometry = load_record()["met2_s0p14"]
    terms = check.field_terms(geometry, covered=False)
    cases = [check.five_line_case(terms, 5000.0, "same", outer, edge, (0.5,))
             for outer in ("quiet", "same", "opposite") for edge in ("rise", "fall")]
    results = run_five_line_cases(cases, workers=2, cache_dir=folder / "cache", run_root=folder / "run")
    delays = {(item.outer, item.edge): result.delays_s[0.5] for item, result in zip(cases, results)}
    return terms, delays


def test_all_lines_together_leave_the_ground_term(all_same):
    # With all five lines switching together the coupling capacitors carry little
    # charge, so the victim is a single line with its own ground term (row sum)
    # into the 300 fF pi. R_L C_L2 (15 ps) is left out.
    # By hand: R = 0.9 ohm/um x 5 mm = 4500 ohm and C = 0.0111 fF/um x 5 mm = 55.5 fF,
    # so 0.377 R C = 94.1 ps, 0.693 R C_L = 935.6 ps and tau (1 - ln 2) = 14.0 ps.
    terms, delays = all_same
    length = 5000.0
    ground = sum(terms.five[2]) * 1e-15 * length
    hand = sakurai_half(terms.r_ohm_per_um * length, ground, 300e-15, 100 * PS / math.log(9))
    assert hand == pytest.approx(1043.6 * PS, abs=0.5 * PS)

    for edge in ("rise", "fall"):
        assert delays[("same", edge)] == pytest.approx(hand, rel=0.05)
        # the outer pair quiet or against the victim lies far outside that
        assert abs(delays[("quiet", edge)] / hand - 1) > 0.25
        assert abs(delays[("opposite", edge)] / hand - 1) > 0.5
    # a linear net mirrors its edges at 50%
    for outer in ("quiet", "same", "opposite"):
        assert delays[(outer, "fall")] == pytest.approx(delays[(outer, "rise")], abs=0.1 * PS)


# the check's matrices

def test_to_ground_moves_a_coupling_into_both_ground_terms():
    moved = check.to_ground(BUS, ((1, 2), (3, 5)))
    for line in range(5):
        assert moved[line][line] == BUS[line][line]
    assert moved[0][1] == moved[1][0] == moved[2][4] == moved[4][2] == 0.0
    assert sum(moved[0]) == pytest.approx(GROUND[0] + COUPLINGS[(1, 2)])
    assert sum(moved[2]) == pytest.approx(GROUND[2] + COUPLINGS[(3, 5)])
    assert moved[1][2] == BUS[1][2] and moved[0][2] == BUS[0][2]


def test_direct_variant_couples_the_outer_pair_to_the_victim_alone():
    terms = check.FieldTerms("met1_s0p14", False, 0.9, BUS, ())
    direct = check.five_matrix(terms, "direct")
    assert [line + 1 for line in range(5) if direct[0][line] < 0] == [3]
    assert [line + 1 for line in range(5) if direct[4][line] < 0] == [3]
    assert direct[1][2] == BUS[1][2] and direct[1][3] == BUS[1][3]
    assert check.five_matrix(terms, "bus") is BUS
    with pytest.raises(FiveLineError, match="no five-line variant"):
        check.five_matrix(terms, "nokit")


def test_grounded_variant_is_the_middle_three_of_the_bus():
    three = ((0.2, -0.13, -0.014), (-0.13, 0.28, -0.13), (-0.014, -0.13, 0.2))
    terms = check.FieldTerms("met1_s0p14", False, 0.9, BUS, three)
    item = check.three_line_case(terms, 1000.0, "same", "rise", (0.5,), "grounded")
    assert item.c_ground_ff_per_um == pytest.approx((GROUND[1] + COUPLINGS[(1, 2)] + COUPLINGS[(2, 5)], GROUND[2]
                                                     + COUPLINGS[(1, 3)] + COUPLINGS[(3, 5)],
                                                     GROUND[3] + COUPLINGS[(1, 4)] + COUPLINGS[(4, 5)]))
    assert (item.c12_ff_per_um, item.c23_ff_per_um, item.c13_ff_per_um) == \
        pytest.approx((COUPLINGS[(2, 3)], COUPLINGS[(3, 4)], COUPLINGS[(2, 4)]))
    group = check.three_line_case(terms, 1000.0, "same", "rise", (0.5,), "group")
    assert group.c_ground_ff_per_um == pytest.approx((0.2 - 0.144, 0.02, 0.2 - 0.144))
    with pytest.raises(FiveLineError, match="no three-line variant"):
        check.three_matrix(terms, "nokit")


# the check's figures

def delays_by_outer(quiet, same, opposite, x=0.5):
    return {outer: {x: value * PS} for outer, value in (("quiet", quiet), ("same", same),
                                                        ("opposite", opposite))}


def five_delays(geometry="met1_s0p14", covered=False, length=5000.0, inner="same", edge="rise", variant="bus",
                **values):
    return {(geometry, covered, length, inner, outer, edge, variant): delays
            for outer, delays in delays_by_outer(**values).items()}


def test_outer_change_against_the_quiet_outer_pair_at_its_limits():
    # 5% of 1000 ps is 50 ps
    changes = check.outer_changes(five_delays(quiet=1000.0, same=950.5, opposite=1050.5))
    assert [(item.outer, item.ratio) for item in changes] == \
        [("same", pytest.approx(0.99)), ("opposite", pytest.approx(1.01))]
    assert changes[1].reference_ps == pytest.approx(1000.0) and changes[1].delay_ps == pytest.approx(1050.5)
    assert {item.comparison for item in changes} == {"outer"}

    # below 40 ps the 2 ps floor holds
    changes = check.outer_changes(five_delays(quiet=20.0, same=18.01, opposite=22.01))
    assert [item.ratio for item in changes] == [pytest.approx(0.995), pytest.approx(1.005)]


def test_outer_change_keeps_its_variant_apart():
    delays = {**five_delays(quiet=1000.0, same=900.0, opposite=1100.0),
              **five_delays(quiet=1000.0, same=990.0, opposite=1020.0, variant="direct")}
    bus = check.outer_changes(delays, "bus", "outer")
    direct = check.outer_changes(delays, "direct", "direct")
    assert [item.delay_ps for item in bus] == pytest.approx([900.0, 1100.0])
    assert [item.delay_ps for item in direct] == pytest.approx([990.0, 1020.0])
    assert {item.comparison for item in direct} == {"direct"}


def test_outer_change_without_a_quiet_run_or_with_other_thresholds_fails():
    delays = five_delays(quiet=1000.0, same=900.0, opposite=1100.0)
    del delays[("met1_s0p14", False, 5000.0, "same", "quiet", "rise", "bus")]
    with pytest.raises(FiveLineError, match="outer pair quiet"):
        check.outer_changes(delays)

    delays = five_delays(quiet=1000.0, same=900.0, opposite=1100.0)
    delays[("met1_s0p14", False, 5000.0, "same", "same", "rise", "bus")] = {0.3866: 900 * PS}
    with pytest.raises(FiveLineError, match="against a reference"):
        check.outer_changes(delays)


def test_three_line_change_takes_the_three_line_ladder_as_reference():
    five = five_delays(quiet=1100.0, same=1000.0, opposite=1200.0)
    three = {("met1_s0p14", False, 5000.0, "same", "rise", "group"): {0.5: 1000 * PS},
             ("met1_s0p14", False, 5000.0, "same", "rise", "grounded"): {0.5: 1200 * PS}}
    changes = check.three_line_changes(five, three, "group", "group")
    assert len(changes) == 1
    assert (changes[0].reference_ps, changes[0].delay_ps) == pytest.approx((1000.0, 1100.0))
    assert changes[0].ratio == pytest.approx(2.0)
    changes = check.three_line_changes(five, three, "grounded", "grounded")
    assert (changes[0].comparison, changes[0].reference_ps, changes[0].ratio) == \
        ("grounded", pytest.approx(1200.0), pytest.approx(100 / 60))
    with pytest.raises(FiveLineError, match="no five-line run"):
        check.three_line_changes(five, {("met1_s0p14", False, 3000.0, "same", "rise", "group"): {0.5: 1000 * PS}})


def change(ratio, geometry="met1_s0p14", covered=False, length=5000.0, comparison="outer"):
    return Change(comparison, geometry, covered, length, "same", "opposite", "rise", 0.5, 1000.0, 1000.0, ratio)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_either_order(order):
    items = [change(3.1), change(6.8, "met2_s0p14"), change(0.4)][::order]
    assert check.worst(items).ratio == 6.8
    groups = check.worst_by([change(2.0), change(5.0, covered=True), change(4.0), change(1.0, covered=True)][::order],
                            ("geometry", "covered"))
    assert {key: item.ratio for key, item in groups.items()} == \
        {("met1_s0p14", False): 4.0, ("met1_s0p14", True): 5.0}


def test_worst_of_equal_ratios_is_the_first_and_of_none_fails():
    first, second = change(2.0, length=1000.0), change(2.0, length=3000.0)
    assert check.worst([first, second]) is first
    assert check.worst([second, first]) is second
    with pytest.raises(FiveLineError):
        check.worst([])


def terms(geometry, covered):
    three = ((0.2, -0.13, -0.014), (-0.13, 0.28, -0.13), (-0.014, -0.13, 0.2))
    return check.FieldTerms(geometry, covered, 0.9, BUS, three)


def every_comparison(ratios):
    """Changes of every comparison; ratios maps (geometry, covered) to one ratio, shifted per comparison."""
    return [change(ratio + shift, geometry, covered, comparison=comparison)
            for (geometry, covered), ratio in ratios.items()
            for shift, comparison in zip((0.0, -3.0, -1.0, -4.0), check.COMPARISONS)]


@pytest.mark.parametrize("order", [1, -1])
def test_figures_name_every_geometry_and_take_the_worst(order):
    ratios = {("met2_s0p14", False): 6.8, ("met2_s0p14", True): 4.9, ("met1_s0p14", False): 6.5,
              ("met1_s0p14", True): 4.2}
    found = check.figures(check.Check([terms(name, covered) for name in ("met1_s0p14", "met2_s0p14")
                                       for covered in (False, True)], every_comparison(ratios)[::order], 96, 32))
    assert found["five_line_worst_ratio"] == 6.8 and found["three_line_group_worst_ratio"] == pytest.approx(5.8)
    assert found["five_line_direct_worst_ratio"] == pytest.approx(3.8)
    assert found["three_line_grounded_worst_ratio"] == pytest.approx(2.8)
    assert found["met1_s0p14_five_line_ratio"] == 6.5 and found["met1_s0p14_five_line_ratio_covered"] == 4.2
    assert found["met2_s0p14_three_line_group_ratio_covered"] == pytest.approx(3.9)
    assert found["met1_s0p14_five_c35_over_c34"] == pytest.approx(0.0089 / 0.123)
    assert found["met1_s0p14_c13_over_c12_covered"] == pytest.approx(0.014 / 0.13)
    assert "met1_s0p14_c13_over_c12" not in found
    assert (found["five_line_nets"], found["three_line_nets"]) == (96, 32)

    with pytest.raises(FiveLineError, match="met2_s0p42 has no outer result"):
        check.figures(check.Check([terms("met2_s0p42", False)], every_comparison(ratios), 96, 32))
    missing = [item for item in every_comparison(ratios) if item.comparison != "grounded"]
    with pytest.raises(FiveLineError, match="no change to take the worst of"):
        check.figures(check.Check([terms("met1_s0p14", False)], missing, 96, 32))


def test_plan_covers_the_whole_table_and_the_ci_subset():
    all_terms = [terms(name, covered) for name in ("a", "b", "c", "d") for covered in (False, True)]
    thresholds = {"rise": (0.3866, 0.5), "fall": (0.4865, 0.5)}
    five, three = check.plan(all_terms, thresholds)
    assert (len(five), len(three)) == (864, 288)
    assert len({item.name for item in five.values()}) == 864
    assert len({item.name for item in three.values()}) == 288
    assert {item.thresholds for item in five.values() if item.edge == "fall"} == {(0.4865, 0.5)}

    five, three = check.plan(all_terms, thresholds, check.CI_LENGTHS_UM, check.CI_INNER)
    assert (len(five), len(three)) == (96, 32)
    assert {(item.length_um, item.inner) for item in five.values()} == {(5000.0, "same")}
    assert {item.load for item in five.values()} == {("pi", 100.0, 150.0, 150.0)}


# the block in doc/geometry.md

def test_block_is_replaced_between_its_markers():
    text = f"before\n{check.BEGIN}\nold table\n{check.END}\nafter\n"
    assert check.replace_block(text, "NEW") == "before\nNEW\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers", f"{check.BEGIN}\nno end", f"{check.END}\n{check.BEGIN}",
    f"{check.BEGIN}\n{check.END}\n{check.BEGIN}\n{check.END}",
])
def test_block_markers_missing_repeated_or_reversed_fail(text):
    with pytest.raises(FiveLineError):
        check.replace_block(text, "NEW")


def test_ratio_table_rows_and_a_missing_length():
    items = [change(1.2, length=1000.0), change(4.2, length=3000.0), change(6.6, length=5000.0),
             change(6.5, length=5000.0)]
    table = check.ratio_table(items, check.LENGTHS_UM)
    assert table.splitlines()[2].startswith("| met1_s0p14 | no | 1.20 | 4.20 | 6.60 | 5 mm, inner same, outer opposite")
    with pytest.raises(FiveLineError, match="no result at 3000 um"):
        check.ratio_table([items[0], items[2]], check.LENGTHS_UM)


@pytest.mark.parametrize("text", [None, "# Geometry\n\nno markers here\n"])
def test_command_fails_before_any_run_on_a_missing_or_unmarked_doc(tmp_path, capsys, monkeypatch, text):
    def no_run(*args, **kwargs):
        raise AssertionError("ran ladders")

    monkeypatch.setattr(check, "run", no_run)
    doc = tmp_path / "geometry.md"
    if text is not None:
        doc.write_text(text)
    assert command.main(["five-line", "--doc", str(doc), "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err.startswith("five-line: ")


def test_command_fails_with_a_message_when_the_dc_sweep_fails(tmp_path, capsys, monkeypatch):
    def no_sweep(*args, **kwargs):
        raise ThresholdError("inv_4 A: the gain never reaches one")

    def no_run(*args, **kwargs):
        raise AssertionError("ran ladders")

    monkeypatch.setattr(check, "unity_gain_thresholds", no_sweep)
    monkeypatch.setattr(check, "run", no_run)
    doc = tmp_path / "geometry.md"
    doc.write_text(f"# Geometry\n\n{check.BEGIN}\n{check.END}\n")
    assert command.main(["five-line", "--doc", str(doc), "--out", str(tmp_path / "out"),
                         "--cache-dir", str(tmp_path / "cache")]) == 1
    assert capsys.readouterr().err.startswith("five-line: inv_4 A: the gain never reaches one")
    assert doc.read_text() == f"# Geometry\n\n{check.BEGIN}\n{check.END}\n"
