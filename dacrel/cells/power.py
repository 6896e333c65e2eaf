"""Pin capacitance, leakage per input state and internal switching energy of the kit's cells."""

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, LIBRARY, KitError
from ..spice.cache import cache_key, read_entry, write_entry
from ..spice.errors import SpiceError
from ..spice.ngspice import run_ngspice
from .kitcells import (cell_spec, check_kit_ports, model_sections, models_path, netlist_path, side_levels,
                       subckt_ports)
from .thresholds import describe_side, number

DECKS = Path(__file__).parent / "decks"
PIN_TEMPLATE = DECKS / "power_pin_capacitance.sp"
LEAKAGE_TEMPLATE = DECKS / "power_leakage.sp"
INPUT_AC_TEMPLATE = DECKS / "power_input_ac.sp"
LEAKAGE_OP_TEMPLATE = DECKS / "power_leakage_op.sp"

PIN_RESULTS = "power_pin_charge.txt"
LEAKAGE_RESULTS = "power_leakage.txt"
INPUT_AC_RESULTS = "power_input_ac.txt"

# Liberty units of our library
CAPACITANCE_UNIT = 1e-12
LEAKAGE_UNIT = 1e-9
# 1 pF x (1 V)^2, which is also 1 ns x 1 mA x 1 V
ENERGY_UNIT = 1e-12

# characterisation axes
TRANSITION_AXIS = (10e-12, 10e-9)
LOAD_AXIS = (0.5e-15, 3e-12)
RAMP_PER_TRANSITION = 1 / 0.6

# Pin capacitance is taken at a 100 ps input transition, a typical slew inside
# a path and the third point of the seven-point axis, and a 10 fF load, about
# one inv_4 input. Because an input node touches gates only, the charge over a
# settled window is the difference of its charge between two DC states, so
# both choices move the figure very little.
PIN_TRANSITION = 100e-12
PIN_LOAD = 10e-15
EDGE_DELAY = 100e-12
SETTLE_TIME = 5e-9
STEPS_PER_RAMP = 20
LARGEST_STEP = 5e-12

# the output must have come to within 1% of vdd of a rail by the end of the window
SETTLED_FRACTION = 0.01
# and a leakage vector's output within 10% of a rail, as in the truth table
RAIL_FRACTION = 0.1

# ngspice's default gmin of 1e-12 S sits across every junction and adds about
# 1.8 pA for each one reverse-biased at 1.8 V, more than the whole leakage of
# inv_4 with A low. At 1e-18 S the figure no longer moves with gmin.
LEAKAGE_GMIN = 1e-18

AC_FREQUENCY = 1e6
AC_STEP = 0.001

PRINTED = re.compile(r"^(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class PowerError(SpiceError):
    pass


@dataclass(frozen=True)
class StateCapacitance:
    side_state: tuple
    rise: float
    fall: float


@dataclass(frozen=True)
class PinCapacitance:
    cell: str
    pin: str
    rise_capacitance: float
    fall_capacitance: float
    capacitance: float
    states: tuple
    transition: float
    load: float


@dataclass(frozen=True)
class LeakageState:
    vector: tuple
    when: str
    power: float
    input_power: float
    output: float


@dataclass(frozen=True)
class Leakage:
    cell: str
    corner: str
    states: tuple
    cell_leakage_power: float


# Liberty units

def capacitance_unit_value(farads):
    return farads / CAPACITANCE_UNIT


def leakage_unit_value(watts):
    return watts / LEAKAGE_UNIT


def energy_unit_value(joules):
    return joules / ENERGY_UNIT


# input vectors

def input_vectors(cell):
    """Every input vector of a cell as (pin, level) pairs in the cell's pin order, all low first."""
    inputs = cell_spec(cell).inputs
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when_text(vector):
    return "&".join(pin if level else f"!{pin}" for pin, level in vector)


def vector_label(vector):
    return "".join(str(level) for _, level in vector)


# kit and deck text

def check_number(name, value, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if low is not None and not low <= value <= high:
        raise ValueError(f"{name} {value:.6g} is outside the axis {low:.6g} to {high:.6g}")


def kit_fields(cell, corner, kit, library):
    subckt = f"{library}__{cell}"
    netlist = netlist_path(kit, library)
    models = models_path(kit)
    sections = model_sections(models)
    if corner not in sections:
        raise KitError(f"{models} has no section {corner!r}; it has {', '.join(sections)}")
    return subckt, subckt_ports(netlist, subckt)


def cell_nodes(cell, kit_ports, inputs, bulk="vpwr"):
    """Nodes for the kit's port list; inputs maps each input port to its node."""
    spec = check_kit_ports(cell, kit_ports)
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": bulk, spec.output: "out", **inputs}
    return " ".join(nodes[port] for port in kit_ports)


def input_node(pin):
    return f"in_{pin.lower()}"


def input_source(pin):
    return f"vin_{pin.lower()}"


def render(template, cell, corner, vdd, temp, kit, library, nodes, bulk="vpwr", **fields):
    check_number("vdd", vdd, positive=True)
    check_number("temperature", temp)
    subckt, kit_ports = kit_fields(cell, corner, kit, library)
    ports = cell_nodes(cell, kit_ports, nodes, bulk)
    return template.read_text().format(subckt=subckt, corner=corner, kit=kit, library=library, vdd=number(vdd),
                                       temp=number(temp), ports=ports, **fields)


# results files and cache

def read_rows(path, labels, width):
    """Rows of a results file of `LABEL value ...` lines, in exactly the order of labels."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PowerError(f"results file {path} is unreadable: {error}") from None
    labels = list(labels)
    rows = {}
    for line_number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if len(rows) == len(labels):
            raise PowerError(f"{path} line {line_number}: more rows than the {len(labels)} runs of the deck")
        label = labels[len(rows)]
        words = line.split()
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            values = []
        if words[0] != label or len(values) != width or not all(math.isfinite(value) for value in values):
            raise PowerError(f"{path} line {line_number}: unparsed row {line!r}; "
                             f"expected {label} and {width} numbers")
        rows[label] = tuple(values)
    if len(rows) != len(labels):
        raise PowerError(f"{path} has {len(rows)} rows, the deck has {len(labels)} runs")
    return rows


def run_rows(deck_text, run_dir, results_name, labels, width):
    # The results file is removed once read, also after a failure, so a stale
    # one never stands in for a run.
    results = Path(run_dir) / results_name
    results.unlink(missing_ok=True)
    try:
        run_ngspice(deck_text, run_dir)
        return read_rows(results, labels, width)
    finally:
        results.unlink(missing_ok=True)


def cached_rows(deck_text, results_name, labels, columns, run_dir, cache_dir="build/cache"):
    """(rows, hit): each label's values in column order, from the cache when the deck's key is there."""
    cache_dir = Path(cache_dir)
    key = cache_key(deck_text)
    names = [f"{label}.{column}" for label in labels for column in columns]
    folder = cache_dir / key
    if folder.exists():
        values = read_entry(folder, key, names)
        return {label: tuple(values[f"{label}.{column}"] for column in columns) for label in labels}, True

    rows = run_rows(deck_text, run_dir, results_name, labels, len(columns))
    write_entry(cache_dir, key, deck_text,
                {f"{label}.{column}": value for label in labels for column, value in zip(columns, rows[label])})
    return rows, False


# pin capacitance

def pin_runs(cell, side_states):
    """(pin, state index, side) for every input of the cell and each of its side states."""
    spec = cell_spec(cell)
    unknown = sorted(set(side_states) - set(spec.inputs))
    missing = [pin for pin in spec.inputs if pin not in side_states]
    if unknown or missing:
        raise ValueError(f"{cell} needs side states for exactly {', '.join(spec.inputs)}; "
                         f"missing {missing}, unknown {unknown}")
    runs = []
    for pin in spec.inputs:
        states = side_states[pin]
        if isinstance(states, dict) or not states:
            raise ValueError(f"{cell} {pin}: give a list of one or more side states, got {states!r}")
        for index, state in enumerate(states):
            runs.append((pin, index, side_levels(cell, pin, state)))
    return runs


def pin_label(pin, index, edge):
    return f"{pin}:{index}:{edge}"


def pulse(low, high, delay, ramp, stop):
    return f"[ {number(low)} {number(high)} {number(delay)} {number(ramp)} {number(ramp)} " \
           f"{number(2 * stop)} {number(4 * stop)} ]"


def render_pin_deck(cell, side_states, corner="tt", vdd=1.8, temp=25, transition=PIN_TRANSITION, load=PIN_LOAD,
                    kit=KIT, library=LIBRARY):
    check_number("input transition", transition, *TRANSITION_AXIS)
    check_number("output load", load, *LOAD_AXIS)
    spec = cell_spec(cell)
    runs = pin_runs(cell, side_states)

    ramp = transition * RAMP_PER_TRANSITION
    end = EDGE_DELAY + ramp + SETTLE_TIME
    step = min(ramp / STEPS_PER_RAMP, LARGEST_STEP)
    # the transient runs two steps past the window, so a measure at its end is never out of range
    stop = end + 2 * step
    # every source starts as a pulse, so alter can set its pulse vector
    idle = pulse(0, 0, EDGE_DELAY, ramp, stop)[1:-1].strip()
    sources = "\n".join(f"{input_source(pin)} {input_node(pin)} 0 pulse({idle})" for pin in spec.inputs)

    lines = []
    number_of_run = 0
    for pin, index, side in runs:
        levels = dict(side)
        for edge, first, last in (("rise", 0, vdd), ("fall", vdd, 0)):
            for other in spec.inputs:
                if other == pin:
                    wave = pulse(first, last, EDGE_DELAY, ramp, stop)
                else:
                    level = vdd * levels[other]
                    wave = pulse(level, level, EDGE_DELAY, ramp, stop)
                lines.append(f"alter @{input_source(other)}[pulse] = {wave}")
            lines += [f"tran {number(step)} {number(stop)} 0 {number(step)}",
                      f"meas tran charge_{number_of_run} integ i({input_source(pin)}) "
                      f"from={number(EDGE_DELAY)} to={number(end)}",
                      f"meas tran output_{number_of_run} find v(out) at={number(end)}",
                      f'echo "{pin_label(pin, index, edge)} $&charge_{number_of_run} $&output_{number_of_run}" '
                      f">> {PIN_RESULTS}",
                      "destroy all"]
            number_of_run += 1

    nodes = {pin: input_node(pin) for pin in spec.inputs}
    return render(PIN_TEMPLATE, cell, corner, vdd, temp, kit, library, nodes, sources=sources, load=number(load),
                  runs="\n".join(lines), transition=f"{transition * 1e12:.6g} ps",
                  load_text=f"{load * 1e15:.6g} fF")


def pin_labels(runs):
    return [pin_label(pin, index, edge) for pin, index, _ in runs for edge in ("rise", "fall")]


def settled(output, vdd):
    return min(abs(output), abs(output - vdd)) <= SETTLED_FRACTION * vdd


def edge_capacitance(cell, pin, side, edge, charge, output, vdd):
    """Capacitance of one edge from the charge through the input source, i(v) being positive into its + node."""
    where = f"{cell} {pin} {edge} at {describe_side(side)}"
    if not settled(output, vdd):
        raise PowerError(f"{where}: the output is at {output:.4g} V at the end of the window, "
                         f"not within {SETTLED_FRACTION:.0%} of vdd of a rail")
    drawn = -charge if edge == "rise" else charge
    if not drawn > 0:
        raise PowerError(f"{where}: the input source {'gave' if edge == 'rise' else 'took back'} "
                         f"{drawn:.4g} C, not a positive charge")
    return drawn / vdd


def pick_pin_capacitance(cell, pin, states, transition, load):
    # Each edge keeps its largest figure over the side states. The pin's
    # capacitance is the larger edge, the safe load for a tool that reads only
    # the one attribute when timing the driving cell.
    rise = max(state.rise for state in states)
    fall = max(state.fall for state in states)
    return PinCapacitance(cell, pin, rise, fall, max(rise, fall), tuple(states), transition, load)


def pin_capacitances(cell, side_states, corner="tt", vdd=1.8, temp=25, transition=PIN_TRANSITION, load=PIN_LOAD,
                     cache_dir="build/cache", run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """{pin: PinCapacitance} from the charge drawn from each input's source over a full swing, in farads.

    side_states maps every input to a list of side states ({pin: 0 or 1} over
    the other inputs), such as the pin's sensitising states.
    """
    runs = pin_runs(cell, side_states)
    deck = render_pin_deck(cell, side_states, corner, vdd, temp, transition, load, kit, library)
    rows, _ = cached_rows(deck, PIN_RESULTS, pin_labels(runs), ("charge", "output"), run_dir, cache_dir)

    found = {}
    for pin, index, side in runs:
        rise, fall = (edge_capacitance(cell, pin, side, edge, *rows[pin_label(pin, index, edge)], vdd)
                      for edge in ("rise", "fall"))
        found.setdefault(pin, []).append(StateCapacitance(side, rise, fall))
    return {pin: pick_pin_capacitance(cell, pin, states, transition, load) for pin, states in found.items()}


# leakage

def leakage_columns(cell):
    return ("vpwr", "vpb", "output", *cell_spec(cell).inputs)


def render_leakage_deck(cell, corner="tt", vdd=1.8, temp=25, kit=KIT, library=LIBRARY):
    spec = cell_spec(cell)
    sources = "\n".join(f"{input_source(pin)} {input_node(pin)} 0 0" for pin in spec.inputs)
    currents = " ".join(f"$&i({input_source(pin)})" for pin in spec.inputs)
    lines = []
    for vector in input_vectors(cell):
        lines += [f"alter {input_source(pin)} dc={number(vdd * level)}" for pin, level in vector]
        lines += ["op",
                  f'echo "{vector_label(vector)} $&i(vpwr) $&i(vpb) $&v(out) {currents}" >> {LEAKAGE_RESULTS}',
                  "destroy all"]
    nodes = {pin: input_node(pin) for pin in spec.inputs}
    return render(LEAKAGE_TEMPLATE, cell, corner, vdd, temp, kit, library, nodes, bulk="vpb", sources=sources,
                  gmin=number(LEAKAGE_GMIN), vectors="\n".join(lines))


def leakage_state(cell, vector, values, vdd):
    # Leakage counts the power delivered by the supplies VPWR and VPB, ground
    # returning it at 0 V. The input sources are left out, as is usual,
    # because in a design that current belongs to the driving cell; their
    # share is kept beside it.
    vpwr, vpb, output, *inputs = values
    when = when_text(vector)
    if min(abs(output), abs(output - vdd)) > RAIL_FRACTION * vdd:
        raise PowerError(f"{cell} at {when}: the output settles at {output:.4g} V, "
                         f"not within {RAIL_FRACTION:.0%} of a rail")
    power = -vdd * (vpwr + vpb)
    if not power > 0:
        raise PowerError(f"{cell} at {when}: the supplies deliver {power:.4g} W, not a positive power")
    input_power = sum(-vdd * level * current for (_, level), current in zip(vector, inputs))
    return LeakageState(vector, when, power, input_power, output)


def leakage(cell, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_dir="build/run/cells", kit=KIT,
            library=LIBRARY):
    """Supply power of a cell at every input vector, in watts, and its mean as cell_leakage_power."""
    deck = render_leakage_deck(cell, corner, vdd, temp, kit, library)
    vectors = input_vectors(cell)
    rows, _ = cached_rows(deck, LEAKAGE_RESULTS, [vector_label(vector) for vector in vectors],
                          leakage_columns(cell), run_dir, cache_dir)
    states = tuple(leakage_state(cell, vector, rows[vector_label(vector)], vdd) for vector in vectors)
    return Leakage(cell, corner, states, mean_leakage(states))


def mean_leakage(states):
    # every input vector is taken as equally likely
    if not states:
        raise PowerError("no leakage states")
    return sum(state.power for state in states) / len(states)


# internal energy

def internal_energy(supply_charge_c, vdd, load_f, output_edge, leakage_w, window_s):
    """Internal energy of one output edge in joules, from the charge drawn from the supply over the window.

    The supply's energy over the window is reduced by the leakage over the same
    window and, for a rising output, by the load's C V^2, which the power
    tools count as switching energy. A falling output discharges its load to
    ground, so nothing of the load is taken off.
    """
    for name, value in (("supply charge", supply_charge_c), ("vdd", vdd), ("load", load_f),
                        ("leakage", leakage_w), ("window", window_s)):
        check_number(name, value)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if load_f < 0:
        raise ValueError(f"load must not be negative, got {load_f}")
    if leakage_w < 0:
        raise ValueError(f"leakage must not be negative, got {leakage_w}")
    if not window_s > 0:
        raise ValueError(f"window must be positive, got {window_s}")
    if output_edge not in ("rise", "fall"):
        raise ValueError(f"output edge is rise or fall, got {output_edge!r}")

    energy = supply_charge_c * vdd - leakage_w * window_s
    if output_edge == "rise":
        energy -= load_f * vdd * vdd
    return energy


# second opinions

def render_input_ac_deck(cell, pin, side_state=None, corner="tt", vdd=1.8, temp=25, load=PIN_LOAD, kit=KIT,
                         library=LIBRARY):
    side = side_levels(cell, pin, side_state)
    check_number("output load", load, *LOAD_AXIS)
    lines = []
    for k in range(ac_point_count(vdd)):
        lines += [f"alter vin dc={number(k * AC_STEP)}",
                  f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}",
                  f"let capacitance = -imag(i(vin)) / (2 * pi * {number(AC_FREQUENCY)})",
                  f'echo "{k} $&capacitance" >> {INPUT_AC_RESULTS}',
                  "destroy all"]
    nodes = {name: "vpwr" if level else "0" for name, level in side}
    nodes[pin] = "in"
    return render(INPUT_AC_TEMPLATE, cell, corner, vdd, temp, kit, library, nodes, pin=pin, load=number(load),
                  frequency=number(AC_FREQUENCY), points="\n".join(lines))


def ac_point_count(vdd):
    check_number("vdd", vdd, positive=True)
    intervals = vdd / AC_STEP
    if abs(intervals - round(intervals)) > 1e-9 * intervals:
        raise ValueError(f"vdd {vdd} V is not a whole number of {AC_STEP} V steps")
    return round(intervals) + 1


def quasi_static_capacitance(cell, pin, side_state=None, corner="tt", vdd=1.8, temp=25, load=PIN_LOAD,
                             cache_dir="build/cache", run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """Mean over 0 to vdd of the 1 MHz small-signal input capacitance along the DC transfer curve, in farads.

    The integral of C(V) over the swing is the charge the input takes when it
    moves slowly from rail to rail, the Miller share included through the DC
    gain at each point.
    """
    deck = render_input_ac_deck(cell, pin, side_state, corner, vdd, temp, load, kit, library)
    count = ac_point_count(vdd)
    rows, _ = cached_rows(deck, INPUT_AC_RESULTS, [str(k) for k in range(count)], ("capacitance",), run_dir,
                          cache_dir)
    values = [rows[str(k)][0] for k in range(count)]
    area = sum((values[k] + values[k + 1]) / 2 * AC_STEP for k in range(count - 1))
    return area / vdd


def parse_printed(stdout, names):
    """Values of `name = value` lines that ngspice's print wrote, exactly one for each name."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0].lower() not in names:
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise PowerError(f"unparsed print line {line!r}")
        name = match.group(1).lower()
        if name in found:
            raise PowerError(f"ngspice printed {name} twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PowerError(f"ngspice printed no value for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise PowerError(f"ngspice printed a value that is not finite: {found}")
    return found


def leakage_by_op(cell, vector, corner="tt", vdd=1.8, temp=25, gmin=LEAKAGE_GMIN, cache_dir="build/cache",
                  run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """Supply power at one input vector from a plain .op with the input levels in the netlist, in watts."""
    spec = cell_spec(cell)
    levels = dict(vector)
    if sorted(levels) != sorted(spec.inputs) or any(levels[pin] not in (0, 1) for pin in spec.inputs):
        raise ValueError(f"{cell} needs a level of 0 or 1 on exactly {', '.join(spec.inputs)}, got {vector!r}")
    check_number("gmin", gmin, positive=True)
    sources = "\n".join(f"{input_source(pin)} {input_node(pin)} 0 {number(vdd * levels[pin])}"
                        for pin in spec.inputs)
    nodes = {pin: input_node(pin) for pin in spec.inputs}
    ordered = tuple((pin, levels[pin]) for pin in spec.inputs)
    deck = render(LEAKAGE_OP_TEMPLATE, cell, corner, vdd, temp, kit, library, nodes, bulk="vpb", sources=sources,
                  gmin=number(gmin), when=when_text(ordered))

    names = ["i(vpwr)", "i(vpb)"]
    key = cache_key(deck)
    folder = Path(cache_dir) / key
    if folder.exists():
        values = read_entry(folder, key, names)
    else:
        values = parse_printed(run_ngspice(deck, run_dir), names)
        write_entry(Path(cache_dir), key, deck, values)
    return -vdd * (values["i(vpwr)"] + values["i(vpb)"])
