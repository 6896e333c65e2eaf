import math
from dataclasses import dataclass
from pathlib import Path

from .cache import cached_run
from .errors import ConvergenceError, SimulationError
from .pool import Job, run_jobs

TEMPLATE = Path(__file__).parent / "decks" / "line_ladder.sp"

# doubling
FIRST_SECTIONS = 8
LAST_SECTIONS = 1024
RELATIVE_CHANGE = 0.005
ABSOLUTE_CHANGE_S = 0.1e-12

# sources
SHAPES = ("exp", "ramp", "step")
EDGES = ("rise", "fall")
LN9 = math.log(9.0)
RAMP_SPAN = 0.8

# A step is an EXP with a 0.1 ps 10 to 90% time, which keeps ngspice's first
# steps finite and moves the lumped RC delay by about 0.01 ps.
STEP_TRANSITION_S = 0.1e-12

# deck timing
SETTLE_INPUT_TAUS = 10
SETTLE_LINE_TIMES = 10
SECOND_EDGE_FACTOR = 10
STEPS_PER_STOP = 10000
SIMULATED_PAST_STOP = 1e-6
FINAL_VALUE_TOLERANCE = 1e-3
FEMTO = 1e-15


@dataclass(frozen=True)
class LineCase:
    name: str
    r_ohm_per_um: float
    c_ff_per_um: float
    length_um: float
    load: tuple
    transition_ps: float
    shape: str
    edge: str
    vdd: float = 1.8
    thresholds: tuple = (0.5,)

    def __post_init__(self):
        if not self.name:
            raise ValueError("a line case needs a name")
        for label in ("r_ohm_per_um", "c_ff_per_um", "length_um", "vdd"):
            value = getattr(self, label)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{self.name}: {label} must be positive, got {value}")
        if self.shape not in SHAPES:
            raise ValueError(f"{self.name}: shape must be one of {SHAPES}, got {self.shape!r}")
        if self.edge not in EDGES:
            raise ValueError(f"{self.name}: edge must be one of {EDGES}, got {self.edge!r}")
        if self.shape == "step":
            if self.transition_ps != 0:
                raise ValueError(f"{self.name}: a step takes transition_ps = 0, "
                                 f"got {self.transition_ps}")
        elif not (math.isfinite(self.transition_ps) and self.transition_ps > 0):
            raise ValueError(f"{self.name}: transition_ps must be positive, got {self.transition_ps}")
        load_values(self)
        check_thresholds(self.name, self.thresholds)


@dataclass(frozen=True)
class LadderResult:
    delays_s: dict
    sections: int
    history: dict
    input_times_s: dict
    output_times_s: dict


def load_values(case):
    """(C_L1, R_L, C_L2) in farad and ohm; an open line is ("cap", 0)."""
    load = case.load
    if isinstance(load, tuple) and len(load) == 2 and load[0] == "cap":
        values = (load[1], 0.0, 0.0)
    elif isinstance(load, tuple) and len(load) == 4 and load[0] == "pi":
        values = (load[2], load[1], load[3])
    else:
        raise ValueError(f"{case.name}: load must be ('cap', c_ff) or ('pi', r_ohm, c1_ff, c2_ff), "
                         f"got {load!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise ValueError(f"{case.name}: load values must be finite and not negative, got {load!r}")
    near_load, load_resistance, far_load = values
    return near_load * FEMTO, float(load_resistance), far_load * FEMTO


def check_thresholds(name, thresholds):
    """A non-empty tuple of distinct fractions of vdd inside (0, 1), one measure label each."""
    if not isinstance(thresholds, tuple) or not thresholds:
        raise ValueError(f"{name}: thresholds must be a non-empty tuple, got {thresholds!r}")
    for x in thresholds:
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not 0 < x < 1:
            raise ValueError(f"{name}: threshold {x!r} is not a fraction of vdd inside (0, 1)")
    labels = [threshold_label(x) for x in thresholds]
    if len(set(labels)) != len(labels):
        raise ValueError(f"{name}: thresholds {thresholds} repeat")


def threshold_label(x):
    return f"{x * 100:.6g}".replace(".", "p")


def input_time_constant(case):
    if case.shape == "step":
        return STEP_TRANSITION_S / LN9
    return case.transition_ps * 1e-12 / LN9


def stop_time(case):
    """A hand estimate of when the source and the whole line have settled."""
    r = case.r_ohm_per_um
    c = case.c_ff_per_um * FEMTO
    length = case.length_um
    near_load, load_resistance, far_load = load_values(case)
    line_time = r * c * length**2 + r * length * (near_load + far_load) + load_resistance * far_load
    if case.shape == "ramp":
        input_time = case.transition_ps * 1e-12 / RAMP_SPAN
    else:
        input_time = SETTLE_INPUT_TAUS * input_time_constant(case)
    return input_time + SETTLE_LINE_TIMES * line_time


def levels(case):
    return (0.0, case.vdd) if case.edge == "rise" else (case.vdd, 0.0)


def number(value):
    return f"{value:.12g}"


def source_text(case, stop):
    start, final = levels(case)
    if case.shape == "ramp":
        span = case.transition_ps * 1e-12 / RAMP_SPAN
        return f"PWL(0 {number(start)} {number(span)} {number(final)})"

    # Without TD2 an EXP source falls back after one time step, so the second
    # edge is placed ten stop times out, where it never starts.
    far = SECOND_EDGE_FACTOR * stop
    return (f"EXP({number(start)} {number(final)} 0 {number(input_time_constant(case))} "
            f"{number(far)} {number(far)})")


def ladder_text(case, sections):
    resistance = case.r_ohm_per_um * case.length_um / sections
    capacitance = case.c_ff_per_um * FEMTO * case.length_um / sections
    nodes = ["in"] + [f"n{k}" for k in range(1, sections)] + ["out"]
    lines = [f"R{k + 1} {nodes[k]} {nodes[k + 1]} {number(resistance)}" for k in range(sections)]
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"C{k} {node} 0 {number(share * capacitance)}")
    return "\n".join(lines)


def load_text(case):
    near_load, load_resistance, far_load = load_values(case)
    if case.load[0] == "pi":
        return "\n".join([f"CL1 out 0 {number(near_load)}", f"RL out far {number(load_resistance)}",
                          f"CL2 far 0 {number(far_load)}"])
    if near_load > 0:
        return f"CL out 0 {number(near_load)}"
    return "* open"


def measures_text(case):
    lines = []
    for x in case.thresholds:
        label = threshold_label(x)
        level = number(x * case.vdd)
        lines.append(f".meas tran tin_{label} when v(in)={level} cross=last")
        lines.append(f".meas tran tout_{label} when v(out)={level} cross=last")
    return "\n".join(lines)


def render_line_deck(case, sections):
    if sections < 1:
        raise ValueError(f"a ladder needs at least one section, got {sections}")
    stop = stop_time(case)
    step = stop / STEPS_PER_STOP
    return TEMPLATE.read_text().format(
        sections=sections, edge=case.edge, shape=case.shape,
        source=source_text(case, stop), ladder=ladder_text(case, sections), load=load_text(case),
        step=number(step), max_step=number(step), stop=number(stop),
        simulated_stop=number(stop * (1 + SIMULATED_PAST_STOP)), measures=measures_text(case))


def check_final_value(measures, final, vdd):
    value = measures["vin_end"]
    if abs(value - final) > FINAL_VALUE_TOLERANCE * vdd:
        raise SimulationError(f"the source reads {value} V at the stop time, "
                              f"not its final {final} V")


def crossings(case, measures):
    inputs = {x: measures[f"tin_{threshold_label(x)}"] for x in case.thresholds}
    outputs = {x: measures[f"tout_{threshold_label(x)}"] for x in case.thresholds}
    return inputs, outputs


def settled(previous, current):
    """True when no threshold's delay moved by more than max(0.5% of |delay|, 0.1 ps)."""
    if set(previous) != set(current):
        raise ValueError(f"delays at different thresholds: {sorted(previous)} and {sorted(current)}")
    return all(abs(current[x] - previous[x]) <= max(RELATIVE_CHANGE * abs(current[x]), ABSOLUTE_CHANGE_S)
               for x in current)


def describe(delays):
    return ", ".join(f"{x}: {delay / 1e-12:.3f} ps" for x, delay in delays.items())


def double_until_settled(delays_at, first=FIRST_SECTIONS, last=LAST_SECTIONS):
    """Double N from first until the delays settle; returns (N, {N: delays})."""
    if 2 * first > last:
        raise ValueError(f"no doubling fits between N = {first} and N = {last}")
    sections = first
    history = {sections: delays_at(sections)}
    while 2 * sections <= last:
        previous = history[sections]
        sections *= 2
        history[sections] = delays_at(sections)
        if settled(previous, history[sections]):
            return sections, history
    raise ConvergenceError(f"delays had not settled by N = {sections}: "
                           f"N = {sections // 2} gave {describe(history[sections // 2])}, "
                           f"N = {sections} gave {describe(history[sections])}")


def line_delays(case, cache_dir="build/cache", run_dir="build/run/main"):
    """Far-end delays of one line case, from a ladder doubled until they settle."""
    _, final = levels(case)
    times = {}

    def delays_at(sections):
        measures = cached_run(render_line_deck(case, sections), run_dir, cache_dir).measures
        check_final_value(measures, final, case.vdd)
        times[sections] = crossings(case, measures)
        inputs, outputs = times[sections]
        return {x: outputs[x] - inputs[x] for x in case.thresholds}

    try:
        sections, history = double_until_settled(delays_at)
    except ConvergenceError as error:
        raise ConvergenceError(f"{case.name}: {error}") from None
    inputs, outputs = times[sections]
    return LadderResult(delays_s=history[sections], sections=sections, history=history,
                        input_times_s=inputs, output_times_s=outputs)


def run_line_cases(cases, workers=None, cache_dir="build/cache", run_root="build/run"):
    """line_delays of every case on a pool of workers, in input order."""
    jobs = [Job(case.name, line_delays, {"case": case, "cache_dir": cache_dir}) for case in cases]
    return run_jobs(jobs, workers=workers, run_root=run_root)
