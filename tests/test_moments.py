import math

import numpy as np
import pytest

from dacrel.lines.moments import (CapacitorLoad, PiLoad, admittance_moments, far_port_moments,
                                  input_admittance_moments, line_moments)
from dacrel.lines.proximity import far_node_moments


def test_open_line_matches_sech_series():
    r, c, length = 0.9e6, 0.233e-9, 3e-3
    x = r * c * length ** 2
    expected = [1.0, -x / 2, 5 * x ** 2 / 24, -61 * x ** 3 / 720, 1385 * x ** 4 / 40320]
    moments = line_moments(r, c, length, None, count=5)
    assert moments == pytest.approx(expected, rel=1e-12, abs=0)


def test_capacitor_load_gives_elmore_term():
    r, c, length, load = 0.9e6, 0.233e-9, 2e-3, 150e-15
    moments = line_moments(r, c, length, CapacitorLoad(load), count=2)
    assert moments[1] == pytest.approx(-(r * c * length ** 2 / 2 + r * length * load), rel=1e-12, abs=0)


def test_pi_load_admittance_moments():
    load = PiLoad(near_capacitance=60e-15, resistance=120.0, far_capacitance=200e-15)
    y = admittance_moments(load, 5)
    # Y(s) = s C1 + s C2 / (1 + s R C2)
    c2, rl = 200e-15, 120.0
    assert y[0] == 0.0
    assert y[1] == pytest.approx(260e-15, rel=1e-6, abs=0)
    assert y[2] == pytest.approx(-rl * c2 ** 2, rel=1e-6, abs=0)
    assert y[3] == pytest.approx(rl ** 2 * c2 ** 3, rel=1e-6, abs=0)
    assert y[4] == pytest.approx(-rl ** 3 * c2 ** 4, rel=1e-6, abs=0)


def test_pi_load_with_no_resistor_is_the_summed_capacitor():
    r, c, length = 0.9e6, 0.1e-9, 4e-3
    pi = line_moments(r, c, length, PiLoad(80e-15, 0.0, 120e-15), count=5)
    lumped = line_moments(r, c, length, CapacitorLoad(200e-15), count=5)
    assert pi == pytest.approx(lumped, rel=1e-12, abs=0)


def test_pi_load_second_moment_against_lumped_ladder():
    # a fine lumped ladder in numpy is a second calculation of m1 and m2
    r, c, length = 0.9e6, 0.233e-9, 2e-3
    rl, c1, c2 = 100.0, 80e-15, 150e-15
    moments = line_moments(r, c, length, PiLoad(c1, rl, c2), count=3)

    sections = 500
    resistance = r * length / sections
    nodes = sections + 2
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)
    for k in range(sections):
        g = 1.0 / resistance
        conductance[k:k + 2, k:k + 2] += [[g, -g], [-g, g]]
        capacitance[k] += c * length / sections / 2
        capacitance[k + 1] += c * length / sections / 2
    capacitance[sections] += c1
    g = 1.0 / rl
    conductance[sections:, sections:] += [[g, -g], [-g, g]]
    capacitance[sections + 1] += c2

    # node 0 is the source: solve the rest for moments of (G + sC) v = 0
    inner = slice(1, nodes)
    g_inner = conductance[inner, inner]
    drive = -conductance[inner, 0]
    v0 = np.linalg.solve(g_inner, drive)
    v1 = np.linalg.solve(g_inner, -capacitance[inner] * v0)
    v2 = np.linalg.solve(g_inner, -capacitance[inner] * v1)
    far = sections - 1
    assert moments[1] == pytest.approx(v1[far], rel=1e-5, abs=0)
    assert moments[2] == pytest.approx(v2[far], rel=1e-5, abs=0)


@pytest.mark.parametrize("moments", [line_moments, far_port_moments])
@pytest.mark.parametrize("r, c, length", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, 0.0)])
def test_bad_line_is_refused(moments, r, c, length):
    with pytest.raises(ValueError):
        moments(r, c, length)


@pytest.mark.parametrize("moments", [line_moments, far_port_moments])
def test_unknown_load_is_refused(moments):
    with pytest.raises(TypeError):
        moments(1.0, 1.0, 1.0, load="150f", count=3)


@pytest.mark.parametrize("load", [CapacitorLoad(0.0), CapacitorLoad(8e-15), PiLoad(50e-15, 50.0, 58e-15)])
def test_the_two_port_gives_the_recursions_transfer_and_admittance(load):
    r, c, length = 0.9e6, 0.233e-9, 3e-3
    h, y, _ = far_port_moments(r, c, length, load, 7)
    assert h == pytest.approx(far_node_moments(line_moments(r, c, length, load, 7), load), rel=1e-12, abs=0)
    assert y[0] == 0.0
    assert y[1:] == pytest.approx(input_admittance_moments(r, c, length, load, 7)[1:], rel=1e-12, abs=0)


def test_far_impedance_of_an_open_line_matches_the_tanh_series():
    # near end grounded: Z = r l tanh(q) / q with q^2 = s r c l^2
    r, c, length = 0.9e6, 0.233e-9, 3e-3
    x = r * c * length ** 2
    expected = r * length * np.array([1.0, -x / 3, 2 * x ** 2 / 15, -17 * x ** 3 / 315])
    assert far_port_moments(r, c, length, None, 4)[2] == pytest.approx(expected, rel=1e-12, abs=0)


def test_far_impedance_behind_a_pi_against_a_lumped_ladder():
    # a fine lumped ladder in numpy, near end grounded, a unit current into the pi's far node
    r, c, length = 0.9e6, 0.233e-9, 2e-3
    rl, c1, c2 = 100.0, 80e-15, 150e-15
    z = far_port_moments(r, c, length, PiLoad(c1, rl, c2), 3)[2]

    sections = 500
    nodes = sections + 2
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)
    g = sections / (r * length)
    for k in range(sections):
        conductance[k:k + 2, k:k + 2] += [[g, -g], [-g, g]]
        capacitance[k] += c * length / sections / 2
        capacitance[k + 1] += c * length / sections / 2
    capacitance[sections] += c1
    conductance[sections:, sections:] += [[1 / rl, -1 / rl], [-1 / rl, 1 / rl]]
    capacitance[sections + 1] += c2
    inner = slice(1, nodes)
    drive = np.zeros(nodes - 1)
    drive[-1] = 1.0
    v0 = np.linalg.solve(conductance[inner, inner], drive)
    v1 = np.linalg.solve(conductance[inner, inner], -capacitance[inner] * v0)
    v2 = np.linalg.solve(conductance[inner, inner], -capacitance[inner] * v1)
    assert z[0] == pytest.approx(r * length + rl, rel=1e-12, abs=0)
    assert z[1] == pytest.approx(v1[-1], rel=1e-5, abs=0)
    assert z[2] == pytest.approx(v2[-1], rel=1e-5, abs=0)

