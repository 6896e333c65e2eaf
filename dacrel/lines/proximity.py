"""The proximity model: the victim's far end under switching neighbours (the paper, Section 3.2)."""

from dataclasses import dataclass

import numpy as np

from .coupled import VICTIM, line_resistance, maxwell_matrix, modes, mode_moments, vector_transfer_moments
from .delay import quiet_crossing
from .moments import CapacitorLoad, PiLoad
from .quiet import quiet_line_model
from .reduce import ORDERS, P2_READING, FitError, direct_two_pole, reduce_mode
from .waveforms import input_crossing, response

MOMENT_COUNT = 6
NEWTON_ITERATIONS = 50
TIME_TOLERANCE_S = 1e-17
CONFIRM_SAMPLES = 20000
SETTLE_TIME_CONSTANTS = 10.0

# normalised input swings of (line 1, victim, line 3) for a rising victim;
# a falling victim is the mirror image at the threshold 1 - x
SCENARIOS = {
    "quiet": (0.0, 1.0, 0.0),
    "same": (1.0, 1.0, 1.0),
    "opposite": (-1.0, 1.0, -1.0),
}


@dataclass(frozen=True)
class Edge:
    start: float
    time_constant: float
    swing: float


@dataclass(frozen=True)
class VictimModel:
    """v2 = sum over lines j and terms (w, H) of swing_j w H(s) applied to line j's edge.

    terms[j] holds (weight, PoleResidue) pairs. For the modal model the pairs are
    (T_2k (T^-1)_kj, mode k); for the paper's per-H_ij variant a single (1, H_2j).
    """

    terms: tuple
    orders: tuple = ()

    @property
    def slowest_time_constant(self):
        return max(model.slowest_time_constant for line in self.terms for _, model in line)

    def waveform(self, edges, t):
        t = np.asarray(t, dtype=float)
        value = np.zeros_like(t)
        slope = np.zeros_like(t)
        for line, edge in zip(self.terms, edges):
            if edge.swing == 0.0:
                continue
            for weight, model in line:
                part, rate = response(model, edge.time_constant, t - edge.start)
                value = value + edge.swing * weight * part
                slope = slope + edge.swing * weight * rate
        return value, slope


def mode_order(model):
    return 1 if model.one_pole_limit else model.order


def far_node_moments(moments, load):
    """Moments of H(s) / (1 + s R_L C_L2): the line's far-end transfer carried on to the pi's far node.

    A capacitor load has no far node; the receiver then sits at the line's end and the moments are the line's.
    """
    if isinstance(load, CapacitorLoad):
        return np.asarray(moments, dtype=float)
    if not isinstance(load, PiLoad):
        raise ValueError(f"the far node needs a pi or capacitor load, got {load!r}")
    time_constant = load.resistance * load.far_capacitance
    divider = np.array([(-time_constant) ** k for k in range(len(moments))])
    return np.convolve(np.asarray(moments, dtype=float), divider)[:len(moments)]


def proximity_model(geometry, length_um, load, orders=ORDERS, reading=P2_READING, far_node=False):
    """Each mode of R C reduced on its own, summed through T onto the victim.

    With far_node, each mode's moments are carried on to the pi load's far node first; the load is shared by
    the three lines, so its divider is the same in every mode.
    """
    resistance = line_resistance(geometry)
    capacitance = maxwell_matrix(geometry)
    _, forward, inverse = modes(resistance, capacitance)
    per_mode = mode_moments(resistance, capacitance, length_um * 1e-6, load, MOMENT_COUNT)
    if far_node:
        per_mode = [far_node_moments(moments, load) for moments in per_mode]
    reduced = [reduce_mode(moments, orders, reading) for moments in per_mode]
    terms = tuple(tuple((float(forward[VICTIM, k] * inverse[k, j]), reduced[k]) for k in range(len(reduced)))
                  for j in range(len(reduced)))
    return VictimModel(terms, tuple(mode_order(model) for model in reduced))


def per_transfer_model(geometry, length_um, load, reading=P2_READING):
    """The paper's own variant: each H_2j reduced to two poles from the vector recursion."""
    resistance = line_resistance(geometry)
    moments = vector_transfer_moments(resistance, maxwell_matrix(geometry), length_um * 1e-6, load, 4)
    reduced = [direct_two_pole(moments[VICTIM, j], reading) for j in range(moments.shape[1])]
    return VictimModel(tuple(((1.0, model),) for model in reduced),
                       tuple(mode_order(model) for model in reduced))


def edges(scenario, victim_time_constant, aggressor_time_constants, onsets_s):
    """Normalised input edges of (line 1, victim, line 3); the victim starts at t = 0."""
    if scenario not in SCENARIOS:
        raise ValueError(f"unknown scenario {scenario!r}")
    if len(aggressor_time_constants) != 2 or len(onsets_s) != 2:
        raise ValueError("two aggressors need two time constants and two onsets")
    swings = SCENARIOS[scenario]
    starts = (onsets_s[0], 0.0, onsets_s[1])
    constants = (aggressor_time_constants[0], victim_time_constant, aggressor_time_constants[1])
    return tuple(Edge(float(start), float(tau), swing) for start, tau, swing in zip(starts, constants, swings))


@dataclass(frozen=True)
class CoupledCrossing:
    time: float
    delay: float
    input_time: float
    iterations: int
    restarts: int


def _safeguarded_newton(model, inputs, fraction, low, high, guess, budget):
    """One upward crossing inside [low, high] with g(low) < 0 < g(high); returns (time, iterations)."""
    time = guess if low < guess < high else 0.5 * (low + high)
    for iteration in range(1, budget + 1):
        value, slope = model.waveform(inputs, time)
        error = float(value) - fraction
        if error == 0.0:
            return time, iteration
        if error < 0.0:
            low = time
        else:
            high = time

        # Newton where it stays inside the bracket, bisection otherwise. A step
        # under the tolerance is taken first, because near the root it can land
        # on a bracket end by round-off and would otherwise restart bisection.
        slope = float(slope)
        step = time - error / slope if slope > 0.0 else None
        if step is not None and abs(step - time) <= TIME_TOLERANCE_S:
            return step, iteration
        if step is None or not low < step < high:
            step = 0.5 * (low + high)
        if abs(step - time) <= TIME_TOLERANCE_S or high - low <= TIME_TOLERANCE_S:
            return step, iteration
        time = step
    raise FitError(f"Newton did not converge in {budget} iterations")


class CoupledWaveform:
    """The victim's normalised far-end voltage under given input edges, sampled once for every threshold.

    The window starts at the earliest onset, before the victim's input crosses,
    so a far end pulled across early by its neighbours gives a negative delay.
    It ends ten slowest time constants past the last onset and input.
    """

    def __init__(self, model, inputs, samples=CONFIRM_SAMPLES):
        self.model = model
        self.inputs = tuple(inputs)
        active = [edge for edge in self.inputs if edge.swing != 0.0]
        if len(self.inputs) != 3 or self.inputs[VICTIM].swing != 1.0:
            raise ValueError("the inputs must be three edges with a rising victim in the middle")
        self.low = min(edge.start for edge in active)
        self.high = (max(edge.start for edge in active)
                     + SETTLE_TIME_CONSTANTS * model.slowest_time_constant
                     + SETTLE_TIME_CONSTANTS * max(edge.time_constant for edge in active))
        self.times = np.linspace(self.low, self.high, samples)
        self.values = model.waveform(self.inputs, self.times)[0]

    def crossing(self, fraction, guess, iterations=NEWTON_ITERATIONS):
        """Last upward crossing of `fraction` by Newton from `guess`, confirmed on the samples."""
        if not 0.0 < fraction < 1.0:
            raise ValueError(f"threshold fraction {fraction} must lie inside (0, 1)")
        if self.values[-1] <= fraction:
            raise FitError("the victim has not crossed its threshold by ten time constants")
        time, used = _safeguarded_newton(self.model, self.inputs, fraction, self.low, self.high, guess,
                                         iterations)

        # a sample below the threshold after the root means it was not the last crossing
        last = int(np.nonzero(self.values <= fraction)[0][-1])
        restarts = 0
        if self.times[last] >= time:
            low, high = float(self.times[last]), float(self.times[last + 1])
            if used >= iterations:
                raise FitError(f"Newton did not converge in {iterations} iterations")
            time, more = _safeguarded_newton(self.model, self.inputs, fraction, low, high, 0.5 * (low + high),
                                             iterations - used)
            used += more
            restarts = 1

        victim = self.inputs[VICTIM]
        start = victim.start + input_crossing(victim.time_constant, fraction)
        return CoupledCrossing(time=time, delay=time - start, input_time=start, iterations=used,
                               restarts=restarts)


def quiet_guesses(table, geometry, length_um, load, victim_time_constant, fractions, reading=P2_READING):
    """{fraction: quiet-line crossing time}, Newton's starts (the paper's Delta(1) as the initial guess)."""
    model = quiet_line_model(geometry.r_ohm_per_um[VICTIM], geometry.victim_grounded_ff_per_um, length_um,
                             load, reading)
    return {fraction: quiet_crossing(table, model, victim_time_constant, fraction).time for fraction in fractions}


def quiet_guess(table, geometry, length_um, load, victim_time_constant, fraction, reading=P2_READING):
    return quiet_guesses(table, geometry, length_um, load, victim_time_constant, (fraction,), reading)[fraction]
