import numpy as np
import pytest
from scipy.optimize import brentq

from dacrel.geometry.record import Geometry
from dacrel.lines.proximity import (CoupledWaveform, Edge, VictimModel, edges, per_transfer_model, proximity_model,
                                    quiet_guess)
from dacrel.lines.quiet import pi_load
from dacrel.lines.reduce import FitError, PoleResidue
from dacrel.lines.table import default_table
from dacrel.lines.waveforms import exponential_time_constant

# minimum-pitch met1 as Magic extracted it
MET1 = Geometry("met1_s0p14", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.0460402, 0.00733129, 0.0460402),
                0.11282, 0.11282, 0.0)

# A fast victim and a negative pulse through a term with zero DC gain. The
# later aggressors pull the victim back below one half, so it crosses three times.
VICTIM = PoleResidue((1.0e10,), (1.0e10,))
PULSE = PoleResidue((2.0e9, 8.0e9), (4.0e9, -16.0e9))
GLITCH = VictimModel((((0.5, PULSE),), ((1.0, VICTIM),), ((0.5, PULSE),)))
GLITCH_INPUTS = (Edge(400e-12, 5e-12, 1.0), Edge(0.0, 5e-12, 1.0), Edge(400e-12, 5e-12, 1.0))


def last_crossing(waveform, fraction):
    values = waveform.values
    last = int(np.nonzero(values <= fraction)[0][-1])
    return brentq(lambda t: float(waveform.model.waveform(waveform.inputs, t)[0]) - fraction,
                  waveform.times[last], waveform.times[last + 1], xtol=1e-20)


def crossings(waveform, fraction):
    above = waveform.values > fraction
    return int(np.count_nonzero(above[1:] != above[:-1]))


@pytest.fixture(scope="module")
def table():
    return default_table()


def test_glitch_crosses_three_times_and_the_last_is_taken():
    waveform = CoupledWaveform(GLITCH, GLITCH_INPUTS)
    assert crossings(waveform, 0.5) == 3
    first = waveform.crossing(0.5, 70e-12)
    assert first.restarts == 1
    assert first.time == pytest.approx(last_crossing(waveform, 0.5), abs=1e-17)
    assert first.time > 400e-12


def test_last_crossing_from_a_guess_before_and_after_it():
    waveform = CoupledWaveform(GLITCH, GLITCH_INPUTS)
    expected = last_crossing(waveform, 0.5)
    early, late = waveform.crossing(0.5, 60e-12), waveform.crossing(0.5, expected + 30e-12)
    assert early.time == pytest.approx(expected, abs=1e-17)
    assert late.time == pytest.approx(expected, abs=1e-17)
    assert late.restarts == 0


def test_glitch_that_stays_above_a_low_threshold_crosses_once():
    waveform = CoupledWaveform(GLITCH, GLITCH_INPUTS)
    low = float(waveform.values[waveform.times > 400e-12].min()) - 0.01
    assert crossings(waveform, low) == 1
    assert waveform.crossing(low, 10e-12).restarts == 0


def test_negative_delay_under_early_same_direction_aggressors(table):
    # 5 mm, 50 ps aggressors at st = -1 and inv_4's V_il: the far end crosses
    # before the victim's input does
    load = pi_load(50.0, 50.0, 50.0)
    victim = exponential_time_constant(300e-12)
    aggressor = exponential_time_constant(50e-12)
    model = proximity_model(MET1, 5000.0, load)
    quiet = CoupledWaveform(model, edges("quiet", victim, (aggressor, aggressor), (0.0, 0.0)))
    delta = quiet.crossing(0.5, quiet_guess(table, MET1, 5000.0, load, victim, 0.5)).delay
    same = CoupledWaveform(model, edges("same", victim, (aggressor, aggressor), (-delta, -delta)))
    crossing = same.crossing(0.386, quiet_guess(table, MET1, 5000.0, load, victim, 0.386))
    assert crossing.delay < -1e-9
    assert crossing.time == pytest.approx(last_crossing(same, 0.386), abs=1e-16)


@pytest.mark.parametrize("method", ["modes", "per_hij"])
def test_aggressor_senses(table, method):
    load = pi_load(80.0, 150.0, 60.0)
    victim, aggressor = exponential_time_constant(200e-12), exponential_time_constant(120e-12)
    model = proximity_model(MET1, 2500.0, load) if method == "modes" else per_transfer_model(MET1, 2500.0, load)
    guess = quiet_guess(table, MET1, 2500.0, load, victim, 0.5)
    delays = {scenario: CoupledWaveform(model, edges(scenario, victim, (aggressor, aggressor), (0.0, 0.0)))
              .crossing(0.5, guess).delay for scenario in ("quiet", "same", "opposite")}
    assert delays["same"] < delays["quiet"] < delays["opposite"]


def test_iteration_limit_is_a_count():
    waveform = CoupledWaveform(GLITCH, GLITCH_INPUTS)
    needed = waveform.crossing(0.5, 60e-12).iterations
    assert waveform.crossing(0.5, 60e-12, iterations=needed).iterations == needed
    with pytest.raises(FitError, match="converge"):
        waveform.crossing(0.5, 60e-12, iterations=needed - 1)


def test_a_victim_that_never_reaches_its_threshold_fails():
    weak = VictimModel(((), ((0.4, VICTIM),), ()))
    waveform = CoupledWaveform(weak, (Edge(0.0, 5e-12, 0.0), Edge(0.0, 5e-12, 1.0), Edge(0.0, 5e-12, 0.0)))
    with pytest.raises(FitError, match="not crossed"):
        waveform.crossing(0.5, 50e-12)
    assert waveform.crossing(0.39, 50e-12).delay > 0.0


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="scenario"):
        edges("sideways", 1e-10, (1e-10, 1e-10), (0.0, 0.0))
    with pytest.raises(ValueError, match="two aggressors"):
        edges("same", 1e-10, (1e-10,), (0.0, 0.0))
    with pytest.raises(ValueError, match="rising victim"):
        CoupledWaveform(GLITCH, GLITCH_INPUTS[:2])
    with pytest.raises(ValueError, match="inside"):
        CoupledWaveform(GLITCH, GLITCH_INPUTS).crossing(1.0, 1e-10)


def test_round_off_at_the_root_does_not_restart_bisection(table):
    # s2c062 of the study draw, opposite-direction, rising at inv_4's V_il, with
    # the onsets its quiet ladder gave (2284.227 ps quiet delay)
    geometry = Geometry("met2_s0p14", "met2", 0.14, 0.14, (0.9, 0.9, 0.9), (0.041387, 0.00480384, 0.041387),
                        0.113637, 0.113637, 0.0)
    load = pi_load(84.627, 149.247, 99.816)
    victim = exponential_time_constant(391.308e-12)
    aggressors = (exponential_time_constant(348.259e-12), exponential_time_constant(176.96e-12))
    model = proximity_model(geometry, 4716.769, load)
    waveform = CoupledWaveform(model, edges("opposite", victim, aggressors, (3.739279599e-10, 9.136908e-12)))
    fraction = 0.386624
    crossing = waveform.crossing(fraction, quiet_guess(table, geometry, 4716.769, load, victim, fraction))
    assert crossing.iterations <= 10
    assert crossing.time == pytest.approx(last_crossing(waveform, fraction), abs=1e-16)
