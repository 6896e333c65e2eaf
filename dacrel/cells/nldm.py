"""NLDM tables of one timing arc from ngspice transients, on a grid refined where bilinear lookup misses."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import KIT, LIBRARY, KitError, liberty_header, liberty_path
from ..spice.cache import cache_key, read_entry, write_entry
from ..spice.errors import SimulationError, SpiceError
from ..spice.ngspice import DECK_NAME, run_ngspice
from ..spice.pool import Job, run_jobs
from .kitcells import (cell_spec, instance_ports, kit_reference, model_sections, models_path, netlist_path,
                       side_levels, subckt_ports)
from .liberty import bilinear

TEMPLATE = Path(__file__).parent / "decks" / "nldm_table.sp"
POINTS_FILE = "nldm_points.txt"

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"
EDGES = ("rise", "fall")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

TRANSITION_RANGE = (10e-12, 10e-9)
LOAD_RANGE = (0.5e-15, 3e-12)
START_POINTS = 7
MAX_POINTS = 25
GAINS_PER_ROUND = 2

# an edge midpoint past this adds a value to its axis
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND = 1e-12

# every point off the finished grid must meet this, or the arc is left out
CHECK_RELATIVE_BOUND = 0.05
CHECK_ABSOLUTE_BOUND = 2e-12
CHECK_FRACTIONS = (1 / 3, 2 / 3)


# Settling estimate, per unit of the kit's drive-strength suffix. a222oi_1
# pulling up through three single PMOS is the weakest of our cells per unit
# and settled as about 23 kohm into 3 pF in our runs. With 20 kohm every cell
# ended within 0.3 mV of its rail at the axis corners, so 30 kohm leaves margin.
OHMS_AT_UNIT_DRIVE = 30e3
OWN_CAPACITANCE = 10e-15
INTRINSIC_TIME = 0.5e-9
SETTLE_TIME_CONSTANTS = 8

# Step limit. Where the load's settling sets the stop, the output's edge is slow and the flat tail takes most
# of the steps, so the limit follows the load's own time constant there (never past stop/1000, as the stop
# holds eight of its R (C + 10 fF)); elsewhere it stays at stop/4000. A light load keeps the fine step whatever
# its stop, because a slow input can still give a fast output edge (mux2i_2 S at 10 ns and 0.5 fF falls in
# 88 ps). doc/cells.md holds the measurement against 40000 steps a stop at reltol 1e-6
# (python3 -m dacrel.cells.steps).
STEPS_PER_STOP = 4000
STEPS_PER_LOAD_TIME = 160
RELTOL = 1e-4

# Arcs whose input drives an internal stage keep stop/4000: on a slow input that stage's lightly loaded node
# switches in the middle of the ramp, which a coarse step misses (and2_1 A at 1 ns and 1 pF moved by 0.17 of
# the bound).
INTERNAL_STAGE = {("buf_8", "A"), ("and2_1", "A"), ("and2_1", "B"), ("mux2i_2", "S")}
SIMULATED_PAST_STOP = 1e-5

# the output must end this close to its rail, so that the supply charge is whole
FINAL_VALUE_TOLERANCE = 2e-3

# control-mode measures keep seven significant digits
MEASURED_TIME_TOLERANCE = 1e-5

# Loading the kit's models takes about 5 s of CPU a deck, as long as some 30 points, so a deck carries many.
POINTS_PER_DECK = 256

MEASURES = ("tin", "tout", "tlower", "tupper", "qvdd", "vend")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class NldmError(SpiceError):
    def __init__(self, message, point=None):
        super().__init__(message)
        self.point = point


@dataclass(frozen=True)
class EdgeResult:
    """One side state, one output edge, one point: delay and transition (s), supply charge (C) over a window (s)."""
    delay: float
    transition: float
    charge: float
    window: float


@dataclass(frozen=True)
class PointResult:
    """The slowest side state of each output edge at one point, as indices into the arc's states."""
    rise_state: int
    rise: EdgeResult
    fall_state: int
    fall: EdgeResult

    def table_values(self):
        return {"cell_rise": self.rise.delay, "rise_transition": self.rise.transition,
                "cell_fall": self.fall.delay, "fall_transition": self.fall.transition}


@dataclass(frozen=True, eq=False)
class ArcTables:
    """Tables are [transition, load] arrays in seconds, the picked states index the arc's states, and
    charge (C) is drawn from the supply (VPWR and VPB) over a window (s) that starts with the input ramp."""
    cell: str
    pin: str
    timing_sense: str
    states: tuple
    senses: tuple
    index_1: tuple
    index_2: tuple
    cell_rise: np.ndarray
    rise_transition: np.ndarray
    cell_fall: np.ndarray
    fall_transition: np.ndarray
    rise_state: np.ndarray
    fall_state: np.ndarray
    rise_charge: np.ndarray
    rise_window: np.ndarray
    fall_charge: np.ndarray
    fall_window: np.ndarray
    accuracy: dict
    kept: dict
    rounds: int
    rule_misses: dict
    transitions_capped: bool
    loads_capped: bool
    transients: int
    transients_run: int

    @property
    def failed_tables(self):
        """Tables with a point off the grid past the accuracy bound; None when the arc was not held to them."""
        if self.accuracy is None:
            return None
        return tuple(table for table in TABLES if not self.accuracy[table].passed)


# side states and timing sense

def check_states(cell, pin, states):
    """The states as (sorted (pin, level) pairs, sense), every input but pin given exactly once."""
    spec = cell_spec(cell)
    if pin not in spec.inputs:
        raise ValueError(f"{cell} has no input {pin!r}; its inputs are {', '.join(spec.inputs)}")
    checked = []
    for state, sense in states:
        if sense not in (POSITIVE, NEGATIVE):
            raise ValueError(f"{cell} {pin}: sense {sense!r} is neither {POSITIVE} nor {NEGATIVE}")
        checked.append((side_levels(cell, pin, state), sense))
    if not checked:
        raise ValueError(f"{cell} {pin}: no side states")
    sides = [side for side, _ in checked]
    if len(set(sides)) != len(sides):
        raise ValueError(f"{cell} {pin}: a side state is given twice")
    return checked


def arc_sense(senses):
    kinds = set(senses)
    if not kinds:
        raise ValueError("no senses")
    return kinds.pop() if len(kinds) == 1 else NON_UNATE


def output_edge(sense, input_edge):
    if input_edge not in EDGES:
        raise ValueError(f"input edge {input_edge!r} is neither rise nor fall")
    if sense == POSITIVE:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def describe_side(side):
    return ",".join(f"{name}={level}" for name, level in side) or "no side inputs"


# slowest state

def slowest(results):
    """(index, result) of the greatest delay; a tie keeps the earlier state."""
    if not results:
        raise ValueError("no states to pick from")
    best = 0
    for index, result in enumerate(results):
        if result.delay > results[best].delay:
            best = index
    return best, results[best]


def pick_point(rises, falls):
    rise_state, rise = slowest(rises)
    fall_state, fall = slowest(falls)
    return PointResult(rise_state, rise, fall_state, fall)


# point plan

def drive_strength(cell):
    found = re.search(r"_(\d+)$", cell)
    if not found or int(found.group(1)) < 1:
        raise ValueError(f"{cell} has no drive-strength suffix")
    return int(found.group(1))


def ramp_time(transition, thresholds, input_edge):
    span = (thresholds[f"slew_upper_threshold_pct_{input_edge}"]
            - thresholds[f"slew_lower_threshold_pct_{input_edge}"]) / 100
    return transition / span


def stop_time(cell, transition, load, thresholds, input_edge):
    """The ramp, an allowance for the cell's own delay and a pessimistic RC settling of the output."""
    settling = OHMS_AT_UNIT_DRIVE / drive_strength(cell) * (load + OWN_CAPACITANCE)
    return ramp_time(transition, thresholds, input_edge) + INTRINSIC_TIME + SETTLE_TIME_CONSTANTS * settling


@dataclass(frozen=True)
class PointPlan:
    transition: float
    load: float
    ramp: float
    step: float
    stop: float
    end: float


def step_limit(cell, pin, load, stop):
    """The largest time step at a point: stop/4000, or longer where the load's settling sets the stop and the
    input drives the output stage itself."""
    if (cell, pin) in INTERNAL_STAGE:
        return stop / STEPS_PER_STOP
    load_time = OHMS_AT_UNIT_DRIVE / drive_strength(cell) * load
    return max(stop / STEPS_PER_STOP, load_time / STEPS_PER_LOAD_TIME)


def plan_point(cell, pin, transition, load, thresholds, input_edge, steps_per_stop=None):
    """A point's ramp, step and stop; steps_per_stop fixes the step at stop/steps_per_stop instead of the rule."""
    if not (math.isfinite(transition) and transition > 0 and math.isfinite(load) and load > 0):
        raise ValueError(f"a point needs a positive transition and load, got {transition} s and {load} F")
    stop = short(stop_time(cell, transition, load, thresholds, input_edge))
    step = stop / steps_per_stop if steps_per_stop else step_limit(cell, pin, load, stop)
    return PointPlan(transition, short(load), short(ramp_time(transition, thresholds, input_edge)),
                     short(step), stop, short(stop * (1 + SIMULATED_PAST_STOP)))


def describe_point(plan):
    return f"transition {plan.transition / 1e-12:.4g} ps, load {plan.load / 1e-15:.4g} fF"


# decks

def number(value):
    return f"{value:.12g}"


def short(value):
    """value at the six significant digits that an ngspice list variable keeps"""
    return float(f"{value:.6g}")


@dataclass(frozen=True)
class DeckSpec:
    cell: str
    pin: str
    side: tuple
    sense: str
    input_edge: str
    plans: tuple

    @property
    def output_edge(self):
        return output_edge(self.sense, self.input_edge)

    def describe(self):
        return (f"{self.cell} {self.pin} {describe_side(self.side)}, {self.input_edge} input, "
                f"{self.output_edge} output")


def levels(thresholds, vdd, input_edge, output):
    def level(name):
        return number(vdd * thresholds[name] / 100)
    return {"input_level": level(f"input_threshold_pct_{input_edge}"),
            "output_level": level(f"output_threshold_pct_{output}"),
            "lower_level": level(f"slew_lower_threshold_pct_{output}"),
            "upper_level": level(f"slew_upper_threshold_pct_{output}")}


def render_deck(spec, thresholds, corner="tt", vdd=1.8, temp=25, kit=KIT, library=LIBRARY, reltol=RELTOL):
    if not spec.plans:
        raise ValueError(f"{spec.describe()}: no points")
    subckt = f"{library}__{spec.cell}"
    netlist = netlist_path(kit, library)
    models = models_path(kit)
    if corner not in model_sections(models):
        raise KitError(f"{models} has no section {corner!r}")
    ports = instance_ports(spec.cell, spec.pin, spec.side, subckt_ports(netlist, subckt), high="high")
    start, end = (0.0, vdd) if spec.input_edge == "rise" else (vdd, 0.0)

    def column(values):
        return " ".join(number(value) for value in values)

    return TEMPLATE.read_text().format(
        subckt=subckt, pin=spec.pin, input_edge=spec.input_edge, output_edge=spec.output_edge,
        side=describe_side(spec.side), corner=corner, vdd=number(vdd), temp=number(temp),
        models=kit_reference(models), netlist=kit_reference(netlist), ports=" ".join(ports),
        start=number(start), end=number(end), reltol=number(reltol), points_file=POINTS_FILE,
        ramps=column(plan.ramp for plan in spec.plans), loads=column(plan.load for plan in spec.plans),
        steps=column(plan.step for plan in spec.plans), stops=column(plan.stop for plan in spec.plans),
        ends=column(plan.end for plan in spec.plans),
        numbers=" ".join(str(k) for k in range(1, len(spec.plans) + 1)),
        **levels(thresholds, vdd, spec.input_edge, spec.output_edge))


# results file

def measure_names(count):
    return [f"p{k:03d}_{name}" for k in range(1, count + 1) for name in MEASURES]


def read_points(path, count):
    """Raw measures by name from the deck's points file; a point without every value is an error naming it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NldmError(f"points file {path} is unreadable: {error}") from None

    measures = {}
    point = None
    expected = []
    for line_number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        header = re.fullmatch(r"point (\d+)", text)
        if header:
            if expected:
                raise NldmError(f"{path}: point {point} has no {', '.join(expected)}", point=point)
            point = len(measures) // len(MEASURES) + 1
            if int(header.group(1)) != point:
                raise NldmError(f"{path} line {line_number}: point {header.group(1)} where point {point} "
                                "should be", point=point)
            if point > count:
                raise NldmError(f"{path} line {line_number}: point {point} past the deck's {count} points",
                                point=point)
            expected = list(MEASURES)
            continue
        found = PRINTED.match(text)
        if point is None or not found or not expected or found.group(1) != expected[0]:
            raise NldmError(f"{path} line {line_number}: unparsed line {line!r}", point=point)
        try:
            value = float(found.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NldmError(f"{path} line {line_number}: {found.group(1)} of point {point} is not a number: "
                            f"{found.group(2)!r}", point=point)
        measures[f"p{point:03d}_{expected.pop(0)}"] = value
    if expected:
        raise NldmError(f"{path}: point {point} has no {', '.join(expected)}", point=point)
    done = len(measures) // len(MEASURES)
    if done != count:
        raise NldmError(f"{path} holds {done} points, the deck has {count}", point=done + 1)
    return measures


def name_point(spec, number):
    if 1 <= number <= len(spec.plans):
        return f"point {number} ({describe_point(spec.plans[number - 1])})"
    return f"point {number}"


def check_run_folder(deck_text, run_dir):
    # Pool folders are numbered per worker, not per process, so two processes
    # on one run root share them and can run each other's decks.
    try:
        ran = (Path(run_dir) / DECK_NAME).read_text()
    except OSError as error:
        raise NldmError(f"the deck in {run_dir} is unreadable after the run: {error}") from None
    if ran != deck_text:
        raise NldmError(f"the deck in {run_dir} was replaced during the run; another process shares the folder")


def run_points_deck(deck_text, spec, run_dir):
    # the points file is raw data and is removed once read, also after a failure
    points = Path(run_dir) / POINTS_FILE
    points.unlink(missing_ok=True)
    count = len(spec.plans)
    try:
        try:
            run_ngspice(deck_text, run_dir)
            check_run_folder(deck_text, run_dir)
        except SimulationError as error:
            try:
                read_points(points, count)
            except NldmError as incomplete:
                if incomplete.point is not None:
                    raise NldmError(f"{spec.describe()}, {name_point(spec, incomplete.point)}: "
                                    f"a measure failed\n{error}", point=incomplete.point) from None
            raise NldmError(f"{spec.describe()}: {error}") from None
        try:
            return read_points(points, count)
        except NldmError as error:
            if error.point is None:
                raise
            raise NldmError(f"{spec.describe()}, {name_point(spec, error.point)}: {error}",
                            point=error.point) from None
    finally:
        points.unlink(missing_ok=True)


def cached_points(deck_text, spec, cache_dir, run_dir):
    """(raw measures by name, hit) for one deck, from the cache when its key is there."""
    cache_dir = Path(cache_dir)
    key = cache_key(deck_text)
    folder = cache_dir / key
    if folder.exists():
        return read_entry(folder, key, measure_names(len(spec.plans))), True
    measures = run_points_deck(deck_text, spec, run_dir)
    write_entry(cache_dir, key, deck_text, measures)
    return measures, False


def edge_results(spec, measures, thresholds, vdd):
    """Delay, transition and charge of each point of a deck, after checking every raw value."""
    final = vdd if spec.output_edge == "rise" else 0.0
    fraction = thresholds[f"input_threshold_pct_{spec.input_edge}"] / 100
    if spec.input_edge == "fall":
        fraction = 1 - fraction
    results = []
    for k, plan in enumerate(spec.plans, start=1):
        raw = {name: measures[f"p{k:03d}_{name}"] for name in MEASURES}
        where = f"{spec.describe()}, {name_point(spec, k)}"
        expected_input = fraction * plan.ramp
        if abs(raw["tin"] - expected_input) > MEASURED_TIME_TOLERANCE * expected_input:
            raise NldmError(f"{where}: the input crosses its threshold at {raw['tin']} s, "
                            f"not at {expected_input} s")
        if abs(raw["vend"] - final) > FINAL_VALUE_TOLERANCE * vdd:
            raise NldmError(f"{where}: the output reads {raw['vend']} V at the stop time "
                            f"{plan.stop} s, not its final {final} V")
        transition = raw["tupper"] - raw["tlower"] if spec.output_edge == "rise" else raw["tlower"] - raw["tupper"]
        if not transition > 0:
            raise NldmError(f"{where}: the output crosses its slew thresholds out of order "
                            f"({raw['tlower']} s and {raw['tupper']} s)")
        results.append(EdgeResult(raw["tout"] - raw["tin"], transition, -raw["qvdd"], plan.stop))
    return results


def deck_job(deck_text, spec, cache_dir, run_dir):
    return cached_points(deck_text, spec, cache_dir, run_dir)


# simulation of points

def chunks(items, size):
    count = max(1, math.ceil(len(items) / size))
    bounds = [round(k * len(items) / count) for k in range(count + 1)]
    return [items[bounds[k]:bounds[k + 1]] for k in range(count)]


def every_state(count):
    return {edge: tuple(range(count)) for edge in EDGES}


class ArcSimulator:
    """Side states and both input edges at a batch of points, picked down to the slowest state per output edge.

    states names, for each output edge, the indices of the arc's states to simulate; None is every state.
    """

    def __init__(self, cell, pin, states, thresholds, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache",
                 run_root="build/run/cells", workers=None, kit=KIT, library=LIBRARY, pool=None, log=None):
        self.cell = cell
        self.pin = pin
        self.states = check_states(cell, pin, states)
        self.thresholds = thresholds
        self.corner = corner
        self.vdd = vdd
        self.temp = temp
        self.cache_dir = cache_dir
        self.run_root = run_root
        self.workers = workers
        self.kit = kit
        self.library = library
        self.pool = pool
        self.log = log
        self.transients = 0
        self.transients_run = 0
        self.results = {}
        self.batches = 0

    def wanted(self, states):
        chosen = every_state(len(self.states)) if states is None else states
        for edge in EDGES:
            if any(not 0 <= index < len(self.states) for index in chosen.get(edge, ())):
                raise ValueError(f"{self.cell} {self.pin}: no state {chosen[edge]} among {len(self.states)}")
        return chosen

    def specs(self, points, states=None):
        chosen = self.wanted(states)
        specs = []
        for index, (side, sense) in enumerate(self.states):
            for input_edge in EDGES:
                if index not in chosen.get(output_edge(sense, input_edge), ()):
                    continue
                plans = [plan_point(self.cell, self.pin, transition, load, self.thresholds, input_edge)
                         for transition, load in points]
                if not plans:
                    continue
                for part in chunks(plans, POINTS_PER_DECK):
                    specs.append(DeckSpec(self.cell, self.pin, side, sense, input_edge, tuple(part)))
        return specs

    def measure(self, points, states=None):
        """{(state index, output edge): [EdgeResult per point]} for the states asked for"""
        return self.measure_many([(points, states)])[0]

    def measure_many(self, requests):
        """measure() of several (points, states) requests in one batch of decks, so that they share the pool"""
        requests = [(list(points), self.wanted(states)) for points, states in requests]
        batches = [self.specs(points, states) for points, states in requests]
        specs = [spec for batch in batches for spec in batch]
        decks = [render_deck(spec, self.thresholds, self.corner, self.vdd, self.temp, self.kit, self.library)
                 for spec in specs]
        jobs = [Job(spec.describe(), deck_job, {"deck_text": deck, "spec": spec, "cache_dir": str(self.cache_dir)})
                for spec, deck in zip(specs, decks)]
        self.batches += 1
        label = f"{self.cell} {self.pin} batch {self.batches}"
        try:
            if self.pool is not None:
                answers = self.pool.run(jobs, label=label, log=self.log)
            else:
                answers = run_jobs(jobs, self.workers, self.run_root)
        except SpiceError as error:
            raise NldmError(str(error)) from None

        sides = [side for side, _ in self.states]
        answers = iter(answers)
        every = []
        for (points, _), batch in zip(requests, batches):
            found = {}
            for spec in batch:
                measures, hit = next(answers)
                key = (sides.index(spec.side), spec.output_edge)
                found.setdefault(key, []).extend(edge_results(spec, measures, self.thresholds, self.vdd))
                self.transients += len(spec.plans)
                if not hit:
                    self.transients_run += len(spec.plans)
            self.record(points, found)
            every.append(found)
        return every

    def record(self, points, found):
        """Keeps measured results, {(state index, output edge): [EdgeResult per point]}, for pick()."""
        for (state, edge), results in found.items():
            if len(results) != len(points):
                raise NldmError(f"{self.cell} {self.pin}: {len(results)} results for {len(points)} points")
            for point, result in zip(points, results):
                self.results[(point, state, edge)] = result

    def pick(self, point, states):
        """The point's PointResult over the given states of each output edge, from the results simulated so far"""
        return pick_results(self.results, point, states)

    def __call__(self, points, states=None):
        points = list(points)
        chosen = self.wanted(states)
        if not chosen["rise"] or not chosen["fall"]:
            raise ValueError(f"{self.cell} {self.pin}: each output edge needs a state to pick from")
        self.measure(points, chosen)
        return {point: self.pick(point, chosen) for point in points}


def pick_results(results, point, states):
    """PointResult of the slowest of the given states of each output edge at a point; results maps
    (point, state, output edge) to an EdgeResult."""
    picked = {edge: pick_from(states[edge], [results[(point, index, edge)] for index in states[edge]])
              for edge in EDGES}
    return PointResult(picked["rise"][0], picked["rise"][1], picked["fall"][0], picked["fall"][1])


def pick_from(indices, results):
    """(state index, result) of the slowest of the results, which belong to the ascending state indices"""
    if list(indices) != sorted(set(indices)):
        raise ValueError(f"state indices {indices} must ascend without repeats")
    position, result = slowest(results)
    return indices[position], result


# grid geometry

def start_axis(low, high, count=START_POINTS):
    return tuple(short(value) for value in np.geomspace(low, high, count))


def midpoint(low, high):
    return short((low + high) / 2)


def centre(transitions, loads, i, j):
    return (midpoint(transitions[i], transitions[i + 1]), midpoint(loads[j], loads[j + 1]))


def cells_of(transitions, loads):
    return [(i, j) for i in range(len(transitions) - 1) for j in range(len(loads) - 1)]


def grid_points(transitions, loads):
    return [(x, y) for x in transitions for y in loads]


def transition_midpoints(transitions, loads):
    return [(midpoint(transitions[i], transitions[i + 1]), y) for i in range(len(transitions) - 1) for y in loads]


def load_midpoints(transitions, loads):
    return [(x, midpoint(loads[j], loads[j + 1])) for x in transitions for j in range(len(loads) - 1)]


def centres(transitions, loads):
    return [centre(transitions, loads, i, j) for i, j in cells_of(transitions, loads)]


def round_points(transitions, loads):
    """Grid points, the midpoints of the grid's edges and the cell centres."""
    return (grid_points(transitions, loads) + transition_midpoints(transitions, loads)
            + load_midpoints(transitions, loads) + centres(transitions, loads))


def check_points(transitions, loads):
    """Two points a cell, at one and two thirds of its width along both axes in the logarithm of each."""
    def along(low, high, fraction):
        return short(low * (high / low) ** fraction)

    return [(along(transitions[i], transitions[i + 1], fraction), along(loads[j], loads[j + 1], fraction))
            for i, j in cells_of(transitions, loads) for fraction in CHECK_FRACTIONS]


def check_axis(name, axis, cap):
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"the {name} axis must rise through at least two points, got {axis}")
    if any(not (math.isfinite(value) and value > 0) for value in axis):
        raise ValueError(f"the {name} axis must hold positive values, got {axis}")
    if len(axis) > cap:
        raise ValueError(f"the {name} axis has {len(axis)} points, more than the cap of {cap}")


# interpolation and bounds

def table_arrays(values, transitions, loads):
    """{table: [transition, load] array} of the values at the grid points"""
    return {table: np.array([[values[(x, y)].table_values()[table] for y in loads] for x in transitions])
            for table in TABLES}


def interpolate(values, transitions, loads, point, arrays=None):
    """Bilinear lookup of every table at a point on the axes, as OpenSTA makes it; a point off them is an error."""
    arrays = arrays if arrays is not None else table_arrays(values, transitions, loads)
    return {table: bilinear(transitions, loads, arrays[table], *point, extrapolate=False) for table in TABLES}


def refinement_bound(value):
    return max(RELATIVE_BOUND * abs(value), ABSOLUTE_BOUND)


def accuracy_bound(value):
    return max(CHECK_RELATIVE_BOUND * abs(value), CHECK_ABSOLUTE_BOUND)


def edge_miss(values, low, high, point):
    """The greatest ratio over the tables of a midpoint's miss of linear interpolation between the edge's ends
    to the refinement bound; above one is a miss."""
    simulated = values[point].table_values()
    ends = values[low].table_values(), values[high].table_values()
    axis = 0 if low[0] != high[0] else 1
    along = (point[axis] - low[axis]) / (high[axis] - low[axis])
    ratio = 0.0
    for table in TABLES:
        line = ends[0][table] + along * (ends[1][table] - ends[0][table])
        ratio = max(ratio, abs(simulated[table] - line) / refinement_bound(simulated[table]))
    return ratio


def interval_misses(values, transitions, loads):
    """{axis name: {interval index: worst edge-midpoint ratio along that axis}}"""
    along_transition = {}
    for i in range(len(transitions) - 1):
        x = midpoint(transitions[i], transitions[i + 1])
        along_transition[i] = max(edge_miss(values, (transitions[i], y), (transitions[i + 1], y), (x, y))
                                  for y in loads)
    along_load = {}
    for j in range(len(loads) - 1):
        y = midpoint(loads[j], loads[j + 1])
        along_load[j] = max(edge_miss(values, (x, loads[j]), (x, loads[j + 1]), (x, y)) for x in transitions)
    return {"transition": along_transition, "load": along_load}


def worst_intervals(misses, axis, room, count=GAINS_PER_ROUND):
    """Midpoints of the intervals whose edge midpoints miss the most, at most count of them and room left."""
    ranked = sorted((-ratio, index) for index, ratio in misses.items() if ratio > 1)
    added = []
    for _, index in ranked:
        if len(added) >= min(count, room):
            break
        value = midpoint(axis[index], axis[index + 1])
        if axis[index] < value < axis[index + 1]:
            added.append(value)
    return tuple(added)


# dropped side states

# A dropped state runs again in a first-round cell where its least gap to the kept states, over the cell's nine
# first-round points, is less than the gap's departure from the bilinear of its four corners, at the five other
# points, plus this. A gap that follows the bilinear of positive corners has its least value at a corner, so it
# cannot close inside the cell; one that bends can, by about as much as it bends at the points simulated.
GAP_MARGIN = 1e-12


def first_cell_axes(transitions, loads, i, j):
    """The first round's transitions and loads in one cell: its two ends and the midpoint between them."""
    return ((transitions[i], midpoint(transitions[i], transitions[i + 1]), transitions[i + 1]),
            (loads[j], midpoint(loads[j], loads[j + 1]), loads[j + 1]))


def corner_departure(xs, ys, gaps):
    """The largest difference between the gaps at the cell's five inner points and the bilinear of its corners.

    xs and ys are the three transitions and loads of the cell's first-round points, gaps[a][b] the gap at
    (xs[a], ys[b]).
    """
    if len(xs) != 3 or len(ys) != 3 or len(gaps) != 3 or any(len(row) != 3 for row in gaps):
        raise ValueError("a cell needs its gaps at three transitions by three loads")
    worst = 0.0
    for a in range(3):
        for b in range(3):
            if a != 1 and b != 1:
                continue
            u = (xs[a] - xs[0]) / (xs[2] - xs[0])
            v = (ys[b] - ys[0]) / (ys[2] - ys[0])
            plane = ((1 - u) * (1 - v) * gaps[0][0] + (1 - u) * v * gaps[0][2] + u * (1 - v) * gaps[2][0]
                     + u * v * gaps[2][2])
            worst = max(worst, abs(gaps[a][b] - plane))
    return worst


def gap_may_close(xs, ys, gaps, margin=GAP_MARGIN):
    """True where the least gap is less than the gaps' departure from the bilinear of the corners plus the margin."""
    departure = corner_departure(xs, ys, gaps)
    values = [value for row in gaps for value in row]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a gap is not a number: {values}")
    return min(values) < departure + margin


def rerun_cells(delays, transitions, loads, kept, count):
    """{output edge: {dropped state: set of first-round cells (i, j)}} where the dropped state may overtake.

    delays maps (point, state, output edge) to the delay of every state at the first round's points. The gap
    at a point is the slowest kept state's delay less the dropped state's.
    """
    found = {}
    for edge in EDGES:
        found[edge] = {}
        for state in (index for index in range(count) if index not in kept[edge]):
            cells = set()
            for i, j in cells_of(transitions, loads):
                xs, ys = first_cell_axes(transitions, loads, i, j)
                gaps = [[max(delays[((x, y), index, edge)] for index in kept[edge]) - delays[((x, y), state, edge)]
                         for y in ys] for x in xs]
                if gap_may_close(xs, ys, gaps):
                    cells.add((i, j))
            found[edge][state] = cells
    return found


def probe_points(transitions, loads):
    """One point a first-round cell, at the middle of both axes in the logarithm, where every state runs."""
    return [(short(math.sqrt(transitions[i] * transitions[i + 1])), short(math.sqrt(loads[j] * loads[j + 1])))
            for i, j in cells_of(transitions, loads)]


def inside(transitions, loads, cell, point):
    i, j = cell
    return transitions[i] <= point[0] <= transitions[i + 1] and loads[j] <= point[1] <= loads[j + 1]


def states_at(point, transitions, loads, rerun):
    """{output edge: dropped states that run again at a point}: those flagged in a first-round cell holding it."""
    return {edge: tuple(sorted(state for state, cells in rerun[edge].items()
                               if any(inside(transitions, loads, cell, point) for cell in cells)))
            for edge in EDGES}


# refinement

@dataclass(frozen=True)
class Refinement:
    """The refined axes, every point simulated on the way with its pick, the points simulated at every state,
    the states the rounds kept for each output edge, and the number of rounds."""
    transitions: tuple
    loads: tuple
    values: dict
    every_state: frozenset
    kept: dict
    rounds: int
    transitions_capped: bool
    loads_capped: bool


def kept_states(values, count):
    """For each output edge, the states picked as slowest at one or more of the points."""
    kept = {"rise": sorted({value.rise_state for value in values}),
            "fall": sorted({value.fall_state for value in values})}
    if any(not 0 <= index < count for edge in EDGES for index in kept[edge]):
        raise NldmError(f"a pick names a state outside the arc's {count}")
    return {edge: tuple(kept[edge]) for edge in EDGES}


def refine(evaluate, transitions, loads, state_count=1, cap=MAX_POINTS, log=None, name="arc"):
    """Axes refined where the midpoints of their own edges miss linear interpolation.

    evaluate(list of (transition, load), states) returns {point: PointResult} for exactly those points; states is
    None for every state, or the state indices of each output edge.
    """
    transitions = tuple(short(value) for value in transitions)
    loads = tuple(short(value) for value in loads)
    check_axis("transition", transitions, cap)
    check_axis("load", loads, cap)
    values = {}

    def ensure(points, states):
        new = [point for point in dict.fromkeys(points) if point not in values]
        if new:
            found = evaluate(new, states)
            if sorted(found) != sorted(new):
                raise NldmError(f"asked for {len(new)} points, got {len(found)} back")
            values.update(found)
        return len(new)

    simulated = ensure(round_points(transitions, loads), None)
    full = frozenset(values)
    kept = kept_states(values.values(), state_count)
    states = None if all(len(kept[edge]) == state_count for edge in EDGES) else kept
    rounds = 1
    if log:
        print(f"lib: {name} round 1: {len(transitions)} x {len(loads)} grid, {simulated} points at every state; "
              f"states kept rise {len(kept['rise'])} and fall {len(kept['fall'])} of {state_count}",
              file=log, flush=True)

    while True:
        misses = interval_misses(values, transitions, loads)
        added_transitions = worst_intervals(misses["transition"], transitions, cap - len(transitions))
        added_loads = worst_intervals(misses["load"], loads, cap - len(loads))
        if not added_transitions and not added_loads:
            break
        transitions = tuple(sorted(transitions + added_transitions))
        loads = tuple(sorted(loads + added_loads))
        rounds += 1
        simulated = ensure(round_points(transitions, loads), states)
        if log:
            print(f"lib: {name} round {rounds}: {len(transitions)} x {len(loads)} grid, {simulated} new points",
                  file=log, flush=True)

    return Refinement(transitions, loads, values, full, kept, rounds, len(transitions) >= cap, len(loads) >= cap)


# accuracy of a finished table

@dataclass(frozen=True)
class TableAccuracy:
    """Every point off the grid held to the accuracy bound: how many, how many past it, and the worst,
    as the miss over the bound, the ngspice value, the interpolated value and where it lies. points counts the
    off-grid points, the check points and the probes."""
    points: int
    checks: int
    probes: int
    over: int
    ratio: float
    simulated: float
    interpolated: float
    transition: float
    load: float
    kind: str

    @property
    def passed(self):
        return self.ratio <= 1

    @property
    def error(self):
        return self.interpolated - self.simulated


def table_accuracy(grid, transitions, loads, off_grid, checks, probes=None):
    """{table: TableAccuracy} of the grid's values against every simulated point off the grid, the checks and
    the probes (points picked from every state)."""
    probes = probes or {}
    on_grid = set(grid_points(transitions, loads))
    points = [(point, result, "off_grid") for point, result in off_grid.items() if point not in on_grid]
    points += [(point, result, "check") for point, result in checks.items()]
    probed = [(point, result, "probe") for point, result in probes.items() if point not in on_grid]
    points += probed
    if not points:
        raise NldmError("no point off the grid to hold the tables to")
    arrays = table_arrays(grid, transitions, loads)
    lookups = [interpolate(grid, transitions, loads, point, arrays) for point, _, _ in points]
    found = {}
    for table in TABLES:
        worst = None
        over = 0
        for (point, result, kind), lookup in zip(points, lookups):
            simulated = result.table_values()[table]
            interpolated = lookup[table]
            ratio = abs(interpolated - simulated) / accuracy_bound(simulated)
            over += ratio > 1
            if worst is None or ratio > worst[0]:
                worst = (ratio, simulated, interpolated, point, kind)
        ratio, simulated, interpolated, point, kind = worst
        found[table] = TableAccuracy(len(points), len(checks), len(probed),
                                     over, ratio, simulated, interpolated, point[0], point[1], kind)
    return found


# arc

def points_by_state(points, first, rerun):
    """{(output edge, dropped state): [points]} of the points at which each dropped state runs again."""
    found = {}
    for point in points:
        for edge, states in states_at(point, *first, rerun).items():
            for state in states:
                found.setdefault((edge, state), []).append(point)
    return found


def rule_states(point, first, rerun, kept):
    """{output edge: the kept states and the dropped ones that the rule runs again at the point}"""
    again = states_at(point, *first, rerun)
    return {edge: tuple(sorted(set(kept[edge]) | set(again[edge]))) for edge in EDGES}


@dataclass(frozen=True)
class RuleMisses:
    """Probes of one output edge at which a state that the rule leaves out is slower than every state it runs:
    how many, and the largest excess (s)."""
    count: int
    excess: float


def rule_misses(simulator, probes, first, rerun, kept):
    """{output edge: RuleMisses} at the probes, from the results of every state there."""
    found = {}
    for edge in EDGES:
        count, excess = 0, 0.0
        for point in probes:
            ruled = rule_states(point, first, rerun, kept)[edge]
            every = simulator.pick(point, every_state(len(simulator.states)))
            slowest = every.rise if edge == "rise" else every.fall
            ruled_delay = max(simulator.results[(point, state, edge)].delay for state in ruled)
            if slowest.delay > ruled_delay:
                count += 1
                excess = max(excess, slowest.delay - ruled_delay)
        found[edge] = RuleMisses(count, excess)
    return found


def later_runs(simulator, refinement, first, transitions, loads):
    """After the rounds: the check points at the kept states, the dropped states that the rule brings back at
    every later point and check point, and the probes at every state, all in one batch.

    Returns the values of every point simulated (picks over the states run there), the checks, the probes
    and the rule's misses at the probes.
    """
    count = len(simulator.states)
    delays = {key: result.delay for key, result in simulator.results.items()}
    rerun = rerun_cells(delays, *first, refinement.kept, count)
    later = [point for point in refinement.values if point not in refinement.every_state]
    checks = check_points(transitions, loads)
    dropped = any(len(refinement.kept[edge]) < count for edge in EDGES)
    probes = probe_points(*first) if dropped else []
    wanted = {"rise": tuple(refinement.kept["rise"]), "fall": tuple(refinement.kept["fall"])}
    requests = [(checks, wanted), (probes, None)]
    for (edge, state), points in sorted(points_by_state(later + checks, first, rerun).items()):
        requests.append((points, {edge: (state,)}))
    simulator.measure_many(requests)

    values = dict(refinement.values)
    for point in later:
        values[point] = simulator.pick(point, rule_states(point, first, rerun, refinement.kept))
    checked = {point: simulator.pick(point, rule_states(point, first, rerun, refinement.kept)) for point in checks}
    probed = {point: simulator.pick(point, every_state(count)) for point in probes}
    return values, checked, probed, rule_misses(simulator, probes, first, rerun, refinement.kept)


def characterise_arc(cell, pin, states, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache",
                     run_root="build/run/cells", workers=None, thresholds=None, kit=KIT, library=LIBRARY,
                     transitions=None, loads=None, cap=MAX_POINTS, refined=True, pool=None, log=None):
    """NLDM tables of one arc of a cell; states is a list of ({side pin: 0 or 1}, sense).

    With refined, the axes are refined from the given start and the finished tables are held to their
    off-grid points and check points. Without it, the given axes are simulated in one pass at every state.
    """
    if thresholds is None:
        thresholds = liberty_header(liberty_path(library=library, kit=kit))
    simulator = ArcSimulator(cell, pin, states, thresholds, corner, vdd, temp, cache_dir, run_root, workers,
                             kit, library, pool, log)
    count = len(simulator.states)
    start_transitions = transitions or start_axis(*TRANSITION_RANGE)
    start_loads = loads or start_axis(*LOAD_RANGE)
    name = f"{cell} {pin}"

    if refined:
        refinement = refine(simulator, start_transitions, start_loads, count, cap, log, name)
        transitions, loads = refinement.transitions, refinement.loads

        # A dropped state runs again only in the first-round cells where its gap to the kept states may close,
        # at every point simulated there after the first round and at the check points; every state runs at
        # one probe a first-round cell, which holds the tables to the slowest of all the states.
        first = (tuple(short(value) for value in start_transitions), tuple(short(value) for value in start_loads))
        values, checks, probes, misses = later_runs(simulator, refinement, first, transitions, loads)
        grid = {point: values[point] for point in grid_points(transitions, loads)}
        off_grid = {point: result for point, result in values.items() if point not in grid}
        accuracy = table_accuracy(grid, transitions, loads, off_grid, checks, probes)
        kept, rounds = refinement.kept, refinement.rounds
        capped = (refinement.transitions_capped, refinement.loads_capped)
        if log:
            worst = max(accuracy.values(), key=lambda found: found.ratio)
            print(f"lib: {name} done: {len(transitions)} x {len(loads)} grid in {rounds} rounds, "
                  f"{simulator.transients} transients, worst off-grid ratio {worst.ratio:.3g}, probes "
                  f"{len(probes)}, rule misses rise {misses['rise'].count} fall {misses['fall'].count}",
                  file=log, flush=True)
    else:
        transitions = tuple(short(value) for value in start_transitions)
        loads = tuple(short(value) for value in start_loads)
        check_axis("transition", transitions, cap)
        check_axis("load", loads, cap)
        grid = simulator(grid_points(transitions, loads), None)
        accuracy, kept, rounds, capped = None, every_state(count), 0, (False, False)
        misses = None

    def table(read):
        return np.array([[read(grid[(x, y)]) for y in loads] for x in transitions])

    senses = tuple(sense for _, sense in simulator.states)
    return ArcTables(
        cell=cell, pin=pin, timing_sense=arc_sense(senses),
        states=tuple(side for side, _ in simulator.states), senses=senses,
        index_1=transitions, index_2=loads,
        cell_rise=table(lambda point: point.rise.delay),
        rise_transition=table(lambda point: point.rise.transition),
        cell_fall=table(lambda point: point.fall.delay),
        fall_transition=table(lambda point: point.fall.transition),
        rise_state=table(lambda point: point.rise_state).astype(int),
        fall_state=table(lambda point: point.fall_state).astype(int),
        rise_charge=table(lambda point: point.rise.charge),
        rise_window=table(lambda point: point.rise.window),
        fall_charge=table(lambda point: point.fall.charge),
        fall_window=table(lambda point: point.fall.window),
        accuracy=accuracy, kept=kept, rounds=rounds, rule_misses=misses,
        transitions_capped=capped[0], loads_capped=capped[1],
        transients=simulator.transients, transients_run=simulator.transients_run)
