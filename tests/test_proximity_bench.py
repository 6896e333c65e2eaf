import re

import pytest

from dacrel.bench import proximity
from dacrel.bench.proximity import figures
from dacrel.cells.thresholds import Thresholds
from dacrel.geometry.record import Geometry
from dacrel.lines.table import default_table
from dacrel.spice.coupled import render_coupled_deck
from dacrel.study.cases import Case, aligned
from dacrel.study.methods import model_delays, model_edges
from dacrel.study.references import coupled_case
from dacrel.study.run import EdgeRow, edge_thresholds

MET1 = Geometry("met1_s0p14", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.0460402, 0.00733129, 0.0460402),
                0.11282, 0.11282, 0.0)
CASE = Case("c", "met1_s0p14", 2400.0, 210.0, (90.0, 330.0), (-0.7, 0.35), 120.0, 80.0, 160.0)
DRIVER = Thresholds(0.6959, 0.8757, "inv_4", "A", None, "tt")


def exp_delays(deck):
    """TD of each EXP source by line."""
    return {int(line): float(td) for line, td in
            re.findall(r"^V(\d) in\d 0 EXP\(\S+ \S+ (\S+) ", deck, flags=re.MULTILINE)}


@pytest.mark.parametrize("scenario", ["same", "opposite"])
def test_model_and_deck_read_the_same_onsets(scenario):
    case = aligned(CASE, 812.5e-12)
    deck = render_coupled_deck(coupled_case(case, MET1, scenario, "rise", (0.5,)), 8)
    starts = exp_delays(deck)
    inputs = model_edges(case, scenario)
    assert starts[1] - starts[2] == pytest.approx(inputs[0].start, abs=1e-16)
    assert starts[3] - starts[2] == pytest.approx(inputs[2].start, abs=1e-16)
    assert inputs[0].start == pytest.approx(-0.7 * 812.5e-12, rel=1e-6, abs=0)
    assert inputs[2].start == pytest.approx(0.35 * 812.5e-12, rel=1e-6, abs=0)


def test_alignment_happens_once_from_a_positive_quiet_delay():
    case = aligned(CASE, 1e-9)
    with pytest.raises(ValueError, match="aligned already"):
        aligned(case, 1e-9)
    for bad in (0.0, -1e-12, float("nan"), 1):
        with pytest.raises(ValueError, match="quiet delay"):
            aligned(CASE, bad)


def test_gated_thresholds_follow_the_edge():
    rise, fall = edge_thresholds("rise", DRIVER, 0.5), edge_thresholds("fall", DRIVER, 0.5)
    assert rise[:2] == (pytest.approx(0.6959 / 1.8, abs=1e-6), 0.5)
    assert fall[:2] == (pytest.approx(0.8757 / 1.8, abs=1e-6), 0.5)
    assert rise[2:] == fall[2:] == (0.3, 0.7)


def test_falling_victim_is_the_mirror_of_the_rising_one():
    case = aligned(CASE, 812.5e-12)
    fractions = {scenario: (0.3, 0.5, 0.7) for scenario in ("quiet", "same", "opposite")}
    delays, orders = model_delays(case, MET1, "proximity", default_table(), fractions)
    assert len(orders) == 3 and set(orders) <= {1, 2, 3}
    for scenario in ("quiet", "same", "opposite"):
        assert delays[(scenario, 0.3)] < delays[(scenario, 0.5)] < delays[(scenario, 0.7)]
    assert delays[("same", 0.5)] < delays[("quiet", 0.5)] < delays[("opposite", 0.5)]


def test_unknown_method_fails():
    with pytest.raises(ValueError, match="method"):
        model_delays(aligned(CASE, 812.5e-12), MET1, "lumped", default_table(), {"quiet": (0.5,)})


def row(scenario, ratio, method="proximity", gated=True, early=False, error_ps=1.0):
    return EdgeRow("c", "met1_s0p14", 1000.0, scenario, "rise", 0.5, gated, method, "exp", 100.0, 99.0,
                   error_ps, ratio, early, 16)


def test_worst_ratio_in_both_orders_and_per_scenario():
    rows = [row("same", 0.4), row("same", 0.9), row("quiet", 0.2), row("opposite", 0.1),
            row("same", 5.0, gated=False), row("same", 7.0, method="per_hij")]
    fit_errors = {method: [] for method in proximity.METHODS}
    orders = {method: [3, 2, 1] for method in proximity.METHODS}
    for ordered in (rows, rows[::-1]):
        values = figures([CASE], ordered, fit_errors, orders, DRIVER)
        assert values["same_worst_error_ratio"] == 0.9
        assert values["quiet_worst_error_ratio"] == 0.2
        assert values["opposite_worst_error_ratio"] == 0.1
        assert values["stress_worst_error_ratio"] == 5.0
        assert values["per_hij_same_worst_error_ratio"] == 7.0
        assert values["edges"] == 4
        assert values["modes_three_pole"] == values["modes_two_pole"] == values["modes_one_pole"] == 1


def test_ratio_just_past_one_is_reported_as_is():
    rows = [row("same", 1.0000001), row("quiet", 0.99)]
    values = figures([CASE], rows, {m: [] for m in proximity.METHODS}, {m: [] for m in proximity.METHODS},
                     DRIVER)
    assert values["same_worst_error_ratio"] > 1.0


def test_early_edges_are_their_own_class():
    rows = [row("same", 0.3, early=True), row("same", 0.6), row("same", 0.8, early=True)]
    values = figures([CASE], rows, {m: [] for m in proximity.METHODS}, {m: [] for m in proximity.METHODS},
                     DRIVER)
    assert values["early_edges"] == 2
    assert values["early_worst_error_ratio"] == 0.8


def test_fit_errors_are_counted_per_method():
    values = figures([CASE], [], {"proximity": ["c"], "two_pole_mode": [], "per_hij": ["c", "d"]},
                     {m: [] for m in proximity.METHODS}, DRIVER)
    assert values["fit_errors"] == 1
    assert values["per_hij_fit_errors"] == 2
    assert values["two_pole_mode_fit_errors"] == 0


def test_noise_failures_count_gated_edges_only():
    noise = [("c", "rise", 0.386624, True), ("c", "rise", 0.3, False), ("d", "fall", 0.5, True)]
    values = figures([CASE], [], {m: [] for m in proximity.METHODS}, {m: [] for m in proximity.METHODS},
                     DRIVER, noise)
    assert values["noise_failures"] == 2
