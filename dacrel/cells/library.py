"""Our own Liberty of the cells, from the truth tables, NLDM runs, pin charges and leakage."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import liberty_header, liberty_path
from . import liberty
from .liberty import Arc, Cell, Leakage, Library, Pin, area_from_lef, kit_cell_name, operating_conditions_name
from .logic import function_text, sensitising_states, sense, truth_table
from .nldm import characterise_arc
from .power import internal_energy, leakage, pin_capacitances
from .thresholds import CELLS

SAMPLE_CELLS = ("inv_4", "nand3_2")
FULL_PREFIX = "dacrel_hd"
SAMPLE_PREFIX = "dacrel_hd_sample"
REPORT_COLUMNS = ("cell", "pin", "timing_sense", "states", "index_1_points", "index_2_points", "table",
                  "worst_midcell_miss_ps", "worst_midcell_miss_pct", "capped", "first_ps", "last_ps")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass(frozen=True)
class CellRun:
    cell: str
    table: object
    arcs: tuple
    capacitances: dict
    leakage: object


def characterise_cell(cell, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_root="build/run/cells",
                      workers=None, thresholds=None):
    """Every arc of one cell at every sensitising side state, with its pin charges and leakage."""
    run_dir = str(Path(run_root) / "main")
    table = truth_table(cell, corner, vdd, temp, cache_dir=cache_dir, run_dir=run_dir)
    arcs = []
    states = {}
    for pin in table.inputs:
        states[pin] = sensitising_states(table, pin)
        arcs.append(characterise_arc(cell, pin, [(state, sense(table, pin, state)) for state in states[pin]],
                                     corner, vdd, temp, cache_dir, run_root, workers, thresholds))
    capacitances = pin_capacitances(cell, states, corner, vdd, temp, cache_dir=cache_dir, run_dir=run_dir)
    leaks = leakage(cell, corner, vdd, temp, cache_dir=cache_dir, run_dir=run_dir)
    return CellRun(cell, table, tuple(arcs), capacitances, leaks)


def energy_table(run, tables, edge, vdd):
    charge = tables.rise_charge if edge == "rise" else tables.fall_charge
    window = tables.rise_window if edge == "rise" else tables.fall_window
    return tuple(tuple(internal_energy(float(charge[i, j]), vdd, load, edge, run.leakage.cell_leakage_power,
                                       float(window[i, j]))
                       for j, load in enumerate(tables.index_2))
                 for i in range(len(tables.index_1)))


def rows(values):
    return tuple(tuple(float(value) for value in row) for row in np.asarray(values))


def liberty_cell(run, vdd):
    output = CELLS[run.cell].output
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
                 for tables in run.arcs)
    return Cell(name=kit_cell_name(run.cell), area=area_from_lef(run.cell),
                functions={output: function_text(run.table)}, pins=tuple(pins),
                leakage=tuple(Leakage(state.when, state.power) for state in run.leakage.states),
                cell_leakage_power=run.leakage.cell_leakage_power, arcs=arcs)


def library_name(prefix, corner, vdd, temp):
    return f"{prefix}__{operating_conditions_name(corner, vdd, temp)}"


def build_library(runs, prefix, corner, vdd, temp, thresholds):
    return Library(name=library_name(prefix, corner, vdd, temp), corner=corner, vdd=vdd, temp=temp,
                   thresholds=thresholds, cells=tuple(liberty_cell(run, vdd) for run in runs))


def report_rows(runs):
    """One row per arc and table: grid size, worst mid-cell miss after refinement, cap, first and last entry."""
    found = []
    for run in runs:
        for tables in run.arcs:
            for name in TABLES:
                values = getattr(tables, name)
                miss = tables.misses.get(name)
                found.append({
                    "cell": run.cell, "pin": tables.pin, "timing_sense": tables.timing_sense,
                    "states": len(tables.states), "index_1_points": len(tables.index_1),
                    "index_2_points": len(tables.index_2), "table": name,
                    "worst_midcell_miss_ps": "" if miss is None else f"{miss.absolute * 1e12:.4g}",
                    "worst_midcell_miss_pct": "" if miss is None else f"{miss.relative * 100:.4g}",
                    "capped": tables.transitions_capped or tables.loads_capped,
                    "first_ps": f"{values[0, 0] * 1e12:.6g}", "last_ps": f"{values[-1, -1] * 1e12:.6g}"})
    return found


def write_report(runs, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# written by {command}\n")
        writer = csv.DictWriter(stream, REPORT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(report_rows(runs))


def make_library(cells, out, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_root="build/run/cells",
                 workers=None, sample=False, log=None):
    """Characterise the cells and write the full library and the sample, or the sample alone."""
    thresholds = liberty_header(liberty_path())
    runs = []
    for cell in cells:
        runs.append(characterise_cell(cell, corner, vdd, temp, cache_dir, run_root, workers, thresholds))
        if log:
            print(f"lib: {cell} done", file=log, flush=True)
    out = Path(out)
    command = liberty.GENERATOR.format(corner=corner)
    written = []
    by_name = {run.cell: run for run in runs}
    sample_runs = [by_name[cell] for cell in SAMPLE_CELLS if cell in by_name]
    if not sample:
        full = build_library(runs, FULL_PREFIX, corner, vdd, temp, thresholds)
        written.append(liberty.write_liberty(full, out / f"{full.name}.lib", command=command))
        write_report(runs, out / f"arcs_{corner}.csv", command)
        written.append(out / f"arcs_{corner}.csv")
    if sample_runs:
        small = build_library(sample_runs, SAMPLE_PREFIX, corner, vdd, temp, thresholds)
        written.append(liberty.write_liberty(small, out / "sample" / f"{small.name}.lib", command=command))
    return runs, written
