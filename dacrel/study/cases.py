"""Seeded draws of study cases over the paper's ranges, adapted to sky130."""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np

TUNING_SEED = 1
TUNING_COUNT = 40
STUDY_SEED = 2
STUDY_COUNT = 100

RANGES = {
    "length_um": (1000.0, 5000.0),
    "transition_ps": (50.0, 500.0),
    "separation": (-1.0, 0.5),
    "load_ohm": (50.0, 150.0),
    "load_ff": (50.0, 250.0),
}


@dataclass(frozen=True)
class Case:
    name: str
    geometry: str
    length_um: float
    victim_transition_ps: float
    aggressor_transition_ps: tuple
    separation: tuple
    load_ohm: float
    near_load_ff: float
    far_load_ff: float
    quiet_delay_s: float = None
    onsets_s: tuple = None

    def row(self):
        return asdict(self)


def aligned(case, quiet_delay_s):
    """The case with its onsets in seconds, st/Delta(1) times the ngspice quiet delay.

    Model and reference both read onsets_s, so neither ever moves the other's alignment.
    """
    if not (isinstance(quiet_delay_s, float) and math.isfinite(quiet_delay_s) and quiet_delay_s > 0.0):
        raise ValueError(f"{case.name}: quiet delay {quiet_delay_s!r} must be a positive number of seconds")
    if case.onsets_s is not None:
        raise ValueError(f"{case.name} is aligned already")
    return replace(case, quiet_delay_s=quiet_delay_s,
                   onsets_s=tuple(fraction * quiet_delay_s for fraction in case.separation))


def draw(seed, count, geometries):
    """`count` cases from numpy's PCG64 with `seed`; every parameter is uniform on its range."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ValueError(f"seed {seed!r} must be a non-negative integer")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"case count {count!r} must be a positive integer")
    names = sorted(geometries)
    if not names:
        raise ValueError("no geometry to draw from")

    generator = np.random.Generator(np.random.PCG64(seed))
    cases = []
    for index in range(count):
        geometry = names[int(generator.integers(len(names)))]
        length = generator.uniform(*RANGES["length_um"])
        transitions = generator.uniform(*RANGES["transition_ps"], size=3)
        separation = generator.uniform(*RANGES["separation"], size=2)
        load_ohm = generator.uniform(*RANGES["load_ohm"])
        near_ff, far_ff = generator.uniform(*RANGES["load_ff"], size=2)
        cases.append(Case(
            name=f"s{seed}c{index:03d}",
            geometry=geometry,
            length_um=round(float(length), 3),
            victim_transition_ps=round(float(transitions[1]), 3),
            aggressor_transition_ps=(round(float(transitions[0]), 3), round(float(transitions[2]), 3)),
            separation=(round(float(separation[0]), 4), round(float(separation[1]), 4)),
            load_ohm=round(float(load_ohm), 3),
            near_load_ff=round(float(near_ff), 3),
            far_load_ff=round(float(far_ff), 3),
        ))
    return cases


def study_draw(geometries):
    return draw(STUDY_SEED, STUDY_COUNT, geometries)


def tuning_draw(geometries):
    return draw(TUNING_SEED, TUNING_COUNT, geometries)
