"""The fixed net list of step 6: what each net is, read and checked from its case file."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ..cells.kitcells import cell_spec
from ..cells.states import LINE_PINS
from ..drivers.chain import grounded_capacitance
from ..lines.moments import CapacitorLoad, PiLoad
from ..lines.quiet import FARAD_PER_FF_PER_UM, METRE_PER_UM

NET_LIST = Path("tests/cases/outputs/nets.csv")
LEAD_LIST = Path("tests/cases/outputs/leads.csv")

COLUMNS = ("name", "cell", "geometry", "length_um", "load", "load_ohm", "near_load_ff", "far_load_ff",
           "input_slew_ps", "same_st1", "same_st3", "opposite_st1", "opposite_st3", "held_high", "held_low",
           "expect")
LOADS = ("pi", "bare")
CLASSES = ("holds", "fails")
EXPECT = ("timed", "design_rule_violation")
# the study's range of st/Delta(1)
SEPARATION = (-1.0, 0.5)
# the study's range of the pi's elements, and of the line length down to 0.5 mm, where a222oi_1 stays within its
# max_capacitance with the coupling grounded at twice its value
LENGTH_UM = (500.0, 5000.0)
LOAD_OHM = (50.0, 150.0)
LOAD_FF = (50.0, 250.0)
# a net's name becomes file names and SPEF and Verilog names
NAME_CHARACTERS = set("abcdefghijklmnopqrstuvwxyz0123456789_")


class NetListError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    """One net of the list. separation holds st/Delta(1) of (line 1, line 3) by scenario; held holds the
    expected class by hold (high, low)."""
    name: str
    cell: str
    geometry: object
    length_um: float
    load: tuple
    input_slew_ps: float
    separation: dict
    held: dict
    expect: str

    @property
    def pin(self):
        return LINE_PINS[self.cell]

    @property
    def output(self):
        return cell_spec(self.cell).output

    @property
    def pi(self):
        return self.load[0] == "pi"

    @property
    def timed(self):
        return self.expect == "timed"

    def line_load(self, pin_f):
        """The load of each line as the moments take it, the receiver's pin capacitance (F) added at the far
        node (the pi's far capacitor, or the line's end on a bare net)."""
        if self.pi:
            _, ohm, near_ff, far_ff = self.load
            return PiLoad(near_ff * 1e-15, ohm, far_ff * 1e-15 + pin_f)
        return CapacitorLoad(pin_f)

    def total_capacitance(self, pin_f):
        """What the victim's driver drives with its neighbours grounded (F): the line with its couplings, the
        load, and the receiver's pin."""
        line = grounded_capacitance(self.geometry, 2) * FARAD_PER_FF_PER_UM * self.length_um * METRE_PER_UM
        loads = (self.load[2] + self.load[3]) * 1e-15 if self.pi else 0.0
        return line + loads + pin_f


def _number(path, line, name, text, low=None, high=None, positive=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise NetListError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NetListError(f"{path}:{line}: {name} {text!r} is not finite")
    if positive and value <= 0:
        raise NetListError(f"{path}:{line}: {name} must be positive, got {text!r}")
    if low is not None and not low <= value <= high:
        raise NetListError(f"{path}:{line}: {name} {value:g} lies outside the study's range {low:g} to {high:g}")
    return value


def _choice(path, line, name, text, allowed):
    if text not in allowed:
        raise NetListError(f"{path}:{line}: {name} {text!r} is not one of {', '.join(allowed)}")
    return text


def _read_rows(path, columns, what):
    """[(line number, {column: stripped field})] of a CSV case file whose comment lines start with #; a file
    that cannot be read, has no header or the wrong one, or a row of the wrong width, fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetListError(f"{what} {path} cannot be read: {error}") from None
    numbered = [(index, row) for index, row in enumerate(text.splitlines(), start=1)
                if row.strip() and not row.startswith("#")]
    if not numbered:
        raise NetListError(f"{path} holds no header")
    rows = list(csv.reader(row for _, row in numbered))
    if tuple(column.strip() for column in rows[0]) != columns:
        raise NetListError(f"{path}: the header must be {','.join(columns)}")
    found = []
    for (line, _), row in zip(numbered[1:], rows[1:]):
        if len(row) != len(columns):
            raise NetListError(f"{path}:{line}: {len(row)} fields where {len(columns)} are needed")
        found.append((line, dict(zip(columns, (value.strip() for value in row)))))
    return found


def read_nets(path, record):
    """The nets of a list file, every field checked; the geometry must be in the record."""
    nets = []
    for line, fields in _read_rows(path, COLUMNS, "net list"):
        name = fields["name"]
        if not name or not set(name) <= NAME_CHARACTERS or not name[0].isalpha():
            raise NetListError(f"{path}:{line}: net name {name!r} must start with a letter and hold only "
                               "lower-case letters, digits and underscores")
        if fields["cell"] not in LINE_PINS:
            raise NetListError(f"{path}:{line}: cell {fields['cell']!r} is not one of {', '.join(LINE_PINS)}")
        if fields["geometry"] not in record:
            raise NetListError(f"{path}:{line}: geometry {fields['geometry']!r} is not in the record "
                               f"({', '.join(sorted(record))})")
        length = _number(path, line, "length_um", fields["length_um"], *LENGTH_UM)
        kind = _choice(path, line, "load", fields["load"], LOADS)
        values = [_number(path, line, label, fields[label]) for label in ("load_ohm", "near_load_ff", "far_load_ff")]
        if kind == "pi":
            _number(path, line, "load_ohm", fields["load_ohm"], *LOAD_OHM)
            for label in ("near_load_ff", "far_load_ff"):
                _number(path, line, label, fields[label], *LOAD_FF)
            load = ("pi", *values)
        else:
            if any(value != 0.0 for value in values):
                raise NetListError(f"{path}:{line}: a bare net has no load, so its three load fields must be 0")
            load = ("bare",)
        slew = _number(path, line, "input_slew_ps", fields["input_slew_ps"], positive=True)
        separation = {scenario: tuple(_number(path, line, f"{scenario}_st{k}", fields[f"{scenario}_st{k}"],
                                              *SEPARATION) for k in (1, 3))
                      for scenario in ("same", "opposite")}
        held = {hold: _choice(path, line, f"held_{hold}", fields[f"held_{hold}"], CLASSES) for hold in ("high", "low")}
        expect = _choice(path, line, "expect", fields["expect"], EXPECT)
        nets.append(Net(name, fields["cell"], record[fields["geometry"]], length, load, slew, separation, held,
                        expect))
    if not nets:
        raise NetListError(f"{path} holds no net")
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise NetListError(f"{path}: a net name is used twice")
    return nets


LEAD_COLUMNS = ("net", "wire_edge", "lead_ps")
WIRE_EDGES = ("rise", "fall")


def read_leads(path, nets):
    """{(net name, wire edge): (lead in s, ...)} of a lead list: runs in which both aggressors switch in the
    victim's direction with their input's 50% point that many ps ahead of the victim input's. Each net must be a
    timed net of `nets`, each lead positive and each (net, edge, lead) listed once."""
    timed = {net.name for net in nets if net.timed}
    leads = {}
    for line, fields in _read_rows(path, LEAD_COLUMNS, "lead list"):
        name, edge, lead = (fields[column] for column in LEAD_COLUMNS)
        if name not in timed:
            raise NetListError(f"{path}:{line}: {name!r} is not a timed net of the net list")
        _choice(path, line, "wire_edge", edge, WIRE_EDGES)
        value = _number(path, line, "lead_ps", lead, positive=True) * 1e-12
        listed = leads.setdefault((name, edge), ())
        if value in listed:
            raise NetListError(f"{path}:{line}: {name} {edge} {lead} ps is listed twice")
        leads[(name, edge)] = listed + (value,)
    if not leads:
        raise NetListError(f"{path} holds no lead")
    return leads


def design_rule_violation(net, library):
    """(violates, total capacitance in F, max_capacitance in F) of the victim's driver in our Liberty.

    `library` maps the short cell name to its CellTables; a driver without max_capacitance is an error, because
    then nothing bounds the lookup."""
    tables = library[net.cell]
    limit = tables.max_capacitance
    if limit is None:
        raise NetListError(f"{net.name}: {net.cell} {net.output} has no max_capacitance in the library")
    # the larger pin capacitance, as a check of the largest load takes it
    total = net.total_capacitance(max(library[net.cell].capacitances[net.pin]))
    return total > limit, total, limit


def receiver_pin_capacitance(library, net):
    """The receiver pin's capacitance in F that the driver's lookups and the search's seed carry at the far node:
    the mean of its rise and fall capacitance in our Liberty, because one load serves both edges and every
    neighbour. NET.sub does not carry it; the receiver's cell loads its far node."""
    rise, fall = library[net.cell].capacitances[net.pin]
    return 0.5 * (rise + fall)
