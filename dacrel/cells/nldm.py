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
from .thresholds import (cell_spec, instance_ports, kit_reference, model_sections, models_path, netlist_path,
                         subckt_ports)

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
MAX_POINTS = 15
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND = 1e-12


# Settling estimate, per unit of the kit's drive-strength suffix. a222oi_1
# pulling up through three single PMOS is the weakest of our cells per unit
# and settled as about 23 kohm into 3 pF in our runs. With 20 kohm every cell
# ended within 0.3 mV of its rail at the axis corners, so 30 kohm leaves margin.
OHMS_AT_UNIT_DRIVE = 30e3
OWN_CAPACITANCE = 10e-15
INTRINSIC_TIME = 0.5e-9
SETTLE_TIME_CONSTANTS = 8

# 4000 steps a stop at reltol 1e-4 kept delays within 0.012% and transitions
# within 0.18% (0.006 ps) of 40000 steps at reltol 1e-6, on inv_4 and a222oi_1
# at the axis corners and four inner points
STEPS_PER_STOP = 4000
RELTOL = 1e-4
SIMULATED_PAST_STOP = 1e-5

# the output must end this close to its rail, so that the supply charge is whole
FINAL_VALUE_TOLERANCE = 2e-3

# control-mode measures keep seven significant digits
MEASURED_TIME_TOLERANCE = 1e-5

POINTS_PER_DECK = 64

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


@dataclass(frozen=True)
class TableMiss:
    """The centre that misses bilinear lookup by the most for its bound: the miss (s), the miss over the
    simulated value, the miss over the bound, where it lies, and how many of the centres exceed their bound."""
    absolute: float
    relative: float
    ratio: float
    transition: float
    load: float
    centres_over: int
    centres: int

    @property
    def over_bound(self):
        return self.ratio > 1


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
    misses: dict
    transitions_capped: bool
    loads_capped: bool
    transients: int
    transients_run: int


@dataclass(frozen=True)
class Grid:
    transitions: tuple
    loads: tuple
    values: dict
    misses: dict
    transitions_capped: bool
    loads_capped: bool


# side states and timing sense

def check_states(cell, pin, states):
    """The states as (sorted (pin, level) pairs, sense), every input but pin given exactly once."""
    spec = cell_spec(cell)
    if pin not in spec.inputs:
        raise ValueError(f"{cell} has no input {pin!r}; its inputs are {', '.join(spec.inputs)}")
    others = sorted(name for name in spec.inputs if name != pin)
    checked = []
    for state, sense in states:
        if sense not in (POSITIVE, NEGATIVE):
            raise ValueError(f"{cell} {pin}: sense {sense!r} is neither {POSITIVE} nor {NEGATIVE}")
        if sorted(state) != others:
            raise ValueError(f"{cell} {pin} needs a level on exactly {others or 'no other input'}, "
                             f"got {sorted(state)}")
        for name, level in state.items():
            if isinstance(level, bool) or level not in (0, 1):
                raise ValueError(f"{cell} {pin}: side input {name} must be 0 or 1, got {level!r}")
        checked.append((tuple((name, int(state[name])) for name in others), sense))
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


def plan_point(cell, transition, load, thresholds, input_edge):
    if not (math.isfinite(transition) and transition > 0 and math.isfinite(load) and load > 0):
        raise ValueError(f"a point needs a positive transition and load, got {transition} s and {load} F")
    stop = short(stop_time(cell, transition, load, thresholds, input_edge))
    return PointPlan(transition, short(load), short(ramp_time(transition, thresholds, input_edge)),
                     short(stop / STEPS_PER_STOP), stop, short(stop * (1 + SIMULATED_PAST_STOP)))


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


def render_deck(spec, thresholds, corner="tt", vdd=1.8, temp=25, kit=KIT, library=LIBRARY):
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
        start=number(start), end=number(end), reltol=number(RELTOL), points_file=POINTS_FILE,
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


class ArcSimulator:
    """Every side state and both input edges at a batch of points, picked down to the slowest state per output edge."""

    def __init__(self, cell, pin, states, thresholds, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache",
                 run_root="build/run/cells", workers=None, kit=KIT, library=LIBRARY):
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
        self.transients = 0
        self.transients_run = 0

    def specs(self, points):
        specs = []
        for side, sense in self.states:
            for input_edge in EDGES:
                plans = [plan_point(self.cell, transition, load, self.thresholds, input_edge)
                         for transition, load in points]
                for part in chunks(plans, POINTS_PER_DECK):
                    specs.append(DeckSpec(self.cell, self.pin, side, sense, input_edge, tuple(part)))
        return specs

    def measure(self, points):
        """{(state index, output edge): [EdgeResult per point]}"""
        points = list(points)
        specs = self.specs(points)
        decks = [render_deck(spec, self.thresholds, self.corner, self.vdd, self.temp, self.kit, self.library)
                 for spec in specs]
        jobs = [Job(spec.describe(), deck_job, {"deck_text": deck, "spec": spec, "cache_dir": str(self.cache_dir)})
                for spec, deck in zip(specs, decks)]
        try:
            answers = run_jobs(jobs, self.workers, self.run_root)
        except SpiceError as error:
            raise NldmError(str(error)) from None

        found = {}
        sides = [side for side, _ in self.states]
        for spec, (measures, hit) in zip(specs, answers):
            key = (sides.index(spec.side), spec.output_edge)
            found.setdefault(key, []).extend(edge_results(spec, measures, self.thresholds, self.vdd))
            self.transients += len(spec.plans)
            if not hit:
                self.transients_run += len(spec.plans)
        return found

    def __call__(self, points):
        points = list(points)
        found = self.measure(points)
        count = len(self.states)
        picked = {}
        for k, point in enumerate(points):
            rises = [found[(index, "rise")][k] for index in range(count)]
            falls = [found[(index, "fall")][k] for index in range(count)]
            picked[point] = pick_point(rises, falls)
        return picked


# refinement

def start_axis(low, high, count=START_POINTS):
    return tuple(short(value) for value in np.geomspace(low, high, count))


def centre(transitions, loads, i, j):
    return (short((transitions[i] + transitions[i + 1]) / 2), short((loads[j] + loads[j + 1]) / 2))


def interpolate(values, transitions, loads, i, j, point):
    """Bilinear lookup of every table at a point of cell (i, j), from the cell's corners."""
    x, y = point
    along_transition = (x - transitions[i]) / (transitions[i + 1] - transitions[i])
    along_load = (y - loads[j]) / (loads[j + 1] - loads[j])
    weights = {(i, j): (1 - along_transition) * (1 - along_load), (i, j + 1): (1 - along_transition) * along_load,
               (i + 1, j): along_transition * (1 - along_load), (i + 1, j + 1): along_transition * along_load}
    found = dict.fromkeys(TABLES, 0.0)
    for (a, b), weight in weights.items():
        corner = values[(transitions[a], loads[b])].table_values()
        for table in TABLES:
            found[table] += weight * corner[table]
    return found


def bound(value):
    return max(RELATIVE_BOUND * abs(value), ABSOLUTE_BOUND)


def missed(values, transitions, loads, i, j, point):
    """The greatest ratio of a table's miss at a point of cell (i, j) to its bound; above one is a miss."""
    simulated = values[point].table_values()
    interpolated = interpolate(values, transitions, loads, i, j, point)
    return max(abs(simulated[table] - interpolated[table]) / bound(simulated[table]) for table in TABLES)


def refine(evaluate, transitions, loads, cap=MAX_POINTS):
    """Grid of points refined until every cell centre meets bilinear interpolation of its corners, or the cap.

    evaluate(list of (transition, load)) returns {point: PointResult} for exactly those points.
    """
    transitions = tuple(short(value) for value in transitions)
    loads = tuple(short(value) for value in loads)
    for name, axis in (("transition", transitions), ("load", loads)):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"the {name} axis must rise through at least two points, got {axis}")
        if len(axis) > cap:
            raise ValueError(f"the {name} axis has {len(axis)} points, more than the cap of {cap}")
    values = {}

    def ensure(points):
        new = [point for point in dict.fromkeys(points) if point not in values]
        if new:
            found = evaluate(new)
            if sorted(found) != sorted(new):
                raise NldmError(f"asked for {len(new)} points, got {len(found)} back")
            values.update(found)

    def cells():
        return [(i, j) for i in range(len(transitions) - 1) for j in range(len(loads) - 1)]

    def grid_points():
        return [(x, y) for x in transitions for y in loads]

    batch = grid_points() + [centre(transitions, loads, i, j) for i, j in cells()]
    while True:
        ensure(batch)

        # centres
        failing = []
        for i, j in cells():
            ratio = missed(values, transitions, loads, i, j, centre(transitions, loads, i, j))
            if ratio > 1:
                failing.append((ratio, i, j))
        if not failing:
            break

        # A failing cell adds its centre transition when the midpoint of either of its
        # transition edges misses linear interpolation along that edge, and its centre
        # load likewise; when neither edge midpoint misses, it adds both. An axis at
        # the cap is left out, and its edge midpoints are not simulated.
        transition_room = cap - len(transitions)
        load_room = cap - len(loads)
        if transition_room <= 0 and load_room <= 0:
            break
        edge_points = []
        for _, i, j in failing:
            x, y = centre(transitions, loads, i, j)
            if transition_room > 0:
                edge_points += [(x, loads[j]), (x, loads[j + 1])]
            if load_room > 0:
                edge_points += [(transitions[i], y), (transitions[i + 1], y)]
        ensure(edge_points)

        wanted_transitions = {}
        wanted_loads = {}
        for ratio, i, j in failing:
            x, y = centre(transitions, loads, i, j)
            along_transition = transition_room > 0 and any(
                missed(values, transitions, loads, i, j, (x, load)) > 1 for load in (loads[j], loads[j + 1]))
            along_load = load_room > 0 and any(
                missed(values, transitions, loads, i, j, (transition, y)) > 1
                for transition in (transitions[i], transitions[i + 1]))
            if not along_transition and not along_load and transition_room > 0 and load_room > 0:
                along_transition = along_load = True
            if along_transition:
                wanted_transitions[x] = max(ratio, wanted_transitions.get(x, 0))
            if along_load:
                wanted_loads[y] = max(ratio, wanted_loads.get(y, 0))

        added_transitions = take(wanted_transitions, transition_room)
        added_loads = take(wanted_loads, load_room)
        if not added_transitions and not added_loads:
            break
        transitions = tuple(sorted(transitions + added_transitions))
        loads = tuple(sorted(loads + added_loads))
        batch = grid_points() + [centre(transitions, loads, i, j) for i, j in cells()]

    return Grid(transitions, loads, {point: values[point] for point in grid_points()},
                table_misses(values, transitions, loads),
                len(transitions) >= cap, len(loads) >= cap)


def take(wanted, room):
    """The coordinates of the worst misses first, as many as there is room for."""
    if room <= 0:
        return ()
    ranked = sorted(wanted, key=lambda value: (-wanted[value], value))
    return tuple(ranked[:room])


def table_misses(values, transitions, loads):
    found = {}
    for table in TABLES:
        worst = None
        over = 0
        cells = [(i, j) for i in range(len(transitions) - 1) for j in range(len(loads) - 1)]
        for i, j in cells:
            point = centre(transitions, loads, i, j)
            simulated = values[point].table_values()[table]
            miss = abs(simulated - interpolate(values, transitions, loads, i, j, point)[table])
            ratio = miss / bound(simulated)
            over += ratio > 1
            if worst is None or ratio > worst.ratio:
                relative = miss / abs(simulated) if simulated else math.inf
                worst = TableMiss(miss, relative, ratio, point[0], point[1], 0, len(cells))
        found[table] = TableMiss(worst.absolute, worst.relative, worst.ratio, worst.transition, worst.load,
                                 over, len(cells))
    return found


# arc

def characterise_arc(cell, pin, states, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache",
                     run_root="build/run/cells", workers=None, thresholds=None, kit=KIT, library=LIBRARY,
                     transitions=None, loads=None, cap=MAX_POINTS):
    """NLDM tables of one arc of a cell; states is a list of ({side pin: 0 or 1}, sense)."""
    if thresholds is None:
        thresholds = liberty_header(liberty_path(library=library, kit=kit))
    simulator = ArcSimulator(cell, pin, states, thresholds, corner, vdd, temp, cache_dir, run_root, workers,
                             kit, library)
    grid = refine(simulator, transitions or start_axis(*TRANSITION_RANGE),
                  loads or start_axis(*LOAD_RANGE), cap)

    def table(read):
        return np.array([[read(grid.values[(x, y)]) for y in grid.loads] for x in grid.transitions])

    senses = tuple(sense for _, sense in simulator.states)
    return ArcTables(
        cell=cell, pin=pin, timing_sense=arc_sense(senses),
        states=tuple(side for side, _ in simulator.states), senses=senses,
        index_1=grid.transitions, index_2=grid.loads,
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
        misses=grid.misses, transitions_capped=grid.transitions_capped, loads_capped=grid.loads_capped,
        transients=simulator.transients, transients_run=simulator.transients_run)
