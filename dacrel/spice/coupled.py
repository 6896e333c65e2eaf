"""The ngspice reference for a victim between two coupled neighbours."""

import math
from dataclasses import dataclass
from pathlib import Path

from .cache import cached_run
from .errors import ConvergenceError, SimulationError
from .ladder import (EDGES, FEMTO, FINAL_VALUE_TOLERANCE, FIRST_SECTIONS, LAST_SECTIONS, LN9, RAMP_SPAN,
                     SECOND_EDGE_FACTOR, SETTLE_INPUT_TAUS, SETTLE_LINE_TIMES, SIMULATED_PAST_STOP,
                     STEPS_PER_STOP, check_thresholds, crossings, double_until_settled, load_values, number,
                     threshold_label)
from .pool import Job, run_jobs

TEMPLATE = Path(__file__).parent / "decks" / "coupled_ladder.sp"

SHAPES = ("exp", "ramp")
SCENARIOS = ("quiet", "same", "opposite", "glitch")
LINES = (1, 2, 3)
VICTIM = 2
AGGRESSORS = (1, 3)


@dataclass(frozen=True)
class CoupledCase:
    name: str
    r_ohm_per_um: tuple
    c_ground_ff_per_um: tuple
    c12_ff_per_um: float
    c23_ff_per_um: float
    c13_ff_per_um: float
    length_um: float
    load: tuple
    victim_transition_ps: float
    aggressor_transition_ps: tuple
    scenario: str
    onsets_s: tuple
    edge: str
    shape: str = "exp"
    vdd: float = 1.8
    thresholds: tuple = (0.5,)

    def __post_init__(self):
        if not self.name or not isinstance(self.name, str):
            raise ValueError(f"a coupled case needs a name, got {self.name!r}")
        for value in numbers(self, "r_ohm_per_um", 3):
            positive(self, "r_ohm_per_um", value)
        for value in numbers(self, "c_ground_ff_per_um", 3):
            positive(self, "c_ground_ff_per_um", value)
        for label in ("c12_ff_per_um", "c23_ff_per_um", "length_um", "victim_transition_ps", "vdd"):
            positive(self, label, getattr(self, label))
        if not is_number(self.c13_ff_per_um) or self.c13_ff_per_um < 0:
            raise ValueError(f"{self.name}: c13_ff_per_um must be zero or more, got {self.c13_ff_per_um!r}")

        # Onsets and aggressor edges are checked in the quiet scenario too,
        # because the same case object is handed to the model.
        for value in numbers(self, "aggressor_transition_ps", 2):
            positive(self, "aggressor_transition_ps", value)
        for value in numbers(self, "onsets_s", 2):
            if not is_number(value):
                raise ValueError(f"{self.name}: onsets_s must be finite seconds, got {self.onsets_s!r}")

        if self.scenario not in SCENARIOS:
            raise ValueError(f"{self.name}: scenario must be one of {SCENARIOS}, got {self.scenario!r}")
        if self.shape not in SHAPES:
            raise ValueError(f"{self.name}: shape must be one of {SHAPES}, got {self.shape!r}")
        if self.edge not in EDGES:
            raise ValueError(f"{self.name}: edge must be one of {EDGES}, got {self.edge!r}")
        load_values(self)
        check_thresholds(self.name, self.thresholds)


@dataclass(frozen=True)
class CoupledResult:
    """Times are measured from the start of the victim's input edge; early marks a negative delay."""
    delays_s: dict
    sections: int
    history: dict
    input_times_s: dict
    output_times_s: dict
    early: dict


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def positive(case, label, value):
    if not is_number(value) or value <= 0:
        raise ValueError(f"{case.name}: {label} must be positive, got {value!r}")


def numbers(case, label, count):
    values = getattr(case, label)
    if not isinstance(values, tuple) or len(values) != count:
        raise ValueError(f"{case.name}: {label} must be a tuple of {count} numbers, got {values!r}")
    return values


# sources

def victim_levels(case):
    return (0.0, case.vdd) if case.edge == "rise" else (case.vdd, 0.0)


def edges(case):
    """{line: (onset_s, transition_ps, (start, final))} of every switching source.

    In the glitch scenario the victim is held at the rail it starts from and
    the aggressors switch in its edge's direction.
    """
    victim = victim_levels(case)
    found = {} if case.scenario == "glitch" else {VICTIM: (0.0, case.victim_transition_ps, victim)}
    if case.scenario != "quiet":
        levels = victim[::-1] if case.scenario == "opposite" else victim
        for index, line in enumerate(AGGRESSORS):
            found[line] = (case.onsets_s[index], case.aggressor_transition_ps[index], levels)
    return dict(sorted(found.items()))


def earliest_start(case):
    """The earliest onset, the victim's own edge (at zero) counted even where it is held."""
    return min([0.0] + [onset for onset, _, _ in edges(case).values()])


def time_origin(case):
    """Start of the victim's edge in deck time."""
    return lead_time(case) - earliest_start(case)


def lead_time(case):
    # ngspice reads an EXP delay of zero as one print step, which would move
    # that source against the others, so every source starts a step in.
    return settled_span(case) / STEPS_PER_STOP


def input_settling(case, transition_ps):
    if case.shape == "ramp":
        return transition_ps * 1e-12 / RAMP_SPAN
    return SETTLE_INPUT_TAUS * transition_ps * 1e-12 / LN9


def line_time(case):
    """Slowest time constant of the coupled lines and their load, bounded from above."""
    # Gershgorin: no eigenvalue of R C exceeds the largest r_i (c_ii + sum |c_ij|)
    # of the Maxwell matrix, so the slowest mode is covered whatever the coupling.
    c1g, c2g, c3g = case.c_ground_ff_per_um
    c12, c23, c13 = case.c12_ff_per_um, case.c23_ff_per_um, case.c13_ff_per_um
    rows = (c1g + 2 * (c12 + c13), c2g + 2 * (c12 + c23), c3g + 2 * (c23 + c13))
    near_load, load_resistance, far_load = load_values(case)
    length = case.length_um
    lines = max(r * row * FEMTO * length**2 + r * length * (near_load + far_load)
                for r, row in zip(case.r_ohm_per_um, rows))
    return lines + load_resistance * far_load


def settled_span(case):
    """A hand estimate of the time from the earliest source's start until everything has settled."""
    earliest = earliest_start(case)
    inputs = max(onset - earliest + input_settling(case, transition)
                 for onset, transition, _ in edges(case).values())
    return inputs + SETTLE_LINE_TIMES * line_time(case)


def stop_time(case):
    return lead_time(case) + settled_span(case)


def source_text(case, start_s, transition_ps, levels, stop):
    first, final = levels
    if case.shape == "ramp":
        span = transition_ps * 1e-12 / RAMP_SPAN
        return (f"PWL(0 {number(first)} {number(start_s)} {number(first)} "
                f"{number(start_s + span)} {number(final)})")

    # Without TD2 an EXP source falls back after one time step, so the second
    # edge is placed ten stop times out, where it never starts.
    far = SECOND_EDGE_FACTOR * stop
    return (f"EXP({number(first)} {number(final)} {number(start_s)} {number(transition_ps * 1e-12 / LN9)} "
            f"{number(far)} {number(far)})")


def sources_text(case, stop):
    origin = time_origin(case)
    switching = edges(case)
    lines = []
    for line in LINES:
        if line in switching:
            onset, transition, levels = switching[line]
            lines.append(f"V{line} in{line} 0 {source_text(case, origin + onset, transition, levels, stop)}")
        elif line == VICTIM:
            lines.append(f"V{line} in{line} 0 DC {number(victim_levels(case)[0])}")
        else:
            lines.append(f"V{line} in{line} 0 DC 0")
    return "\n".join(lines)


# network

def node(line, k, sections):
    if k == 0:
        return f"in{line}"
    if k == sections:
        return f"out{line}"
    return f"n{line}_{k}"


def share(k, sections):
    return 0.5 if k in (0, sections) else 1.0


def line_lines(line, r_ohm_per_um, c_ff_per_um, length_um, sections):
    """Series resistors and ground capacitors of one line's pi sections."""
    resistance = r_ohm_per_um * length_um / sections
    capacitance = c_ff_per_um * FEMTO * length_um / sections
    return ([f"R{line}_{k + 1} {node(line, k, sections)} {node(line, k + 1, sections)} {number(resistance)}"
             for k in range(sections)]
            + [f"C{line}_{k} {node(line, k, sections)} 0 {number(share(k, sections) * capacitance)}"
               for k in range(sections + 1)])


def pair_lines(first, second, c_ff_per_um, length_um, sections):
    """Coupling capacitors between matching nodes of two lines, or a comment where they are uncoupled."""
    if c_ff_per_um == 0:
        return [f"* no c{first}{second}"]
    capacitance = c_ff_per_um * FEMTO * length_um / sections
    return [f"Cc{first}{second}_{k} {node(first, k, sections)} {node(second, k, sections)} "
            f"{number(share(k, sections) * capacitance)}" for k in range(sections + 1)]


def ladder_text(case, sections):
    lines = []
    for line, r, c in zip(LINES, case.r_ohm_per_um, case.c_ground_ff_per_um):
        lines += line_lines(line, r, c, case.length_um, sections)
    return "\n".join(lines)


def coupling_text(case, sections):
    pairs = [((1, 2), case.c12_ff_per_um), ((2, 3), case.c23_ff_per_um), ((1, 3), case.c13_ff_per_um)]
    lines = []
    for (first, second), value in pairs:
        lines += pair_lines(first, second, value, case.length_um, sections)
    return "\n".join(lines)


def loads_text(case, line_numbers=LINES):
    near_load, load_resistance, far_load = load_values(case)
    lines = []
    for line in line_numbers:
        if case.load[0] == "pi":
            lines += [f"CLa{line} out{line} 0 {number(near_load)}",
                      f"RL{line} out{line} far{line} {number(load_resistance)}",
                      f"CLb{line} far{line} 0 {number(far_load)}"]
        elif near_load > 0:
            lines.append(f"CL{line} out{line} 0 {number(near_load)}")
        else:
            lines.append(f"* line {line} open")
    return "\n".join(lines)


def crossing_lines(case, victim):
    """Last crossings of every threshold at the victim's input and far end."""
    lines = []
    for x in case.thresholds:
        label = threshold_label(x)
        level = number(x * case.vdd)
        lines.append(f".meas tran tin_{label} when v(in{victim})={level} cross=last")
        lines.append(f".meas tran tout_{label} when v(out{victim})={level} cross=last")
    return lines


def measures_text(case):
    lines = []
    if case.scenario == "glitch":
        extreme = "max" if case.edge == "rise" else "min"
        lines.append(f".meas tran vpeak {extreme} v(out{VICTIM})")
    else:
        lines += crossing_lines(case, VICTIM)
    for line in edges(case):
        lines.append(f".meas tran tsrc{line} when v(in{line})={number(case.vdd / 2)} cross=last")
    return "\n".join(lines)


def finals_text(case, stop):
    return "\n".join(f".meas tran vin{line}_end find v(in{line}) at={number(stop)}"
                     for line in edges(case))


def render_coupled_deck(case, sections):
    if sections < 1:
        raise ValueError(f"a ladder needs at least one section, got {sections}")
    stop = stop_time(case)
    step = stop / STEPS_PER_STOP
    return TEMPLATE.read_text().format(
        sections=sections, scenario=case.scenario, edge=case.edge, shape=case.shape,
        sources=sources_text(case, stop), ladder=ladder_text(case, sections),
        coupling=coupling_text(case, sections), loads=loads_text(case),
        step=number(step), max_step=number(step), simulated_stop=number(stop * (1 + SIMULATED_PAST_STOP)),
        measures=measures_text(case), finals=finals_text(case, stop))


# runs

def check_final_values(case, measures):
    for line, (_, _, (_, final)) in edges(case).items():
        value = measures[f"vin{line}_end"]
        if abs(value - final) > FINAL_VALUE_TOLERANCE * case.vdd:
            raise SimulationError(f"{case.name}: source V{line} reads {value} V at the stop time, "
                                  f"not its final {final} V")


def coupled_delays(case, cache_dir="build/cache", run_dir="build/run/main"):
    """Victim far-end delays of one coupled case, from ladders doubled until they settle."""
    origin = time_origin(case)
    times = {}

    def delays_at(sections):
        measures = cached_run(render_coupled_deck(case, sections), run_dir, cache_dir).measures
        check_final_values(case, measures)
        inputs, outputs = crossings(case, measures)
        times[sections] = ({x: t - origin for x, t in inputs.items()},
                           {x: t - origin for x, t in outputs.items()})
        return {x: outputs[x] - inputs[x] for x in case.thresholds}

    try:
        sections, history = double_until_settled(delays_at)
    except ConvergenceError as error:
        raise ConvergenceError(f"{case.name}: {error}") from None
    inputs, outputs = times[sections]
    return CoupledResult(delays_s=history[sections], sections=sections, history=history,
                         input_times_s=inputs, output_times_s=outputs,
                         early={x: outputs[x] < inputs[x] for x in case.thresholds})


# The glitch peak is settled to this, well inside the 26 mV between a
# cell's threshold and the nearest stress threshold.
PEAK_CHANGE_V = 0.5e-3


@dataclass(frozen=True)
class GlitchResult:
    """Far-end extreme of a held victim, towards its edge: the highest for rise, the lowest for fall."""
    peak_v: float
    sections: int
    history: dict

    def crosses(self, threshold, vdd, edge):
        """True when the glitch alone carries the victim to `threshold` (a fraction of vdd) or past it."""
        level = threshold * vdd
        return self.peak_v >= level if edge == "rise" else self.peak_v <= level


def glitch_peak(case, cache_dir="build/cache", run_dir="build/run/main", first=FIRST_SECTIONS,
                last=LAST_SECTIONS):
    """Peak of the glitch on a held victim, from ladders doubled until it moves by under 0.5 mV."""
    if case.scenario != "glitch":
        raise ValueError(f"{case.name}: a glitch peak needs the glitch scenario, not {case.scenario!r}")

    def peak_at(sections):
        measures = cached_run(render_coupled_deck(case, sections), run_dir, cache_dir).measures
        check_final_values(case, measures)
        return measures["vpeak"]

    sections = first
    history = {sections: peak_at(sections)}
    while 2 * sections <= last:
        sections *= 2
        history[sections] = peak_at(sections)
        if abs(history[sections] - history[sections // 2]) <= PEAK_CHANGE_V:
            return GlitchResult(history[sections], sections, history)
    raise ConvergenceError(f"{case.name}: the glitch peak had not settled by N = {sections}: "
                           f"{history[sections // 2]:.6f} V at N = {sections // 2}, "
                           f"{history[sections]:.6f} V at N = {sections}")


def run_glitch_cases(cases, workers=None, cache_dir="build/cache", run_root="build/run", keep_errors=False):
    """glitch_peak of every case on a pool of workers, in input order."""
    jobs = [Job(case.name, glitch_peak, {"case": case, "cache_dir": cache_dir}) for case in cases]
    return run_jobs(jobs, workers=workers, run_root=run_root, keep_errors=keep_errors)


def run_coupled_cases(cases, workers=None, cache_dir="build/cache", run_root="build/run", keep_errors=False,
                      label=None, log=None):
    """coupled_delays of every case on a pool of workers, in input order."""
    jobs = [Job(case.name, coupled_delays, {"case": case, "cache_dir": cache_dir}) for case in cases]
    return run_jobs(jobs, workers=workers, run_root=run_root, keep_errors=keep_errors, label=label, log=log)
