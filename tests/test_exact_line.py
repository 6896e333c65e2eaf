import math

import numpy as np
import pytest

from dacrel.geometry.record import load_record
from dacrel.lines.delay import bracketed_crossing
from dacrel.lines.quiet import edge_fraction, pi_load, quiet_line_model
from dacrel.lines.waveforms import exponential_time_constant
from dacrel.spice.ladder import LineCase, line_delays

LENGTH_UM, TRANSITION_PS, LOAD = 4511.01, 60.0, (100.0, 100.0, 100.0)


def talbot(transform, t, terms=24):
    """Inverse Laplace transform at time t by the fixed Talbot contour."""
    k = np.arange(1, terms)
    theta = k * np.pi / terms
    scale = 2.0 * terms / (5.0 * t)
    nodes = scale * theta * (1.0 / np.tan(theta) + 1j)
    weights = 1.0 + 1j * (theta + (theta / np.tan(theta) - 1.0) / np.tan(theta))
    total = 0.5 * np.exp(scale * t) * transform(scale + 0j).real
    total += np.sum((np.exp(t * nodes) * transform(nodes) * weights).real)
    return scale / terms * total


def exact_transfer(s, r, c, length, load):
    """Far-end transfer of the distributed line into a pi load (ohm, farad, farad)."""
    load_ohm, near, far = load
    gamma = np.sqrt(s * r * c) * length
    impedance = np.sqrt(r / (s * c))
    admittance = s * near + s * far / (1.0 + s * load_ohm * far)
    decay = np.exp(-2.0 * gamma)
    return 2.0 * np.exp(-gamma) / ((1.0 + decay) + impedance * admittance * (1.0 - decay))


def exact_response(r, c, length, load, tau, t):
    """Far-end response of the distributed line with a pi load to 1 - exp(-t/tau)."""
    return talbot(lambda s: exact_transfer(s, r, c, length, load) / (s * (1.0 + s * tau)), t)


def exact_delay(r, c, length, load, tau, fraction):
    low, high = 1e-13, 1e-12
    while exact_response(r, c, length, load, tau, high) < fraction:
        low, high = high, 1.5 * high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if exact_response(r, c, length, load, tau, middle) < fraction:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) + tau * math.log1p(-fraction)


@pytest.fixture(scope="module")
def line():
    geometry = load_record()["met1_s0p14"]
    return geometry.r_ohm_per_um[1], geometry.victim_grounded_ff_per_um


@pytest.mark.parametrize("t", [0.1e-9, 1e-9, 5e-9])
def test_talbot_inverts_a_single_pole(t):
    constant = 0.8e-9
    value = talbot(lambda s: 1.0 / (s * (1.0 + s * constant)), t)
    assert value == pytest.approx(1.0 - math.exp(-t / constant), abs=1e-9)


def test_exact_open_line_under_a_step_against_the_series_solution(line):
    # 50% delay of an open line under a step is 0.3787 r c l^2
    r, c = line[0] * 1e6, line[1] * 1e-9
    length = 2e-3
    delay = exact_delay(r, c, length, (0.0, 0.0, 0.0), 1e-18, 0.5)
    assert delay == pytest.approx(0.3787 * r * c * length ** 2, rel=1e-3, abs=0)


@pytest.mark.parametrize("edge, threshold", [("rise", 0.5), ("fall", 0.5), ("rise", 0.3), ("fall", 0.3)])
def test_ladder_and_model_against_the_exact_line(line, tmp_path, edge, threshold):
    r, c = line
    tau = exponential_time_constant(TRANSITION_PS * 1e-12)
    fraction = edge_fraction(threshold, edge)
    exact = exact_delay(r * 1e6, c * 1e-9, LENGTH_UM * 1e-6, (LOAD[0], LOAD[1] * 1e-15, LOAD[2] * 1e-15),
                        tau, fraction)

    case = LineCase("exact", r, c, LENGTH_UM, ("pi",) + LOAD, TRANSITION_PS, "exp", edge, 1.8, (threshold,))
    ladder = line_delays(case, cache_dir=tmp_path / "cache", run_dir=tmp_path / "run").delays_s[threshold]
    assert ladder == pytest.approx(exact, rel=2e-3, abs=0)

    model = quiet_line_model(r, c, LENGTH_UM, pi_load(*LOAD))
    delay = bracketed_crossing(model, tau, fraction) + tau * math.log1p(-fraction)
    assert delay == pytest.approx(exact, rel=1e-3 if threshold == 0.5 else 1e-2, abs=0)
