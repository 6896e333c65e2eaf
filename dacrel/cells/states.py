"""The side state that our Liberty holds at each grid point of an arc, recorded beside the library.

Each arc is written once, without `when`: at every grid point its rise tables hold the side state whose rising
output is slowest there, and its fall tables the slowest falling one. The Liberty itself does not say which
state that was, so a net that wants to time the same circuit reads it from this record. The record is made
by simulating every side state at every grid point of the committed axes with the library's own decks, and a
picked value that does not reproduce the committed table within the sample's tolerance (1% or 0.5 ps) stops
the run, because the record would then describe another library.
"""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kitcells import side_levels
from .liberty import LibertyError
from .library import committed_axes
from .logic import describe_state, sensitising_states, sense, truth_table
from .nldm import EDGES, characterise_arc
from .tables import read_cells

# the pin that each cell drives a net through in the driver study: mux2i_2 drives through A0, because the
# transition tables of its S arc are left out of the library
LINE_PINS = {"buf_8": "A", "inv_4": "A", "nand3_2": "A", "a222oi_1": "A1", "mux2i_2": "A0", "clkinv_1": "A"}

COLUMNS = ("cell", "pin", "edge", "transition_ns", "load_pf", "state")
RELATIVE = 0.01
ABSOLUTE = 0.5e-12
TABLE_OF = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class StateRecordError(ValueError):
    pass


def state_text(side):
    """'A2=1 B1=0 ...' of sorted (pin, level) pairs; 'none' for a cell with no side input."""
    return " ".join(f"{name}={level}" for name, level in side) or "none"


def parse_state(cell, pin, text, where):
    if text == "none":
        return side_levels(cell, pin, {})
    state = {}
    for item in text.split():
        name, separator, level = item.partition("=")
        if not separator or level not in ("0", "1") or name in state:
            raise StateRecordError(f"{where}: side state {text!r} is not a list of PIN=0 or PIN=1")
        state[name] = int(level)
    try:
        return side_levels(cell, pin, state)
    except ValueError as error:
        raise StateRecordError(f"{where}: {error}") from None


@dataclass(frozen=True)
class StateRecord:
    """{(cell, pin, output edge): {(transition s, load F): side}} for arcs with more than one state, and
    {(cell, pin): side} for arcs with one."""
    points: dict
    single: dict

    def state(self, cell, pin, edge, table, transition, load):
        """The recorded side at the grid point of `table` (cells.tables.Table) nearest (transition, load)."""
        if (cell, pin) in self.single:
            return self.single[(cell, pin)]
        key = (cell, pin, edge)
        if key not in self.points:
            raise StateRecordError(f"the state record has no {edge} states for {cell} {pin}")
        i, j = table.nearest(transition, load)
        point = (table.index_1[i], table.index_2[j])
        found = [side for (x, y), side in self.points[key].items()
                 if abs(x - point[0]) <= 1e-6 * point[0] and abs(y - point[1]) <= 1e-6 * point[1]]
        if len(found) != 1:
            raise StateRecordError(f"the state record has {len(found)} {edge} states for {cell} {pin} at "
                                   f"{point[0] * 1e9:.6g} ns, {point[1] * 1e12:.6g} pF, where one is needed")
        return found[0]


def read_record(path, singles):
    """The record at path; singles is {(cell, pin): side} of the arcs with one sensitising state."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise StateRecordError(f"state record {path} cannot be read: {error}") from None
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise StateRecordError(f"{path}: the header must be {','.join(COLUMNS)}")
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}: row {number}"
        if len(row) != len(COLUMNS):
            raise StateRecordError(f"{where}: {len(row)} fields where {len(COLUMNS)} are needed")
        cell, pin, edge, transition, load, text = row
        if edge not in EDGES:
            raise StateRecordError(f"{where}: edge {edge!r} is neither rise nor fall")
        try:
            point = (float(transition) * 1e-9, float(load) * 1e-12)
        except ValueError:
            raise StateRecordError(f"{where}: transition {transition!r} or load {load!r} is not a number") from None
        if not all(np.isfinite(point)) or min(point) <= 0:
            raise StateRecordError(f"{where}: transition and load must be positive")
        table = points.setdefault((cell, pin, edge), {})
        if point in table:
            raise StateRecordError(f"{where}: {cell} {pin} {edge} at {transition} ns, {load} pF is given twice")
        table[point] = parse_state(cell, pin, text, where)
    if not points:
        raise StateRecordError(f"{path} records no state")
    return StateRecord(points, dict(singles))


def arc_states(cell, pin, corner="tt", cache_dir="build/cache", run_dir="build/run/cells"):
    """The arc's sensitising states with their senses, as `make lib` simulates them."""
    table = truth_table(cell, corner, cache_dir=cache_dir, run_dir=run_dir)
    return [(state, sense(table, pin, state)) for state in sensitising_states(table, pin)]


def record_arc(cell, pin, axes, library, corner="tt", cache_dir="build/cache", run_root="build/run/cells",
               workers=None, log=None):
    """Rows of the record for one arc: every state simulated at every committed grid point, the slowest picked,
    and each picked value held to the committed table."""
    states = arc_states(cell, pin, corner, cache_dir, str(Path(run_root) / "main"))
    if len(states) < 2:
        raise StateRecordError(f"{cell} {pin} has {len(states)} sensitising state, so it needs no record")
    committed = axes[(cell, pin)]
    if not committed.written:
        raise StateRecordError(f"{cell} {pin} is left out of the library, so no state of it is recorded")
    arc = characterise_arc(cell, pin, states, corner, cache_dir=cache_dir, run_root=run_root, workers=workers,
                           transitions=committed.index_1, loads=committed.index_2, refined=False, log=log)
    written = library[cell].arc(pin).tables
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = written[name]
        if not (np.allclose(table.index_1, arc.index_1, rtol=1e-5) and np.allclose(table.index_2, arc.index_2,
                                                                                    rtol=1e-5)):
            raise StateRecordError(f"{cell} {pin} {name}: the library's axes are not the committed report's")
        simulated = getattr(arc, name)
        bound = np.maximum(RELATIVE * np.abs(table.values), ABSOLUTE)
        worst = np.unravel_index(np.argmax(np.abs(simulated - table.values) / bound), simulated.shape)
        if abs(simulated[worst] - table.values[worst]) > bound[worst]:
            raise StateRecordError(
                f"{cell} {pin} {name}: the slowest state gives {simulated[worst] * 1e12:.4g} ps at "
                f"{arc.index_1[worst[0]] * 1e9:.6g} ns, {arc.index_2[worst[1]] * 1e12:.6g} pF, where the library "
                f"holds {table.values[worst] * 1e12:.4g} ps")
    sides = arc.states
    rows = []
    for edge, picks in (("rise", arc.rise_state), ("fall", arc.fall_state)):
        for i, transition in enumerate(arc.index_1):
            for j, load in enumerate(arc.index_2):
                rows.append((cell, pin, edge, f"{transition * 1e9:.6g}", f"{load * 1e12:.6g}",
                             state_text(sides[int(picks[i, j])])))
    return rows


def write_record(arcs, library_path, report_path, out, corner="tt", cache_dir="build/cache",
                 run_root="build/run/cells", workers=None, log=None):
    """Record the arcs [(cell, pin)] of the library at library_path on the axes of its report."""
    axes = committed_axes(report_path)
    cells = sorted({cell for cell, _ in arcs})
    try:
        library = read_cells(library_path, cells)
    except LibertyError as error:
        raise StateRecordError(str(error)) from None
    rows = []
    for cell, pin in arcs:
        rows += record_arc(cell, pin, axes, library, corner, cache_dir, run_root, workers, log)
        if log:
            print(f"states: {cell} {pin} recorded", file=log, flush=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as stream:
        stream.write(f"# written by python3 -m dacrel.cells states --corner {corner}: the side state of the "
                     f"slowest output at each grid point of {library_path}, every state simulated there\n")
        stream.write("# arcs with a single sensitising state have no rows; their state is that one\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return out


def single_states(cells, corner="tt", cache_dir="build/cache", run_dir="build/run/cells"):
    """{(cell, pin): side} for the line pins of the cells that have one sensitising state."""
    found = {}
    for cell in cells:
        pin = LINE_PINS[cell]
        states = arc_states(cell, pin, corner, cache_dir, run_dir)
        if len(states) == 1:
            found[(cell, pin)] = side_levels(cell, pin, states[0][0])
    return found


def describe(side):
    return describe_state(dict(side)) if side else "no side inputs"
