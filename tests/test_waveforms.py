import math

import numpy as np
import pytest
from scipy.signal import lsim, lti

from dacrel.lines.reduce import PoleResidue
from dacrel.lines.waveforms import exponential_time_constant, input_crossing, response

MODEL = PoleResidue((2.0, 13.0), (1.7, 13 * (1 - 1.7 / 2)))


def test_ten_to_ninety_fit():
    tau = exponential_time_constant(200e-12)
    assert tau == pytest.approx(200e-12 / math.log(9), rel=1e-6, abs=0)
    assert input_crossing(tau, 0.9) - input_crossing(tau, 0.1) == pytest.approx(200e-12, rel=1e-6, abs=0)


def test_fit_on_other_thresholds():
    # buf_8's pair is too close, so its fit may use other crossings
    tau = exponential_time_constant(30e-12, 0.435, 0.45)
    assert input_crossing(tau, 0.45) - input_crossing(tau, 0.435) == pytest.approx(30e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("low, high, transition", [(0.9, 0.1, 1e-10), (0.0, 0.9, 1e-10),
                                                   (0.1, 1.0, 1e-10), (0.1, 0.9, 0.0),
                                                   (0.1, 0.9, float("nan"))])
def test_bad_fit_inputs_fail(low, high, transition):
    with pytest.raises(ValueError):
        exponential_time_constant(transition, low, high)


@pytest.mark.parametrize("tau", [0.3, 0.5, 0.0769230769])
def test_response_against_a_second_simulation(tau):
    # scipy's lsim of the same rational function, including the case a = p
    t = np.linspace(0, 6, 6001)
    numerator = np.polyadd(np.polymul([MODEL.residues[0]], [1, 13.0]),
                           np.polymul([MODEL.residues[1]], [1, 2.0]))
    denominator = np.polymul([1, 2.0], [1, 13.0])
    _, expected, _ = lsim(lti(numerator, denominator), 1 - np.exp(-t / tau), t)
    value, _ = response(MODEL, tau, t)
    assert np.max(np.abs(value - expected)) < 1e-5


def test_slope_is_the_derivative():
    t = np.linspace(0.01, 4, 400)
    step = 1e-6
    value, slope = response(MODEL, 0.3, t)
    numeric = (response(MODEL, 0.3, t + step)[0] - response(MODEL, 0.3, t - step)[0]) / (2 * step)
    assert np.max(np.abs(slope - numeric)) < 1e-7


def test_step_response_and_onset():
    t = np.array([-1.0, 0.0, 0.5])
    value, _ = response(MODEL, 0.0, t)
    expected = sum(k / p * (1 - math.exp(-p * 0.5)) for k, p in zip(MODEL.residues, MODEL.poles))
    assert value[0] == 0.0 and value[1] == 0.0
    assert value[2] == pytest.approx(expected)


def test_negative_input_time_constant_fails():
    with pytest.raises(ValueError):
        response(MODEL, -1e-12, [0.0])
