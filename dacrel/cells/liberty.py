"""Our own NLDM Liberty: the cell data model, the writer and the table lookup."""

import math
import numbers
import os
import re
from bisect import bisect_right
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

import numpy as np

from ..kit import HEADER_ATTRIBUTES, KIT, LIBRARY, KitError, kit_path
from .kitcells import netlist_path, subckt_ports

GENERATOR = "python3 -m dacrel.cells lib --corner {corner}"

SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
DIRECTIONS = ("input", "output")

# SI in the model, Liberty units in the file
NANOSECOND = 1e-9
PICOFARAD = 1e-12
NANOWATT = 1e-9
PICOJOULE = 1e-12

# A value in the model at or above these was almost certainly given in ns,
# pF, pJ or nW rather than SI, so it is refused.
LIMITS = {"time": 1e-6, "capacitance": 1e-9, "energy": 1e-9, "power": 1e-6}

# Liberty's slew_derate_from_library is 1 because our index_1 is the 20 to 80%
# time itself; it is our own statement about the axis, not read from the kit.
SLEW_DERATE = 1.0

# name, pg_type, related_bias_pin, level (1 for the supply, 0 for ground)
SUPPLIES = (
    ("VPWR", "primary_power", "VPB", 1),
    ("VGND", "primary_ground", "VNB", 0),
    ("VPB", "nwell", None, 1),
    ("VNB", "pwell", None, 0),
)

DIGITS = 6

UNEVEN_NOTE = "/* The arcs end at different loads or input transitions, and the least of each bounds the limits. */"
LEFT_OUT_NOTE = ("/* No timing arc from {pins}: left out, because each has a table that misses the accuracy "
                 "bound between grid points (arcs_{corner}.csv beside this library). Paths from these pins are not "
                 "timed, and the cell is dont_use so that synthesis does not map onto it. */")

NAME = re.compile(r"^[A-Za-z_]\w*$")
BOOLEAN_TEXT = re.compile(r"^[\w\s!&|^*+()']+$")
BOOLEAN_NAME = re.compile(r"[A-Za-z_]\w*")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None


@dataclass(frozen=True)
class Leakage:
    when: str
    value: float


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    index_1: tuple
    index_2: tuple
    cell_rise: tuple
    rise_transition: tuple
    cell_fall: tuple
    fall_transition: tuple
    rise_power: tuple | None = None
    fall_power: tuple | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    functions: dict
    pins: tuple
    leakage: tuple
    cell_leakage_power: float
    arcs: tuple
    # (pin, related_pin) of every arc left out because its tables miss the accuracy bound between grid points
    left_out: tuple = ()

    def __post_init__(self):
        check_cell(self)


@dataclass(frozen=True)
class Library:
    name: str
    corner: str
    vdd: float
    temp: float
    thresholds: dict
    cells: tuple

    def __post_init__(self):
        check_library(self)


@dataclass(frozen=True)
class Limits:
    """A pin's design limits in SI; an input has no max_capacitance. uneven: its arcs' axes end apart."""
    max_capacitance: float | None
    max_transition: float
    uneven: bool


# checks

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LibertyError(f"{where} is {value!r}, not a number")
    number = float(value)
    if not math.isfinite(number):
        raise LibertyError(f"{where} is {number}, not finite")
    return number


def _below(value, quantity, where):
    if abs(value) >= LIMITS[quantity]:
        raise LibertyError(f"{where} is {value:.6g}, at or above {LIMITS[quantity]:g} in SI units "
                           "(a value in Liberty units?)")


def _numeric(values):
    """values as a float array, or None when they are ragged or hold anything but numbers."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        return None
    if array.dtype.kind not in "iuf":
        return None
    return array.astype(float)


def _axis(values, where, quantity=None, nonnegative=True):
    array = _numeric(values)
    if array is None:
        raise LibertyError(f"{where} is not a list of numbers")
    if array.ndim != 1:
        raise LibertyError(f"{where} has shape {array.shape}, not a list")
    if array.size < 2:
        raise LibertyError(f"{where} has {array.size} point(s), at least two are needed")
    if not np.isfinite(array).all():
        raise LibertyError(f"{where} holds a value that is not finite")
    if nonnegative and (array < 0).any():
        raise LibertyError(f"{where} holds a negative value")
    if (np.diff(array) <= 0).any():
        raise LibertyError(f"{where} does not rise strictly")
    if quantity:
        _below(array[-1], quantity, where)
    return array


def _grid(values, rows, columns, where):
    array = _numeric(values)
    if array is None:
        raise LibertyError(f"{where} is not a rectangular table of numbers")
    if array.shape != (rows, columns):
        raise LibertyError(f"{where} has shape {array.shape}, the axes give ({rows}, {columns})")
    if not np.isfinite(array).all():
        row, column = np.argwhere(~np.isfinite(array))[0]
        raise LibertyError(f"{where} holds {array[row, column]} at row {row}, column {column}")
    return array


def _boolean_names(text, where):
    if not isinstance(text, str) or not text.strip() or not BOOLEAN_TEXT.match(text):
        raise LibertyError(f"{where} {text!r} is not a Liberty boolean expression")
    if text.count("(") != text.count(")"):
        raise LibertyError(f"{where} {text!r} has unbalanced parentheses")
    return set(BOOLEAN_NAME.findall(text))


def check_arc(cell_name, arc, inputs, outputs):
    where = f"{cell_name} {arc.pin} from {arc.related_pin}"
    if arc.pin not in outputs:
        raise LibertyError(f"{where}: {arc.pin!r} is not an output of the cell")
    if arc.related_pin not in inputs:
        raise LibertyError(f"{where}: {arc.related_pin!r} is not an input of the cell")
    if arc.timing_sense not in SENSES:
        raise LibertyError(f"{where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(SENSES)}")

    index_1 = _axis(arc.index_1, f"{where}: index_1", "time")
    index_2 = _axis(arc.index_2, f"{where}: index_2", "capacitance")
    for table in DELAY_TABLES:
        values = _grid(getattr(arc, table), index_1.size, index_2.size, f"{where}: {table}")
        _below(np.abs(values).max(), "time", f"{where}: the largest entry of {table}")
        if table in TRANSITION_TABLES and (values <= 0).any():
            raise LibertyError(f"{where}: {table} holds a value at or below zero")

    given = [table for table in ENERGY_TABLES if getattr(arc, table) is not None]
    if given and len(given) != len(ENERGY_TABLES):
        raise LibertyError(f"{where}: {given[0]} is given without the other energy table")
    for table in given:
        values = _grid(getattr(arc, table), index_1.size, index_2.size, f"{where}: {table}")
        _below(np.abs(values).max(), "energy", f"{where}: the largest entry of {table}")


def check_cell(cell):
    if not isinstance(cell.name, str) or not NAME.match(cell.name):
        raise LibertyError(f"cell name {cell.name!r} is not a plain name")
    name = cell.name
    area = _number(cell.area, f"{name}: area")
    if area <= 0:
        raise LibertyError(f"{name}: area {area} is not positive")

    # pins
    seen = set()
    supplies = {supply for supply, *_ in SUPPLIES}
    for pin in cell.pins:
        if not isinstance(pin, Pin):
            raise LibertyError(f"{name}: {pin!r} is not a Pin")
        if not isinstance(pin.name, str) or not NAME.match(pin.name):
            raise LibertyError(f"{name}: pin name {pin.name!r} is not a plain name")
        if pin.name in seen:
            raise LibertyError(f"{name}: pin {pin.name} is given twice")
        if pin.name in supplies:
            raise LibertyError(f"{name}: {pin.name} is a supply and is written as a pg_pin, not a pin")
        seen.add(pin.name)
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{name} {pin.name}: direction {pin.direction!r} is not input or output")
        loads = {"capacitance": pin.capacitance, "rise_capacitance": pin.rise_capacitance,
                 "fall_capacitance": pin.fall_capacitance}
        if pin.direction == "output":
            given = [label for label, value in loads.items() if value is not None]
            if given:
                raise LibertyError(f"{name} {pin.name}: an output carries no {given[0]} in this model")
            continue
        for label, value in loads.items():
            if value is None:
                raise LibertyError(f"{name} {pin.name}: {label} is missing")
            farads = _number(value, f"{name} {pin.name}: {label}")
            if farads <= 0:
                raise LibertyError(f"{name} {pin.name}: {label} {farads} is not positive")
            _below(farads, "capacitance", f"{name} {pin.name}: {label}")
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    if not outputs:
        raise LibertyError(f"{name} has no output pin")

    # functions
    if not isinstance(cell.functions, dict) or sorted(cell.functions) != sorted(outputs):
        raise LibertyError(f"{name}: functions are given for {sorted(cell.functions or {})}, "
                           f"the outputs are {sorted(outputs)}")
    used = {}
    for output, text in cell.functions.items():
        names = _boolean_names(text, f"{name} {output}: function")
        strangers = sorted(names - set(inputs))
        if strangers:
            raise LibertyError(f"{name} {output}: function {text!r} names {', '.join(strangers)}, "
                               "which are not inputs")
        used[output] = names

    # leakage
    whens = set()
    values = []
    for state in cell.leakage:
        if not isinstance(state, Leakage):
            raise LibertyError(f"{name}: {state!r} is not a Leakage")
        names = _boolean_names(state.when, f"{name}: leakage when")
        strangers = sorted(names - set(inputs))
        if strangers:
            raise LibertyError(f"{name}: leakage when {state.when!r} names {', '.join(strangers)}, "
                               "which are not inputs")
        if state.when in whens:
            raise LibertyError(f"{name}: leakage when {state.when!r} is given twice")
        whens.add(state.when)
        watts = _number(state.value, f"{name}: leakage when {state.when!r}")
        if watts < 0:
            raise LibertyError(f"{name}: leakage when {state.when!r} is negative ({watts} W)")
        _below(watts, "power", f"{name}: leakage when {state.when!r}")
        values.append(watts)
    total = _number(cell.cell_leakage_power, f"{name}: cell_leakage_power")
    if total < 0:
        raise LibertyError(f"{name}: cell_leakage_power is negative ({total} W)")
    _below(total, "power", f"{name}: cell_leakage_power")
    # an average of the states, so it must lie between the least and the greatest
    # (the slack covers rounding in the sum)
    if values:
        slack = 1e-9 * max(values)
        if not min(values) - slack <= total <= max(values) + slack:
            raise LibertyError(f"{name}: cell_leakage_power {total:.6g} W lies outside its states' "
                               f"{min(values):.6g} to {max(values):.6g} W")

    # arcs
    pairs = set()
    for arc in cell.arcs:
        if not isinstance(arc, Arc):
            raise LibertyError(f"{name}: {arc!r} is not an Arc")
        check_arc(name, arc, inputs, outputs)
        if (arc.pin, arc.related_pin) in pairs:
            raise LibertyError(f"{name} {arc.pin} from {arc.related_pin}: the arc is given twice")
        pairs.add((arc.pin, arc.related_pin))
    left = set()
    for pair in cell.left_out:
        if not (isinstance(pair, tuple) and len(pair) == 2 and pair[0] in outputs and pair[1] in inputs):
            raise LibertyError(f"{name}: left-out arc {pair!r} is not an (output, input) pair of the cell")
        if pair in pairs:
            raise LibertyError(f"{name} {pair[0]} from {pair[1]}: the arc is both written and left out")
        if pair in left:
            raise LibertyError(f"{name} {pair[0]} from {pair[1]}: the arc is left out twice")
        left.add(pair)
    for output in outputs:
        timed = {related for pin, related in pairs if pin == output}
        absent = {related for pin, related in left if pin == output}
        if not timed:
            raise LibertyError(f"{name} {output}: no arc is written to the output")
        if timed | absent != used[output]:
            missing = sorted(used[output] - timed - absent)
            extra = sorted((timed | absent) - used[output])
            raise LibertyError(f"{name} {output}: the function uses {sorted(used[output])} but arcs come from "
                               f"{sorted(timed)} and are left out from {sorted(absent)} (no arc from {missing}, "
                               f"an arc from {extra} outside it)")

    # limits
    for pin in cell.pins:
        arcs = limit_arcs(cell, pin.name)
        transition_end = min(float(arc.index_1[-1]) for arc in arcs)
        load_end = min(float(arc.index_2[-1]) for arc in arcs) if pin.direction == "output" else None
        check_limits(f"{name} {pin.name}", pin_limits(cell, pin.name), transition_end, load_end)


def check_limits(where, limits, transition_end, load_end=None):
    """A pin's limits: max_transition positive and within the transition axis, and for an output
    (load_end given) max_capacitance positive and within the load axis."""
    if not isinstance(limits, Limits):
        raise LibertyError(f"{where}: {limits!r} is not a Limits")
    _within_axis(where, "max_transition", limits.max_transition, "s", "input transition axis", transition_end)
    if load_end is None:
        if limits.max_capacitance is not None:
            raise LibertyError(f"{where}: an input carries no max_capacitance in this model")
        return
    _within_axis(where, "max_capacitance", limits.max_capacitance, "F", "load axis", load_end)


def _within_axis(where, name, value, unit, axis, end):
    """A limit that is a positive number no further than its axis's end."""
    value = _number(value, f"{where}: {name}")
    if value <= 0:
        raise LibertyError(f"{where}: {name} {value:.6g} {unit} is not positive")
    if value > end:
        raise LibertyError(f"{where}: {name} {value:.6g} {unit} lies past the {axis}, which ends at {end:.6g} {unit}")


def check_library(library):
    if not isinstance(library.name, str) or not NAME.match(library.name):
        raise LibertyError(f"library name {library.name!r} is not a plain name")
    if not isinstance(library.corner, str) or not NAME.match(library.corner):
        raise LibertyError(f"{library.name}: corner {library.corner!r} is not a plain name")
    vdd = _number(library.vdd, f"{library.name}: vdd")
    if vdd <= 0:
        raise LibertyError(f"{library.name}: vdd {vdd} is not positive")
    _number(library.temp, f"{library.name}: temp")
    operating_conditions_name(library.corner, library.vdd, library.temp)

    header = library.thresholds
    if not isinstance(header, dict) or sorted(header) != sorted(HEADER_ATTRIBUTES):
        found = sorted(header) if isinstance(header, dict) else header
        raise LibertyError(f"{library.name}: the threshold attributes are {found}, "
                           f"the kit header gives {sorted(HEADER_ATTRIBUTES)}")
    for attribute, value in header.items():
        number = _number(value, f"{library.name}: {attribute}")
        if attribute.endswith(("_pct_rise", "_pct_fall")) and not 0 < number < 100:
            raise LibertyError(f"{library.name}: {attribute} = {number} is not a percentage inside (0, 100)")
    # Both thresholds and supply must describe the same corner.
    if abs(header["nom_voltage"] - vdd) > 1e-9 * vdd:
        raise LibertyError(f"{library.name}: the kit header's nom_voltage {header['nom_voltage']} V "
                           f"is not the library's vdd {vdd} V")

    if not library.cells:
        raise LibertyError(f"{library.name} has no cells")
    names = set()
    for cell in library.cells:
        if not isinstance(cell, Cell):
            raise LibertyError(f"{library.name}: {cell!r} is not a Cell")
        if cell.name in names:
            raise LibertyError(f"{library.name}: cell {cell.name} is given twice")
        names.add(cell.name)
        check_cell(cell)


def check_ports(library, netlist=None):
    """Every cell's signal pins and our four supplies are exactly its subcircuit's ports in the kit netlist."""
    netlist = netlist or netlist_path()
    supplies = [supply for supply, *_ in SUPPLIES]
    for cell in library.cells:
        try:
            ports = subckt_ports(netlist, cell.name)
        except KitError as error:
            raise LibertyError(str(error)) from None
        ours = [pin.name for pin in cell.pins] + supplies
        if sorted(ports) != sorted(ours):
            raise LibertyError(f"{cell.name}: the kit netlist's ports are {sorted(ports)}, "
                               f"the library would write {sorted(ours)}")


# kit

def kit_cell_name(cell, library=LIBRARY):
    return f"{library}__{cell}"


def lef_path(kit=KIT, library=LIBRARY):
    path = kit_path(kit) / "libs.ref" / library / "lef" / f"{library}.lef"
    if not path.is_file():
        raise KitError(f"no LEF {path}")
    return path


def area_from_lef(cell, lef=None, library=LIBRARY, kit=KIT):
    """W*H in um^2 from the SIZE of the cell's MACRO in the kit's LEF (cell as in "inv_4")."""
    lef = Path(lef) if lef else lef_path(kit, library)
    macro = kit_cell_name(cell, library)
    try:
        lines = lef.read_text(errors="replace").splitlines()
    except OSError as error:
        raise KitError(f"LEF {lef} is unreadable: {error}") from None

    starts = [number for number, line in enumerate(lines) if line.split()[:2] == ["MACRO", macro]]
    if not starts:
        raise KitError(f"{lef} has no MACRO {macro}")
    if len(starts) > 1:
        raise KitError(f"{lef} has MACRO {macro} {len(starts)} times")
    sizes = []
    for line in lines[starts[0] + 1:]:
        words = line.replace(";", " ; ").split()
        if words[:2] == ["END", macro]:
            break
        if words[:1] == ["MACRO"]:
            raise KitError(f"{lef}: MACRO {macro} has no END before the next MACRO")
        if words[:1] == ["SIZE"]:
            sizes.append(words)
    else:
        raise KitError(f"{lef}: MACRO {macro} has no END")
    if len(sizes) != 1:
        raise KitError(f"{lef}: MACRO {macro} has {len(sizes)} SIZE statements, not one")
    words = sizes[0]
    if len(words) != 5 or words[2] != "BY" or words[4] != ";":
        raise KitError(f"{lef}: MACRO {macro} has an unparsed SIZE {' '.join(words)}")
    try:
        width, height = float(words[1]), float(words[3])
    except ValueError:
        raise KitError(f"{lef}: MACRO {macro} has an unparsed SIZE {' '.join(words)}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise KitError(f"{lef}: MACRO {macro} has SIZE {width} BY {height}")
    return width * height


# lookup

def bilinear(index_1, index_2, values, x, y, extrapolate=True):
    """Liberty table lookup at (x on index_1, y on index_2).

    Outside the axes the end intervals are carried on linearly, as OpenSTA does;
    with extrapolate=False a point off either axis is an error instead.
    """
    first = _axis(index_1, "index_1", nonnegative=False)
    second = _axis(index_2, "index_2", nonnegative=False)
    table = _grid(values, first.size, second.size, "values")
    x = _number(x, "x")
    y = _number(y, "y")
    if not extrapolate:
        for label, axis, point in (("index_1", first, x), ("index_2", second, y)):
            if not axis[0] <= point <= axis[-1]:
                raise LibertyError(f"{point:.6g} lies off {label}, which runs from {axis[0]:.6g} to {axis[-1]:.6g}")

    row = min(max(bisect_right(first.tolist(), x) - 1, 0), first.size - 2)
    column = min(max(bisect_right(second.tolist(), y) - 1, 0), second.size - 2)
    u = (x - first[row]) / (first[row + 1] - first[row])
    v = (y - second[column]) / (second[column + 1] - second[column])
    return float((1 - u) * (1 - v) * table[row, column] + u * (1 - v) * table[row + 1, column]
                 + (1 - u) * v * table[row, column + 1] + u * v * table[row + 1, column + 1])


# design limits

def floor_number(value, digits=DIGITS):
    """The greatest number of `digits` significant digits at or below a positive value, as a Decimal.

    The value is taken at its shortest decimal form, so that 0.94003 stays 0.94003 rather than falling to
    0.940029 with its binary form, which lies just below; read back as a float, the result is still at or
    below the value.
    """
    exact = Decimal(repr(_number(value, "value")))
    if exact <= 0:
        raise LibertyError(f"{value} is not positive")
    return exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), rounding=ROUND_FLOOR)


def load_limit(index_1, index_2, values, transition_end, where="table"):
    """The largest load at which a transition table stays at or below transition_end over its whole
    index_1, by linear interpolation along index_2; None when it never passes transition_end.

    Bilinear lookup is linear in the input transition between rows, so the largest transition at any
    load lies on a row, and the rows alone decide.
    """
    first = _axis(index_1, f"{where}: index_1")
    loads = _axis(index_2, f"{where}: index_2")
    table = _grid(values, first.size, loads.size, where)
    end = _number(transition_end, f"{where}: the transition limit")
    if end <= 0:
        raise LibertyError(f"{where}: the transition limit {end:g} is not positive")
    crossings = []
    for row, transitions in enumerate(table):
        over = np.flatnonzero(transitions > end)
        if over.size == 0:
            continue
        column = int(over[0])
        if column == 0:
            raise LibertyError(f"{where}: row {row} holds {transitions[0]:g} at the least load, past the "
                               f"transition limit {end:g}, so no load limit can be given")
        low, high = transitions[column - 1], transitions[column]
        crossings.append(loads[column - 1] + (end - low) * (loads[column] - loads[column - 1]) / (high - low))
    return min(crossings) if crossings else None


def _printed(values, scale, where):
    """values as the file prints them, in its units."""
    array = _numeric(values)
    if array is None:
        raise LibertyError(f"{where} is not a table of numbers")
    scaled = (array / scale).ravel()
    return np.array([float(liberty_number(value)) for value in scaled]).reshape(array.shape)


def limit_arcs(cell, pin):
    """The arcs that bound a pin's limits: those to an output, or those from an input. An input whose
    arcs are all left out takes every arc of the cell."""
    if pin in {found.name for found in cell.pins if found.direction == "output"}:
        return [arc for arc in cell.arcs if arc.pin == pin]
    return [arc for arc in cell.arcs if arc.related_pin == pin] or list(cell.arcs)


def output_limits(cell, pin):
    """max_capacitance and max_transition (SI) of an output, or None when no arc ends at it.

    max_transition is the least last index_1 over the output's arcs. max_capacitance is the largest load
    at which no rise_transition or fall_transition of those arcs, as the file prints them, passes
    max_transition anywhere on the input transition axis, rounded down to the digits the file prints.
    An output that never gets there keeps the least last index_2.
    """
    arcs = [arc for arc in cell.arcs if arc.pin == pin]
    if not arcs:
        return None
    loads = {float(arc.index_2[-1]) for arc in arcs}
    transitions = {float(arc.index_1[-1]) for arc in arcs}
    load_end, transition_end = min(loads), min(transitions)

    crossings = []
    for arc in arcs:
        where = f"{cell.name} {pin} from {arc.related_pin}"
        index_1, index_2 = ([float(text) for text in axis.split(", ")] for axis in _arc_axes(cell, arc))
        for table in TRANSITION_TABLES:
            found = load_limit(index_1, index_2, _printed(getattr(arc, table), NANOSECOND, f"{where}: {table}"),
                               float(liberty_number(transition_end / NANOSECOND)), f"{where}: {table}")
            if found is not None:
                crossings.append(found)
    capacitance = load_end
    if crossings and min(crossings) < float(liberty_number(load_end / PICOFARAD)):
        capacitance = float(floor_number(min(crossings))) * PICOFARAD
    return Limits(capacitance, transition_end, len(loads) > 1 or len(transitions) > 1)


def input_limits(cell, pin):
    """max_transition (SI) of an input: the least last index_1 over the arcs that bound it."""
    transitions = {float(arc.index_1[-1]) for arc in limit_arcs(cell, pin)}
    return Limits(None, min(transitions), len(transitions) > 1)


def pin_limits(cell, pin):
    outputs = {found.name for found in cell.pins if found.direction == "output"}
    return output_limits(cell, pin) if pin in outputs else input_limits(cell, pin)


# writer

def operating_conditions_name(corner, vdd, temp):
    """The kit's way of naming a corner, as in tt_025C_1v80."""
    degrees = float(temp)
    if degrees != round(degrees):
        raise LibertyError(f"temperature {temp} C is not a whole number of degrees, so it has no corner name")
    centivolts = round(float(vdd) * 100)
    if abs(float(vdd) * 100 - centivolts) > 1e-6:
        raise LibertyError(f"vdd {vdd} V is not a whole number of 10 mV, so it has no corner name")
    # three characters, as in the kit's 025C, 100C and n40C
    temperature = f"{round(degrees):03d}" if degrees >= 0 else f"n{-round(degrees):02d}"
    return f"{corner}_{temperature}C_{centivolts // 100}v{centivolts % 100:02d}"


def liberty_number(value, digits=DIGITS):
    text = np.format_float_positional(float(value), precision=digits, unique=False, fractional=False, trim="-")
    return "0" if text == "-0" else text


def exact_number(value):
    return np.format_float_positional(float(value), trim="-")


def _block(head, body):
    return [f"{head} {{", *("  " + line for line in body), "}"]


def _axis_text(values, scale, where):
    texts = [liberty_number(value / scale) for value in values]
    numbers = [float(text) for text in texts]
    for low, high in zip(numbers, numbers[1:]):
        if high <= low:
            raise LibertyError(f"{where}: the points {low:g} and {high:g} are not distinct "
                               f"at {DIGITS} significant digits")
    return ", ".join(texts)


def _arc_axes(cell, arc):
    where = f"{cell.name} {arc.pin} from {arc.related_pin}"
    return (_axis_text(arc.index_1, NANOSECOND, f"{where}: index_1"),
            _axis_text(arc.index_2, PICOFARAD, f"{where}: index_2"))


def _table(kind, template, axes, values, scale):
    rows = [", ".join(liberty_number(value / scale) for value in row) for row in np.asarray(values, dtype=float)]
    body = [f'index_1 ("{axes[0]}");', f'index_2 ("{axes[1]}");', "values ( \\"]
    body += [f'  "{row}"' + (", \\" if number < len(rows) - 1 else " \\") for number, row in enumerate(rows)]
    body.append(");")
    return _block(f'{kind} ("{template}")', body)


def _templates(library):
    delay, energy = {}, {}
    for cell in library.cells:
        for arc in cell.arcs:
            axes = _arc_axes(cell, arc)
            delay.setdefault(axes, f"delay_{len(delay) + 1}")
            if arc.rise_power is not None:
                energy.setdefault(axes, f"energy_{len(energy) + 1}")
    return delay, energy


def _template_lines(group, variables, names):
    lines = []
    for axes, name in names.items():
        lines += _block(f'{group} ("{name}")', [f"variable_1 : {variables[0]};", f"variable_2 : {variables[1]};",
                                                 f'index_1 ("{axes[0]}");', f'index_2 ("{axes[1]}");'])
    return lines


def _cell_lines(cell, delay, energy, corner):
    body = [f"area : {liberty_number(cell.area)};"]
    if cell.left_out:
        body.append("dont_use : true;")
    body.append(f"cell_leakage_power : {liberty_number(cell.cell_leakage_power / NANOWATT)};")
    for state in cell.leakage:
        body += _block("leakage_power ()", [f'when : "{state.when}";',
                                            f"value : {liberty_number(state.value / NANOWATT)};"])
    for supply, kind, bias, _ in SUPPLIES:
        lines = [f'pg_type : "{kind}";', f'voltage_name : "{supply}";']
        lines.append(f'related_bias_pin : "{bias}";' if bias else 'physical_connection : "device_layer";')
        body += _block(f'pg_pin ("{supply}")', lines)
    related = ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']

    for pin in cell.pins:
        if pin.direction != "input":
            continue
        limits = input_limits(cell, pin.name)
        body += _block(f'pin ("{pin.name}")', [
            'direction : "input";',
            f"capacitance : {liberty_number(pin.capacitance / PICOFARAD)};",
            f"rise_capacitance : {liberty_number(pin.rise_capacitance / PICOFARAD)};",
            f"fall_capacitance : {liberty_number(pin.fall_capacitance / PICOFARAD)};",
            *([UNEVEN_NOTE] if limits.uneven else []),
            f"max_transition : {liberty_number(limits.max_transition / NANOSECOND)};",
            *related])

    for pin in cell.pins:
        if pin.direction != "output":
            continue
        lines = ['direction : "output";', f'function : "{cell.functions[pin.name]}";']
        limits = output_limits(cell, pin.name)
        if limits:
            if limits.uneven:
                lines.append(UNEVEN_NOTE)
            lines += [f"max_capacitance : {liberty_number(limits.max_capacitance / PICOFARAD)};",
                      f"max_transition : {liberty_number(limits.max_transition / NANOSECOND)};"]
        lines += related
        absent = sorted(related_pin for output, related_pin in cell.left_out if output == pin.name)
        if absent:
            lines.append(LEFT_OUT_NOTE.format(pins=", ".join(absent), corner=corner))
        arcs = [arc for arc in cell.arcs if arc.pin == pin.name]
        for arc in arcs:
            axes = _arc_axes(cell, arc)
            timing = [f'related_pin : "{arc.related_pin}";', f'timing_sense : "{arc.timing_sense}";',
                      'timing_type : "combinational";']
            for kind in DELAY_TABLES:
                timing += _table(kind, delay[axes], axes, getattr(arc, kind), NANOSECOND)
            lines += _block("timing ()", timing)
        for arc in arcs:
            if arc.rise_power is None:
                continue
            axes = _arc_axes(cell, arc)
            power = [f'related_pin : "{arc.related_pin}";']
            for kind in ENERGY_TABLES:
                power += _table(kind, energy[axes], axes, getattr(arc, kind), PICOJOULE)
            lines += _block("internal_power ()", power)
        body += _block(f'pin ("{pin.name}")', lines)
    return _block(f'cell ("{cell.name}")', body)


def liberty_text(library, command=None):
    check_library(library)
    command = command or GENERATOR.format(corner=library.corner)
    conditions = operating_conditions_name(library.corner, library.vdd, library.temp)
    vdd = liberty_number(library.vdd)
    temp = liberty_number(library.temp)

    body = [f"/* Generated by {command} */",
            "",
            'delay_model : "table_lookup";',
            'time_unit : "1ns";',
            'voltage_unit : "1V";',
            'current_unit : "1mA";',
            'leakage_power_unit : "1nW";',
            'capacitive_load_unit (1, "pf");',
            'pulling_resistance_unit : "1kohm";',
            "",
            "nom_process : 1;",
            f"nom_voltage : {vdd};",
            f"nom_temperature : {temp};",
            *_block(f'operating_conditions ("{conditions}")',
                    ["process : 1;", f"voltage : {vdd};", f"temperature : {temp};"]),
            f'default_operating_conditions : "{conditions}";',
            ""]

    # thresholds from the kit header
    body += [f"{name} : {exact_number(library.thresholds[name])};"
             for name in HEADER_ATTRIBUTES if name != "nom_voltage"]
    body += [f"slew_derate_from_library : {exact_number(SLEW_DERATE)};", ""]

    body += [f'voltage_map ("{supply}", {vdd if level else "0"});' for supply, _, _, level in SUPPLIES]
    body.append("")

    delay, energy = _templates(library)
    body += _template_lines("lu_table_template", ("input_net_transition", "total_output_net_capacitance"), delay)
    body += _template_lines("power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                            energy)
    for cell in library.cells:
        body += [""] + _cell_lines(cell, delay, energy, library.corner)

    lines = [f'library ("{library.name}") {{', *("  " + line if line else "" for line in body), "}"]
    return "\n".join(lines) + "\n"


def write_liberty(library, path, netlist=None, command=None):
    """Check the library (and its ports against the kit netlist), then write it to path."""
    check_library(library)
    check_ports(library, netlist)
    text = liberty_text(library, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Written beside and renamed, so a failure never leaves half a file.
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path
