import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dacrel.geometry.record import Geometry
from dacrel.lines.coupled import line_resistance, maxwell_matrix, modes
from dacrel.lines.proximity import CoupledWaveform, edges, proximity_model, quiet_guess
from dacrel.lines.quiet import pi_load
from dacrel.lines.table import default_table
from dacrel.lines.waveforms import exponential_time_constant
from test_exact_line import exact_transfer, talbot

# minimum-pitch met1 as Magic extracted it
MET1 = Geometry("met1_s0p14", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.0460402, 0.00733129, 0.0460402),
                0.11282, 0.11282, 0.0)
LENGTH_UM, LOAD = 3000.0, (100.0, 100.0, 100.0)
VICTIM_PS, AGGRESSOR_PS = (200.0, 100.0)


def exact_victim(geometry, length_um, load, inputs, t):
    """Far-end victim voltage of the distributed lines, each mode inverted by the Talbot contour."""
    resistance = line_resistance(geometry)
    values, forward, inverse = modes(resistance, maxwell_matrix(geometry))
    length = length_um * 1e-6
    load = (load[0], load[1] * 1e-15, load[2] * 1e-15)

    def mode_transfer(capacitance, tau):
        return lambda s: exact_transfer(s, resistance, capacitance, length, load) / (s * (1.0 + s * tau))

    total = 0.0
    for j, edge in enumerate(inputs):
        if edge.swing == 0.0 or t <= edge.start:
            continue
        for k, value in enumerate(values):
            weight = forward[1, k] * inverse[k, j]
            total += edge.swing * weight * talbot(mode_transfer(value / resistance, edge.time_constant),
                                                  t - edge.start)
    return total


def exact_crossing(inputs, fraction, low, high, samples=400):
    times = np.linspace(low, high, samples)
    values = np.array([exact_victim(MET1, LENGTH_UM, LOAD, inputs, t) for t in times])
    last = int(np.nonzero(values <= fraction)[0][-1])
    return brentq(lambda t: exact_victim(MET1, LENGTH_UM, LOAD, inputs, t) - fraction,
                  times[last], times[last + 1], xtol=1e-16)


@pytest.fixture(scope="module")
def case():
    table = default_table()
    load = pi_load(*LOAD)
    victim = exponential_time_constant(VICTIM_PS * 1e-12)
    aggressor = exponential_time_constant(AGGRESSOR_PS * 1e-12)
    model = proximity_model(MET1, LENGTH_UM, load)
    guess = quiet_guess(table, MET1, LENGTH_UM, load, victim, 0.5)
    quiet = CoupledWaveform(model, edges("quiet", victim, (aggressor, aggressor), (0.0, 0.0)))
    delta = quiet.crossing(0.5, guess).delay
    return model, victim, aggressor, delta, table, load


def test_talbot_sum_of_modes_is_the_input_at_dc():
    # identical unit steps on the three lines settle every line at one
    inputs = edges("same", 1e-12, (1e-12, 1e-12), (0.0, 0.0))
    assert exact_victim(MET1, LENGTH_UM, LOAD, inputs, 2e-7) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("scenario, separation, fraction", [
    ("quiet", 0.0, 0.5), ("same", -0.3, 0.5), ("opposite", 0.2, 0.5), ("same", -0.6, 0.386),
])
def test_proximity_model_against_the_exact_lines(case, scenario, separation, fraction):
    model, victim, aggressor, delta, table, load = case
    onset = separation * delta
    inputs = edges(scenario, victim, (aggressor, aggressor), (onset, onset))
    waveform = CoupledWaveform(model, inputs)
    crossing = waveform.crossing(fraction, quiet_guess(table, MET1, LENGTH_UM, load, victim, fraction))
    exact = exact_crossing(inputs, fraction, waveform.low, 6e-9) - crossing.input_time
    assert abs(crossing.delay - exact) <= max(0.05 * abs(exact), 2e-12)
