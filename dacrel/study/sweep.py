"""Sweep of the study's range that sizes the crossing table's axes."""

import itertools

import numpy as np

from ..lines.quiet import pi_load, quiet_line_model
from ..lines.reduce import READINGS
from ..lines.waveforms import exponential_time_constant
from .cases import RANGES

POINTS = {"length_um": 9, "transition_ps": 2, "load_ohm": 3, "load_ff": 3}


def _axis(name):
    low, high = RANGES[name]
    return np.linspace(low, high, POINTS[name])


def quiet_ratio_sweep(record, readings=READINGS):
    """Least and greatest (tau_fast, tau_z, tau_in)/tau_slow of the quiet-line model over the range."""
    low = np.full(3, np.inf)
    high = np.full(3, -np.inf)
    models = one_pole = 0
    for geometry, reading in itertools.product(sorted(record), readings):
        line = record[geometry]
        for length, load_ohm, near_ff, far_ff in itertools.product(
                _axis("length_um"), _axis("load_ohm"), _axis("load_ff"), _axis("load_ff")):
            model = quiet_line_model(line.r_ohm_per_um[1], line.victim_grounded_ff_per_um, length,
                                     pi_load(load_ohm, near_ff, far_ff), reading)
            models += 1
            one_pole += model.one_pole_limit
            tau_slow, tau_fast, tau_z = model.time_constants()
            for transition in _axis("transition_ps"):
                tau_in = exponential_time_constant(transition * 1e-12)
                ratios = np.array([tau_fast, tau_z, tau_in]) / tau_slow
                low = np.minimum(low, ratios)
                high = np.maximum(high, ratios)
    names = ("fast_ratio", "zero_ratio", "input_ratio")
    return {name: (float(a), float(b)) for name, a, b in zip(names, low, high)}, models, one_pole
