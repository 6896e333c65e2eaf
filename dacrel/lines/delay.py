"""Threshold crossings: the precomputed table, Newton and a bracketed solve."""

from dataclasses import dataclass
from itertools import product

import numpy as np
from scipy.optimize import brentq

from .reduce import FitError, PoleResidue
from .waveforms import input_crossing, response

AXIS_NAMES = ("threshold", "fast_ratio", "zero_ratio", "input_ratio")


class TableRangeError(FitError):
    """A query lies outside an axis of the crossing table; it is never clamped."""


@dataclass(frozen=True)
class CrossingTable:
    """t_x / tau_slow over (x, tau_fast/tau_slow, tau_z/tau_slow, tau_in/tau_slow)."""

    axes: tuple
    values: np.ndarray

    def __post_init__(self):
        shape = tuple(len(axis) for axis in self.axes)
        if len(self.axes) != 4 or self.values.shape != shape:
            raise ValueError(f"table of shape {self.values.shape} does not match axes {shape}")
        for name, axis in zip(AXIS_NAMES, self.axes):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0.0):
                raise ValueError(f"axis {name} must rise strictly and hold two points")

    def lookup(self, threshold, fast_ratio, zero_ratio, input_ratio):
        query = (threshold, fast_ratio, zero_ratio, input_ratio)
        lower = []
        weights = []
        for name, axis, value in zip(AXIS_NAMES, self.axes, query):
            if not axis[0] <= value <= axis[-1]:
                raise TableRangeError(
                    f"{name} = {value:.6g} lies outside the table axis [{axis[0]:.6g}, {axis[-1]:.6g}]")
            index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
            lower.append(index)
            weights.append((value - axis[index]) / (axis[index + 1] - axis[index]))

        total = 0.0
        for corner in product((0, 1), repeat=4):
            factor = 1.0
            for bit, weight in zip(corner, weights):
                factor *= weight if bit else 1.0 - weight
            if factor != 0.0:
                total += factor * self.values[tuple(i + bit for i, bit in zip(lower, corner))]
        return total


def normalised_model(fast_ratio, zero_ratio):
    """(1 + s z)/((1 + s)(1 + s r)) in pole-residue form, r = fast_ratio, z = zero_ratio."""
    r, z = fast_ratio, zero_ratio
    if r == 0.0:
        return PoleResidue((1.0,), (1.0 - z,), direct=z)
    if not 0.0 < r < 1.0:
        raise ValueError(f"fast ratio {r} must lie in [0, 1)")
    return PoleResidue((1.0, 1.0 / r), ((1.0 - z) / (1.0 - r), (r - z) / (r * (r - 1.0))))


def build_table(threshold_axis, fast_axis, zero_axis, input_axis, samples=3000, bisections=48):
    """Fill the table by a bracketed solve of the closed-form response at every grid point."""
    axes = tuple(np.asarray(axis, dtype=float) for axis in
                 (threshold_axis, fast_axis, zero_axis, input_axis))
    thresholds, zeros, inputs = axes[0], axes[2], axes[3]
    if np.any(inputs <= 0.0):
        raise ValueError("the input ratio axis must be positive")
    if thresholds[0] <= 0.0 or thresholds[-1] >= 1.0:
        raise ValueError("thresholds must lie inside (0, 1)")

    # sampled far enough that every waveform has settled above the top threshold
    horizon = 10.0 + 10.0 * inputs
    times = np.linspace(0.0, 1.0, samples)[None, :] * horizon[:, None]
    step = horizon / (samples - 1)
    values = np.empty(tuple(len(axis) for axis in axes))
    share = zeros[None, :, None]

    # residues are linear in z, so every zero is a blend of the z = 0 and z = 1 models
    for i, fast in enumerate(axes[1]):
        without, with_zero = normalised_model(fast, 0.0), normalised_model(fast, 1.0)

        def blend(t):
            return ((1.0 - share) * response(without, inputs, t)[0]
                    + share * response(with_zero, inputs, t)[0])

        waveform = ((1.0 - zeros[:, None, None]) * response(without, inputs[:, None], times)[0]
                    + zeros[:, None, None] * response(with_zero, inputs[:, None], times)[0])
        below = waveform[None] < thresholds[:, None, None, None]
        if np.any(below[..., -1]):
            raise ValueError(f"a table waveform at fast ratio {fast} has not settled")
        if np.any(~below[..., 0]):
            raise ValueError(f"a table waveform at fast ratio {fast} starts above a threshold")
        last_below = samples - 1 - np.argmax(below[..., ::-1], axis=-1)
        low = last_below * step
        high = low + step
        for _ in range(bisections):
            middle = 0.5 * (low + high)
            under = blend(middle) < thresholds[:, None, None]
            low = np.where(under, middle, low)
            high = np.where(under, high, middle)
        values[:, i, :, :] = 0.5 * (low + high)
    return CrossingTable(axes, values)


@dataclass(frozen=True)
class Crossing:
    time: float
    delay: float
    guess: float
    input_time: float


def _ratios(model, tau_in):
    tau_slow, tau_fast, tau_z = model.time_constants()
    if tau_z is None:
        raise FitError("the model has no zero to normalise, so it has no table entry")
    return tau_slow, tau_fast / tau_slow, tau_z / tau_slow, tau_in / tau_slow


def table_guess(table, model, tau_in, fraction):
    tau_slow, fast, zero, inputs = _ratios(model, tau_in)
    return table.lookup(fraction / model.dc_gain, fast, zero, inputs) * tau_slow


def newton_step(model, tau_in, fraction, time):
    value, slope = response(model, tau_in, time)
    value, slope = float(value), float(slope)
    if not slope > 0.0:
        raise FitError(f"the response has slope {slope:.3g} at the guess, so Newton cannot step")
    return time - (value - fraction) / slope


def quiet_crossing(table, model, tau_in, fraction):
    """Table guess and one Newton step; the delay is from the input's own crossing."""
    guess = table_guess(table, model, tau_in, fraction)
    time = newton_step(model, tau_in, fraction, guess)
    start = input_crossing(tau_in, fraction)
    return Crossing(time=time, delay=time - start, guess=guess, input_time=start)


def bracketed_crossing(model, tau_in, fraction, samples=20000):
    """Last upward crossing of `fraction`, by sampling to ten slowest time constants and Brent."""
    horizon = 10.0 * model.slowest_time_constant + 10.0 * tau_in
    times = np.linspace(0.0, horizon, samples)
    values, _ = response(model, tau_in, times)
    below = values < fraction
    if below[-1]:
        raise FitError("the response has not crossed its threshold by ten time constants")
    if not below[0]:
        raise FitError("the response starts above its threshold")
    last = samples - 1 - int(np.argmax(below[::-1]))
    return brentq(lambda t: float(response(model, tau_in, t)[0]) - fraction,
                  times[last], times[last + 1], xtol=1e-18, rtol=1e-14, maxiter=200)
