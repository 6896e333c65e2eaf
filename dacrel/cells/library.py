"""Our own Liberty of the cells, from the truth tables, NLDM runs, pin charges and leakage."""

import csv
import math
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import liberty_header, liberty_path
from ..spice.pool import Job, Pool
from . import liberty
from .kitcells import CELLS
from .liberty import Arc, Cell, Leakage, Library, Pin, area_from_lef, kit_cell_name, operating_conditions_name
from .logic import function_text, sensitising_states, sense, truth_table
from .nldm import characterise_arc, short
from .power import internal_energy, leakage, pin_capacitances

SAMPLE_CELLS = ("inv_4", "nand3_2")
FULL_PREFIX = "dacrel_hd"
SAMPLE_PREFIX = "dacrel_hd_sample"
REPORT_COLUMNS = ("cell", "pin", "timing_sense", "states", "kept_rise", "kept_fall", "index_1_points",
                  "index_2_points", "rounds", "transients", "capped", "table", "off_grid_points", "check_points",
                  "points_over", "worst_ratio", "worst_kind", "worst_transition_ps", "worst_load_ff",
                  "worst_ngspice_ps", "worst_table_ps", "written", "first_ps", "last_ps", "index_1_ns", "index_2_pf",
                  "probe_points", "rule_misses", "rule_excess_ps")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

PS = 1e-12
FF = 1e-15
NS = 1e-9
PF = 1e-12


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class CellRun:
    cell: str
    table: object
    arcs: tuple
    capacitances: dict
    leakage: object


@dataclass(frozen=True)
class CommittedArc:
    """An arc's axes (s, F) and whether it is in the library, as the committed report gives them."""
    cell: str
    pin: str
    index_1: tuple
    index_2: tuple
    written: bool


def characterise_cells(cells, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_root="build/run/cells",
                       workers=None, thresholds=None, axes=None, log=None):
    """Every arc of the cells at every sensitising side state, with pin charges and leakage.

    The arcs share one pool and run side by side, each from its own thread, because one arc's round alone
    seldom fills the cores. With axes ({(cell, pin): CommittedArc}), each arc is simulated once on its axes.
    """
    run_dir = str(Path(run_root) / "main")
    with Pool(workers, run_root) as pool:
        tables = pool.run([Job(f"{cell} truth table", truth_table,
                               {"cell": cell, "corner": corner, "vdd": vdd, "temp": temp, "cache_dir": cache_dir})
                           for cell in cells], label="lib: truth tables", log=log)
        states = {(table.cell, pin): sensitising_states(table, pin) for table in tables for pin in table.inputs}

        def arc(cell, pin, table):
            given = {}
            if axes is not None:
                if (cell, pin) not in axes:
                    raise ReportError(f"the committed report has no arc {cell} {pin}")
                committed = axes[(cell, pin)]
                given = {"transitions": committed.index_1, "loads": committed.index_2, "refined": False}
            return characterise_arc(cell, pin, [(state, sense(table, pin, state)) for state in states[(cell, pin)]],
                                    corner, vdd, temp, cache_dir, run_root, thresholds=thresholds, pool=pool,
                                    log=log, **given)

        wanted = [(table.cell, pin, table) for table in tables for pin in table.inputs]
        with ThreadPoolExecutor(max_workers=len(wanted)) as threads:
            futures = [threads.submit(arc, *item) for item in wanted]
            finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future in finished and future.exception() is not None]
            if failed:
                # the queued decks of the other arcs are cancelled, so that their threads end soon after
                pool.close()
                raise failed[0].exception()
            arcs = [future.result() for future in futures]

    runs = []
    for table in tables:
        mine = tuple(found for found in arcs if found.cell == table.cell)
        capacitances = pin_capacitances(table.cell, {pin: states[(table.cell, pin)] for pin in table.inputs},
                                        corner, vdd, temp, cache_dir=cache_dir, run_dir=run_dir)
        leaks = leakage(table.cell, corner, vdd, temp, cache_dir=cache_dir, run_dir=run_dir)
        runs.append(CellRun(table.cell, table, mine, capacitances, leaks))
        if log:
            print(f"lib: {table.cell} done", file=log, flush=True)
    return runs


def energy_table(run, tables, edge, vdd):
    charge = tables.rise_charge if edge == "rise" else tables.fall_charge
    window = tables.rise_window if edge == "rise" else tables.fall_window
    return tuple(tuple(internal_energy(float(charge[i, j]), vdd, load, edge, run.leakage.cell_leakage_power,
                                       float(window[i, j]))
                       for j, load in enumerate(tables.index_2))
                 for i in range(len(tables.index_1)))


def rows(values):
    return tuple(tuple(float(value) for value in row) for row in np.asarray(values))


def liberty_cell(run, vdd, written):
    """The cell with the arcs named in written ((cell, pin) pairs) and the rest recorded as left out, or None
    when none of its arcs is written."""
    output = CELLS[run.cell].output
    kept = [tables for tables in run.arcs if (run.cell, tables.pin) in written]
    if not kept:
        return None
    pins = [Pin(pin, "input", capacitance=run.capacitances[pin].capacitance,
                rise_capacitance=run.capacitances[pin].rise_capacitance,
                fall_capacitance=run.capacitances[pin].fall_capacitance) for pin in run.table.inputs]
    pins.append(Pin(output, "output"))
    arcs = tuple(Arc(related_pin=tables.pin, pin=output, timing_sense=tables.timing_sense,
                     index_1=tuple(tables.index_1), index_2=tuple(tables.index_2),
                     cell_rise=rows(tables.cell_rise), rise_transition=rows(tables.rise_transition),
                     cell_fall=rows(tables.cell_fall), fall_transition=rows(tables.fall_transition),
                     rise_power=energy_table(run, tables, "rise", vdd),
                     fall_power=energy_table(run, tables, "fall", vdd))
                 for tables in kept)
    return Cell(name=kit_cell_name(run.cell), area=area_from_lef(run.cell),
                functions={output: function_text(run.table)}, pins=tuple(pins),
                leakage=tuple(Leakage(state.when, state.power) for state in run.leakage.states),
                cell_leakage_power=run.leakage.cell_leakage_power, arcs=arcs,
                left_out=tuple((output, tables.pin) for tables in run.arcs if (run.cell, tables.pin) not in written))


def library_name(prefix, corner, vdd, temp):
    return f"{prefix}__{operating_conditions_name(corner, vdd, temp)}"


def build_library(runs, prefix, corner, vdd, temp, thresholds, written):
    cells = [liberty_cell(run, vdd, written) for run in runs]
    return Library(name=library_name(prefix, corner, vdd, temp), corner=corner, vdd=vdd, temp=temp,
                   thresholds=thresholds, cells=tuple(cell for cell in cells if cell is not None))


def met_bound(runs):
    """(cell, pin) of every arc whose four tables meet the accuracy bound at every point off their grid."""
    found = set()
    for run in runs:
        for tables in run.arcs:
            if tables.failed_tables is None:
                raise ReportError(f"{run.cell} {tables.pin} was not held to points off its grid")
            if not tables.failed_tables:
                found.add((run.cell, tables.pin))
    return found


def left_out(runs, written):
    """Pending keys of the tables that keep their arcs out, and the cells left with no arc."""
    tables = []
    cells = []
    for run in runs:
        for arc in run.arcs:
            if (run.cell, arc.pin) not in written:
                tables += [f"arc:{run.cell}:{arc.pin}:{name}" for name in arc.failed_tables or ()]
        if not any((run.cell, arc.pin) in written for arc in run.arcs):
            cells.append(run.cell)
    return tables, cells


# report

def axis_text(values, unit):
    return " ".join(f"{value / unit:.6g}" for value in values)


def report_rows(runs, written):
    """One row per arc and table: its grid and rounds, its points off the grid and the worst of them."""
    found = []
    for run in runs:
        for tables in run.arcs:
            if tables.accuracy is None:
                raise ReportError(f"{run.cell} {tables.pin} was not held to points off its grid")
            for name in TABLES:
                values = getattr(tables, name)
                accuracy = tables.accuracy[name]
                misses = tables.rule_misses["rise" if name in ("cell_rise", "rise_transition") else "fall"]
                found.append({
                    "cell": run.cell, "pin": tables.pin, "timing_sense": tables.timing_sense,
                    "states": len(tables.states), "kept_rise": len(tables.kept["rise"]),
                    "kept_fall": len(tables.kept["fall"]), "index_1_points": len(tables.index_1),
                    "index_2_points": len(tables.index_2), "rounds": tables.rounds,
                    "transients": tables.transients, "capped": tables.transitions_capped or tables.loads_capped,
                    "table": name, "off_grid_points": accuracy.points, "check_points": accuracy.checks,
                    "points_over": accuracy.over, "worst_ratio": f"{accuracy.ratio:.4g}",
                    "worst_kind": accuracy.kind, "worst_transition_ps": f"{accuracy.transition / PS:.6g}",
                    "worst_load_ff": f"{accuracy.load / FF:.6g}",
                    "worst_ngspice_ps": f"{accuracy.simulated / PS:.6g}",
                    "worst_table_ps": f"{accuracy.interpolated / PS:.6g}",
                    "written": (run.cell, tables.pin) in written,
                    "first_ps": f"{values[0, 0] / PS:.6g}", "last_ps": f"{values[-1, -1] / PS:.6g}",
                    "index_1_ns": axis_text(tables.index_1, NS), "index_2_pf": axis_text(tables.index_2, PF),
                    "probe_points": accuracy.probes, "rule_misses": misses.count,
                    "rule_excess_ps": f"{misses.excess / PS:.6g}"})
    return found


def write_report(runs, written, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# written by {command}\n")
        writer = csv.DictWriter(stream, REPORT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(report_rows(runs, written))


def read_report(path):
    """The report's rows, each checked: every column, numbers where numbers go, four tables an arc."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"no arc report at {path}: {error}") from None
    lines = [line for line in lines if not line.startswith("#")]
    if not lines:
        raise ReportError(f"{path} holds no rows")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != REPORT_COLUMNS:
        raise ReportError(f"{path}: the header is not {','.join(REPORT_COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(REPORT_COLUMNS):
            raise ReportError(f"{path} row {number}: {len(fields)} fields, not {len(REPORT_COLUMNS)}")
        row = dict(zip(REPORT_COLUMNS, fields))
        try:
            check_row(row)
        except (ValueError, KeyError) as error:
            raise ReportError(f"{path} row {number}: {error}") from None
        rows.append(row)
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["pin"]), []).append(row)
    for (cell, pin), found in arcs.items():
        if sorted(row["table"] for row in found) != sorted(TABLES):
            raise ReportError(f"{path}: {cell} {pin} has the tables {[row['table'] for row in found]}")
        if len({(row["written"], row["index_1_ns"], row["index_2_pf"]) for row in found}) != 1:
            raise ReportError(f"{path}: the tables of {cell} {pin} differ in their axes or in being written")
    if not rows:
        raise ReportError(f"{path} holds no rows")
    return rows


def read_axis(text, unit, count, name):
    values = tuple(short(float(word) * unit) for word in text.split())
    if len(values) != count or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise ValueError(f"{name} {text!r} is not {count} rising positive values")
    return values


def check_row(row):
    if row["cell"] not in CELLS or row["pin"] not in CELLS[row["cell"]].inputs:
        raise ValueError(f"no arc {row['cell']} {row['pin']}")
    if row["table"] not in TABLES:
        raise ValueError(f"no table {row['table']!r}")
    if row["written"] not in ("True", "False") or row["capped"] not in ("True", "False"):
        raise ValueError(f"written and capped are True or False, got {row['written']!r} and {row['capped']!r}")
    counts = [int(row[name]) for name in ("states", "kept_rise", "kept_fall", "index_1_points", "index_2_points",
                                          "rounds", "transients", "off_grid_points", "check_points", "points_over",
                                          "probe_points", "rule_misses")]
    if min(counts) < 0 or counts[3] < 2 or counts[4] < 2:
        raise ValueError(f"a count is out of range: {counts}")
    figures = [float(row[name]) for name in ("worst_ratio", "worst_transition_ps", "worst_load_ff",
                                             "worst_ngspice_ps", "worst_table_ps", "first_ps", "last_ps",
                                             "rule_excess_ps")]
    if not all(math.isfinite(value) for value in figures) or figures[0] < 0:
        raise ValueError(f"a figure is not a number or the ratio is negative: {figures}")
    if row["worst_kind"] not in ("off_grid", "check", "probe"):
        raise ValueError(f"worst_kind {row['worst_kind']!r} is not off_grid, check or probe")
    read_axis(row["index_1_ns"], NS, int(row["index_1_points"]), "index_1_ns")
    read_axis(row["index_2_pf"], PF, int(row["index_2_points"]), "index_2_pf")


def committed_axes(path):
    """{(cell, pin): CommittedArc} from the committed report."""
    found = {}
    for row in read_report(path):
        key = (row["cell"], row["pin"])
        if key not in found:
            found[key] = CommittedArc(row["cell"], row["pin"],
                                      read_axis(row["index_1_ns"], NS, int(row["index_1_points"]), "index_1_ns"),
                                      read_axis(row["index_2_pf"], PF, int(row["index_2_points"]), "index_2_pf"),
                                      row["written"] == "True")
    return found


def report_faults(rows, pending_keys):
    """What keeps the committed report from standing: a written table past the bound off its grid, a left-out
    arc with no pending row for a table past it, a left-out arc whose tables all met it, or a pending row
    arc:CELL:PIN:TABLE that names no left-out table past the bound."""
    faults = []
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["pin"]), []).append(row)
    missed = {f"arc:{row['cell']}:{row['pin']}:{row['table']}" for row in rows
              if row["written"] == "False" and float(row["worst_ratio"]) > 1}
    faults += [f"{key} is on the pending list, but the report has no such table left out past the bound"
               for key in sorted(pending_keys) if key.startswith("arc:") and "*" not in key and key not in missed]
    for (cell, pin), found in arcs.items():
        written = found[0]["written"] == "True"
        over = [row for row in found if float(row["worst_ratio"]) > 1]
        if written:
            faults += [f"{cell} {pin} {row['table']} is in the library with an off-grid ratio of {row['worst_ratio']}"
                       for row in over]
            continue
        if not over:
            faults.append(f"{cell} {pin} is left out, yet each of its tables met the bound")
        faults += [f"{cell} {pin} is left out and arc:{cell}:{pin}:{row['table']} is not on the pending list"
                   for row in over if f"arc:{cell}:{pin}:{row['table']}" not in pending_keys]
    return faults


# whole runs

def make_library(cells, out, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_root="build/run/cells",
                 workers=None, sample=False, axes=None, log=None):
    """Characterise the cells and write the full library, its report and the sample, or the sample alone.

    With axes, a committed report, every arc is simulated once on the report's axes and the arcs it names
    as written are written; that run writes the sample only.
    """
    thresholds = liberty_header(liberty_path())
    committed = committed_axes(axes) if axes else None
    if committed is not None and not sample:
        raise ValueError("a run on committed axes writes the sample only")
    started = time.monotonic()
    runs = characterise_cells(cells, corner, vdd, temp, cache_dir, run_root, workers, thresholds, committed, log)
    elapsed = time.monotonic() - started
    arcs = [arc for run in runs for arc in run.arcs]
    if log:
        print(f"lib: {len(arcs)} arcs, {sum(arc.transients for arc in arcs)} transients "
              f"({sum(arc.transients_run for arc in arcs)} run, the rest from the cache), {elapsed:.0f} s wall",
              file=log, flush=True)

    if committed is not None:
        written = {key for key, arc in committed.items() if arc.written}
    else:
        written = met_bound(runs)
        tables, cells_out = left_out(runs, written)
        if log:
            for key in tables:
                print(f"lib: left out {key}", file=log, flush=True)
            for cell in cells_out:
                print(f"lib: left out {cell} whole, no arc of it met the bound", file=log, flush=True)

    out = Path(out)
    command = liberty.GENERATOR.format(corner=corner)
    paths = []
    by_name = {run.cell: run for run in runs}
    sample_runs = [by_name[cell] for cell in SAMPLE_CELLS if cell in by_name]
    if not sample:
        full = build_library(runs, FULL_PREFIX, corner, vdd, temp, thresholds, written)
        paths.append(liberty.write_liberty(full, out / f"{full.name}.lib", command=command))
        write_report(runs, written, out / f"arcs_{corner}.csv", command)
        paths.append(out / f"arcs_{corner}.csv")
    if sample_runs:
        small = build_library(sample_runs, SAMPLE_PREFIX, corner, vdd, temp, thresholds, written)
        paths.append(liberty.write_liberty(small, out / "sample" / f"{small.name}.lib", command=command))
    return runs, paths
