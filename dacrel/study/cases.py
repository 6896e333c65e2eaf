"""Seeded draws of study cases over the paper's ranges, adapted to sky130."""

import csv
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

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


# case files: one row a case, the two aggressors (lines 1 and 3) in columns of their own
CASE_COLUMNS = ("name", "geometry", "length_um", "victim_transition_ps", "aggressor1_transition_ps",
                "aggressor3_transition_ps", "separation1", "separation3", "load_ohm", "near_load_ff", "far_load_ff")


class CaseFileError(ValueError):
    pass


def write_cases(cases, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CASE_COLUMNS)
        for case in cases:
            writer.writerow([case.name, case.geometry, case.length_um, case.victim_transition_ps,
                             *case.aggressor_transition_ps, *case.separation, case.load_ohm, case.near_load_ff,
                             case.far_load_ff])


def _positive(path, line, name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CaseFileError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CaseFileError(f"{path}:{line}: {name} {text!r} is not finite")
    if name.startswith("separation"):
        return value
    if value <= 0.0:
        raise CaseFileError(f"{path}:{line}: {name} must be positive, got {text!r}")
    return value


def read_cases(path, geometries):
    """Cases from a file written by write_cases, every field checked; the geometry must be in the record."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaseFileError(f"case file {path} cannot be read: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(column.strip() for column in rows[0]) != CASE_COLUMNS:
        raise CaseFileError(f"{path}: the header must be {','.join(CASE_COLUMNS)}")
    cases = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(CASE_COLUMNS):
            raise CaseFileError(f"{path}:{line}: {len(row)} fields where {len(CASE_COLUMNS)} are needed")
        fields = dict(zip(CASE_COLUMNS, (value.strip() for value in row)))
        if not fields["name"]:
            raise CaseFileError(f"{path}:{line}: a case needs a name")
        if fields["geometry"] not in geometries:
            raise CaseFileError(f"{path}:{line}: geometry {fields['geometry']!r} is not in the record "
                                f"({', '.join(sorted(geometries))})")
        value = {name: _positive(path, line, name, fields[name]) for name in CASE_COLUMNS[2:]}
        cases.append(Case(
            name=fields["name"], geometry=fields["geometry"], length_um=value["length_um"],
            victim_transition_ps=value["victim_transition_ps"],
            aggressor_transition_ps=(value["aggressor1_transition_ps"], value["aggressor3_transition_ps"]),
            separation=(value["separation1"], value["separation3"]), load_ohm=value["load_ohm"],
            near_load_ff=value["near_load_ff"], far_load_ff=value["far_load_ff"]))
    if not cases:
        raise CaseFileError(f"{path} holds no case")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise CaseFileError(f"{path}: a case name is used twice")
    return cases
