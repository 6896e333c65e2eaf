"""Closed-form responses of pole-residue models to exponential edges."""

import math

import numpy as np

LN9 = math.log(9.0)


def exponential_time_constant(transition, low=0.1, high=0.9):
    """tau of 1 - exp(-t/tau) that takes `transition` seconds from `low` to `high` of the swing."""
    if not (0.0 < low < high < 1.0):
        raise ValueError(f"thresholds {low}, {high} must satisfy 0 < low < high < 1")
    if not (transition > 0.0 and math.isfinite(transition)):
        raise ValueError(f"transition time {transition!r} must be positive")
    return transition / math.log((1.0 - low) / (1.0 - high))


def input_crossing(tau, fraction):
    """Time at which the normalised exponential input reaches `fraction`."""
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"threshold fraction {fraction} must lie inside (0, 1)")
    return -tau * math.log1p(-fraction)


def _exponential_difference(p, a, t):
    """(exp(-p t) - exp(-a t)) / (a - p), with its limit t exp(-p t) at a = p."""
    d = a - p
    dt = d * t
    near = np.abs(dt) < 0.5
    safe_d = np.where(d == 0.0, 1.0, d)
    close = np.where(d == 0.0, t, -np.expm1(-np.where(near, dt, 0.0)) / safe_d) * np.exp(-p * t)
    far = (np.exp(-p * t) - np.exp(-a * t)) / np.where(near, 1.0, safe_d)
    return np.where(near, close, far)


def response(model, tau_in, t):
    """Normalised response to 1 - exp(-t/tau_in) starting at t = 0 (tau_in = 0: a step).

    tau_in may be an array that broadcasts against t. Returns (value, slope);
    times before the onset give zero.
    """
    t = np.asarray(t, dtype=float)
    tau_in = np.asarray(tau_in, dtype=float)
    if np.any(tau_in < 0.0) or not np.all(np.isfinite(tau_in)):
        raise ValueError("input time constants must be finite and not negative")
    step = tau_in == 0.0
    if model.direct != 0.0 and np.any(step):
        raise ValueError("a direct term under a step input has no finite slope")

    after = np.maximum(t, 0.0)
    a = 1.0 / np.where(step, 1.0, tau_in)
    value = model.direct * -np.expm1(-a * after)
    slope = model.direct * a * np.exp(-a * after)

    for k, p in zip(model.residues, model.poles):
        difference = np.where(step, 0.0, _exponential_difference(p, a, after))
        value = value + (k / p) * -np.expm1(-p * after) - k * difference
        slope = slope + np.where(step, k * np.exp(-p * after), k * a * difference)

    before = t < 0.0
    return np.where(before, 0.0, value), np.where(before, 0.0, slope)
