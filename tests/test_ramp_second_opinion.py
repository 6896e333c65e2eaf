import functools
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dacrel.lines.coupled import line_resistance, maxwell_matrix, modes
from dacrel.lines.quiet import edge_fraction
from dacrel.spice.coupled import CoupledCase, coupled_delays
from dacrel.spice.ladder import ABSOLUTE_CHANGE_S, RAMP_SPAN, RELATIVE_CHANGE
from test_exact_coupled import MET1
from test_exact_line import exact_transfer, talbot

PS = 1e-12
SENSES = {"same": 1.0, "opposite": -1.0}


def met1_ramp_case(name, length_um, load, edge, scenario, aggressor_ps, onsets_s, thresholds):
    return CoupledCase(name, MET1.r_ohm_per_um, MET1.c_ground_ff_per_um, MET1.c12_ff_per_um,
                       MET1.c23_ff_per_um, MET1.c13_ff_per_um, length_um, ("pi",) + load, 200.0, aggressor_ps,
                       scenario, onsets_s, edge, "ramp", 1.8, thresholds)


CASES = [
    met1_ramp_case("opposite-fall-3mm", 3000.0, (100.0, 100.0, 100.0), "fall", "opposite", (100.0, 300.0),
                   (-150 * PS, 80 * PS), (0.5, 0.3)),
    met1_ramp_case("same-rise-2mm", 2000.0, (150.0, 50.0, 120.0), "rise", "same", (300.0, 100.0),
                   (90 * PS, -60 * PS), (0.5, 0.3)),
]


def ramp_response(transfer, start, span, t):
    """Response of `transfer` to a unit ramp running from start to start + span."""
    # exp(-s span) blows up on the left of the Talbot contour, so each corner
    # of the ramp is inverted on its own at its own delayed time
    def integral(s):
        return transfer(s) / s**2

    total = 0.0
    for corner, sign in ((start, 1.0), (start + span, -1.0)):
        if t > corner:
            total += sign * talbot(integral, t - corner)
    return total / span


def exact_ramp_victim(length_um, load, ramps, t):
    """Far-end victim of the distributed MET1 lines, ramps given as (start, span, swing) of lines 1, 2, 3."""
    resistance = line_resistance(MET1)
    values, forward, inverse = modes(resistance, maxwell_matrix(MET1))
    length = length_um * 1e-6
    load = (load[0], load[1] * 1e-15, load[2] * 1e-15)

    total = 0.0
    for j, (start, span, swing) in enumerate(ramps):
        if swing == 0.0:
            continue
        for k, value in enumerate(values):
            def transfer(s, capacitance=value / resistance):
                return exact_transfer(s, resistance, capacitance, length, load)

            total += swing * forward[1, k] * inverse[k, j] * ramp_response(transfer, start, span, t)
    return total


def case_ramps(case, sense):
    """(start, span, swing) of every line, swings in units of the victim's own swing."""
    spans = [transition * PS / RAMP_SPAN for transition in case.aggressor_transition_ps]
    victim_span = case.victim_transition_ps * PS / RAMP_SPAN
    return ((case.onsets_s[0], spans[0], SENSES[sense]), (0.0, victim_span, 1.0),
            (case.onsets_s[1], spans[1], SENSES[sense]))


@functools.lru_cache(maxsize=None)
def exact_delay(case, sense, fraction, samples=400):
    """From the victim's input to its last far-end crossing of `fraction` of the swing."""
    ramps = case_ramps(case, sense)
    load = case.load[1:]

    def reached(t):
        return exact_ramp_victim(case.length_um, load, ramps, t) - fraction

    times = np.linspace(min(case.onsets_s + (0.0,)), 10e-9, samples)
    values = np.array([reached(t) for t in times])
    assert values[0] < 0 < values[-1], f"{case.name}: no crossing of {fraction} inside the grid"
    last = int(np.nonzero(values <= 0)[0][-1])
    crossing = brentq(reached, times[last], times[last + 1], xtol=1e-16)
    return crossing - fraction * ramps[1][1]


def limit(delay):
    # The ladder stops doubling once the delay moves by under max(0.5%, 0.1 ps),
    # and its error falls as 1/N^2, so the settled delay should sit within a
    # third of that last move. We allow the whole move.
    return max(RELATIVE_CHANGE * abs(delay), ABSOLUTE_CHANGE_S)


def case_id(case):
    return case.name


# the ramp inversion

@pytest.mark.parametrize("t", [-0.1e-9, 0.05e-9, 0.2e-9, 0.5e-9, 3e-9])
def test_ramp_inversion_of_a_single_pole(t):
    constant, start, span = 0.4e-9, 0.0, 0.25e-9

    def integral(x):
        return x - constant + constant * math.exp(-x / constant) if x > 0 else 0.0

    expected = (integral(t - start) - integral(t - start - span)) / span
    value = ramp_response(lambda s: 1.0 / (1.0 + s * constant), start, span, t)
    assert value == pytest.approx(expected, abs=1e-9)


def test_same_ramps_settle_the_victim_at_one():
    ramps = ((-150 * PS, 125 * PS, 1.0), (0.0, 250 * PS, 1.0), (80 * PS, 375 * PS, 1.0))
    assert exact_ramp_victim(3000.0, (100.0, 100.0, 100.0), ramps, 2e-7) == pytest.approx(1.0, abs=1e-6)


# ladder against the exact lines

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_ladder_matches_the_exact_ramp_response(tmp_path, case):
    result = coupled_delays(case, cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    for x in case.thresholds:
        exact = exact_delay(case, case.scenario, edge_fraction(x, case.edge))
        ladder = result.delays_s[x]
        assert abs(ladder - exact) <= limit(exact), \
            (f"{case.name} at {x} vdd: ladder {ladder / PS:.3f} ps at N = {result.sections}, "
             f"exact {exact / PS:.3f} ps")


# what the comparison would catch

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_swapped_sense_is_far_outside_the_limit(case):
    other = "same" if case.scenario == "opposite" else "opposite"
    for x in case.thresholds:
        fraction = edge_fraction(x, case.edge)
        exact = exact_delay(case, case.scenario, fraction)
        swapped = exact_delay(case, other, fraction)
        assert abs(swapped - exact) > 10 * limit(exact), \
            f"{case.name} at {x} vdd: {case.scenario} {exact / PS:.3f} ps, {other} {swapped / PS:.3f} ps"


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_swapped_edge_is_far_outside_the_limit(case):
    # A swapped edge mirrors the victim, which reads the same at half vdd, so
    # only the other threshold can catch it.
    other = "rise" if case.edge == "fall" else "fall"
    x = next(x for x in case.thresholds if x != 0.5)
    exact = exact_delay(case, case.scenario, edge_fraction(x, case.edge))
    swapped = exact_delay(case, case.scenario, edge_fraction(x, other))
    assert abs(swapped - exact) > 10 * limit(exact), \
        f"{case.name} at {x} vdd: {case.edge} {exact / PS:.3f} ps, {other} {swapped / PS:.3f} ps"
