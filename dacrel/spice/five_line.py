"""The ngspice reference for a victim with two neighbours on each side."""

from dataclasses import dataclass
from pathlib import Path

from .cache import cached_run
from .coupled import crossing_lines, is_number, line_lines, loads_text, pair_lines, positive, source_text
from .errors import ConvergenceError, SimulationError
from .ladder import (EDGES, FEMTO, FINAL_VALUE_TOLERANCE, LN9, SETTLE_INPUT_TAUS, SETTLE_LINE_TIMES,
                     SIMULATED_PAST_STOP, STEPS_PER_STOP, check_thresholds, crossings, double_until_settled,
                     load_values, number)
from .pool import Job, run_jobs

TEMPLATE = Path(__file__).parent / "decks" / "five_line_ladder.sp"

LINES = (1, 2, 3, 4, 5)
VICTIM = 3
INNER = (2, 4)
OUTER = (1, 5)
SCENARIOS = ("quiet", "same", "opposite")

# round-off allowed in the Maxwell matrix's symmetry and row sums, relative to its largest diagonal term
ROUND_OFF = 1e-9


@dataclass(frozen=True)
class FiveLineCase:
    """Five equal lines at one pitch, every edge starting at the same instant.

    maxwell_ff_per_um is the 5x5 Maxwell matrix per unit length, line 1 first.
    An off-diagonal term of zero leaves that pair uncoupled.
    """
    name: str
    r_ohm_per_um: float
    maxwell_ff_per_um: tuple
    length_um: float
    load: tuple
    transition_ps: float
    inner: str
    outer: str
    edge: str
    vdd: float = 1.8
    thresholds: tuple = (0.5,)
    shape: str = "exp"

    def __post_init__(self):
        if not self.name or not isinstance(self.name, str):
            raise ValueError(f"a five-line case needs a name, got {self.name!r}")
        for label in ("r_ohm_per_um", "length_um", "transition_ps", "vdd"):
            positive(self, label, getattr(self, label))
        check_maxwell(self.name, self.maxwell_ff_per_um)
        for label in ("inner", "outer"):
            if getattr(self, label) not in SCENARIOS:
                raise ValueError(f"{self.name}: {label} must be one of {SCENARIOS}, got {getattr(self, label)!r}")
        if self.edge not in EDGES:
            raise ValueError(f"{self.name}: edge must be one of {EDGES}, got {self.edge!r}")
        if self.shape != "exp":
            raise ValueError(f"{self.name}: the five-line ladder takes exponential inputs only, not {self.shape!r}")
        load_values(self)
        check_thresholds(self.name, self.thresholds)

    def ground_ff_per_um(self, line):
        return sum(self.maxwell_ff_per_um[line - 1])

    def coupling_ff_per_um(self, first, second):
        return -self.maxwell_ff_per_um[first - 1][second - 1]


@dataclass(frozen=True)
class FiveLineResult:
    delays_s: dict
    sections: int
    history: dict


def check_maxwell(name, matrix):
    """A 5x5 tuple of finite numbers, symmetric, no positive off-diagonal and every row sum above round-off."""
    if not isinstance(matrix, tuple) or len(matrix) != len(LINES) or not all(
            isinstance(row, tuple) and len(row) == len(LINES) and all(is_number(value) for value in row)
            for row in matrix):
        raise ValueError(f"{name}: maxwell_ff_per_um must be a 5x5 tuple of finite numbers, got {matrix!r}")
    scale = max(abs(matrix[k][k]) for k in range(len(LINES)))
    for row in range(len(LINES)):
        if sum(matrix[row]) <= ROUND_OFF * scale:
            raise ValueError(f"{name}: row {row + 1} of the Maxwell matrix sums to {sum(matrix[row])!r}, "
                             "so its line has no ground capacitance")
        for column in range(row + 1, len(LINES)):
            value, mirror = matrix[row][column], matrix[column][row]
            if abs(value - mirror) > ROUND_OFF * scale:
                raise ValueError(f"{name}: the Maxwell matrix is not symmetric at ({row + 1}, {column + 1}): "
                                 f"{value!r} against {mirror!r}")
            if value > 0:
                raise ValueError(f"{name}: the Maxwell matrix has a positive off-diagonal term "
                                 f"{value!r} at ({row + 1}, {column + 1})")


# sources

def victim_levels(case):
    return (0.0, case.vdd) if case.edge == "rise" else (case.vdd, 0.0)


def edges(case):
    """{line: (start, final)} of every switching line."""
    victim = victim_levels(case)
    found = {VICTIM: victim}
    for scenario, pair in ((case.inner, INNER), (case.outer, OUTER)):
        if scenario != "quiet":
            for line in pair:
                found[line] = victim[::-1] if scenario == "opposite" else victim
    return dict(sorted(found.items()))


def line_time(case):
    """Slowest time constant of the five lines and their load, bounded from above."""
    # Gershgorin: no eigenvalue of R C exceeds r (c_ii + sum |c_ij|) of the worst row.
    matrix = case.maxwell_ff_per_um
    row = max(sum(abs(value) for value in matrix[line]) for line in range(len(LINES)))
    near_load, load_resistance, far_load = load_values(case)
    length = case.length_um
    lines = case.r_ohm_per_um * row * FEMTO * length**2 + case.r_ohm_per_um * length * (near_load + far_load)
    return lines + load_resistance * far_load


def settled_span(case):
    return SETTLE_INPUT_TAUS * case.transition_ps * 1e-12 / LN9 + SETTLE_LINE_TIMES * line_time(case)


def lead_time(case):
    # ngspice reads an EXP delay of zero as one print step, so every source starts a step in.
    return settled_span(case) / STEPS_PER_STOP


def stop_time(case):
    return lead_time(case) + settled_span(case)


def sources_text(case, stop):
    switching = edges(case)
    lines = []
    for line in LINES:
        if line in switching:
            text = source_text(case, lead_time(case), case.transition_ps, switching[line], stop)
            lines.append(f"V{line} in{line} 0 {text}")
        elif line == VICTIM:
            lines.append(f"V{line} in{line} 0 DC {number(victim_levels(case)[0])}")
        else:
            lines.append(f"V{line} in{line} 0 DC 0")
    return "\n".join(lines)


# network

def ladder_text(case, sections):
    lines = []
    for line in LINES:
        lines += line_lines(line, case.r_ohm_per_um, case.ground_ff_per_um(line), case.length_um, sections)
    return "\n".join(lines)


def coupling_text(case, sections):
    lines = []
    for first in LINES:
        for second in LINES[first:]:
            lines += pair_lines(first, second, case.coupling_ff_per_um(first, second), case.length_um, sections)
    return "\n".join(lines)


def finals_text(case, stop):
    return "\n".join(f".meas tran vin{line}_end find v(in{line}) at={number(stop)}" for line in edges(case))


def render_five_line_deck(case, sections):
    if sections < 1:
        raise ValueError(f"a ladder needs at least one section, got {sections}")
    stop = stop_time(case)
    step = stop / STEPS_PER_STOP
    return TEMPLATE.read_text().format(
        sections=sections, inner=case.inner, outer=case.outer, edge=case.edge,
        sources=sources_text(case, stop), ladder=ladder_text(case, sections),
        coupling=coupling_text(case, sections), loads=loads_text(case, LINES),
        step=number(step), max_step=number(step), simulated_stop=number(stop * (1 + SIMULATED_PAST_STOP)),
        measures="\n".join(crossing_lines(case, VICTIM)), finals=finals_text(case, stop))


# runs

def check_final_values(case, measures):
    for line, (_, final) in edges(case).items():
        value = measures[f"vin{line}_end"]
        if abs(value - final) > FINAL_VALUE_TOLERANCE * case.vdd:
            raise SimulationError(f"{case.name}: source V{line} reads {value} V at the stop time, "
                                  f"not its final {final} V")


def five_line_delays(case, cache_dir="build/cache", run_dir="build/run/main"):
    """Victim far-end delays of one five-line case, from ladders doubled until they settle."""

    def delays_at(sections):
        measures = cached_run(render_five_line_deck(case, sections), run_dir, cache_dir).measures
        check_final_values(case, measures)
        inputs, outputs = crossings(case, measures)
        return {x: outputs[x] - inputs[x] for x in case.thresholds}

    try:
        sections, history = double_until_settled(delays_at)
    except ConvergenceError as error:
        raise ConvergenceError(f"{case.name}: {error}") from None
    return FiveLineResult(delays_s=history[sections], sections=sections, history=history)


def run_five_line_cases(cases, workers=None, cache_dir="build/cache", run_root="build/run", label=None, log=None):
    """five_line_delays of every case on a pool of workers, in input order."""
    jobs = [Job(case.name, five_line_delays, {"case": case, "cache_dir": cache_dir}) for case in cases]
    return run_jobs(jobs, workers=workers, run_root=run_root, label=label, log=log)
