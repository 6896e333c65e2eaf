"""The line bench: the quiet-line model against single-line ngspice ladders."""

import argparse
import statistics
import sys
import time
from dataclasses import dataclass

from ..geometry.record import load_record
from ..kit import delay_threshold, liberty_header, liberty_path
from ..lines.quiet import edge_fraction, pi_load, quiet_line_model
from ..lines.delay import quiet_crossing
from ..lines.reduce import FitError, P2_READING, READINGS
from ..lines.table import default_table
from ..lines.waveforms import exponential_time_constant
from ..spice.ladder import LineCase, run_line_cases
from ..study.cases import STUDY_COUNT, STUDY_SEED, TUNING_COUNT, TUNING_SEED, draw
from ..study.references import VDD
from ..study.run import EDGES, STRESS_THRESHOLDS, error_ratio
from .rows import write_rows

@dataclass
class EdgeRow:
    case: str
    geometry: str
    length_um: float
    transition_ps: float
    edge: str
    threshold: float
    gated: bool
    one_pole: bool
    model_ps: float
    ngspice_ps: float
    error_ps: float
    ratio: float
    sections: int


def line_case(case, geometry, edge, thresholds):
    return LineCase(
        name=f"{case.name}-{edge}",
        r_ohm_per_um=geometry.r_ohm_per_um[1],
        c_ff_per_um=geometry.victim_grounded_ff_per_um,
        length_um=case.length_um,
        load=("pi", case.load_ohm, case.near_load_ff, case.far_load_ff),
        transition_ps=case.victim_transition_ps,
        shape="exp",
        edge=edge,
        vdd=VDD,
        thresholds=tuple(thresholds),
    )


def run(seed, count, reading=P2_READING, workers=None, record_path=None, log=sys.stderr):
    record = load_record(record_path) if record_path else load_record()
    threshold = delay_threshold(liberty_header(liberty_path()))
    thresholds = (threshold,) + tuple(x for x in STRESS_THRESHOLDS if x != threshold)
    cases = draw(seed, count, record)
    table = default_table()

    jobs = [line_case(case, record[case.geometry], edge, thresholds) for case in cases for edge in EDGES]
    started = time.monotonic()
    references = run_line_cases(jobs, workers=workers)
    print(f"line: {len(jobs)} ladders done in {time.monotonic() - started:.1f} s", file=log)

    rows = []
    fit_errors = []
    one_pole = 0
    for index, case in enumerate(cases):
        geometry = record[case.geometry]
        try:
            model = quiet_line_model(geometry.r_ohm_per_um[1], geometry.victim_grounded_ff_per_um,
                                     case.length_um, pi_load(case.load_ohm, case.near_load_ff,
                                                             case.far_load_ff), reading)
            tau_in = exponential_time_constant(case.victim_transition_ps * 1e-12)
            delays = {(edge, x): quiet_crossing(table, model, tau_in, edge_fraction(x, edge)).delay
                      for edge in EDGES for x in thresholds}
        except FitError as error:
            fit_errors.append(case.name)
            print(f"line: {case.name} has no model delay: {error}", file=log)
            continue
        one_pole += model.one_pole_limit
        for offset, edge in enumerate(EDGES):
            reference = references[2 * index + offset]
            for x in thresholds:
                model_s, ngspice_s = delays[(edge, x)], reference.delays_s[x]
                rows.append(EdgeRow(case.name, case.geometry, case.length_um, case.victim_transition_ps,
                                    edge, x, x == threshold, model.one_pole_limit, model_s * 1e12,
                                    ngspice_s * 1e12, (model_s - ngspice_s) * 1e12,
                                    error_ratio(model_s, ngspice_s), reference.sections))
    return cases, rows, fit_errors, one_pole, threshold


def figures(cases, rows, fit_errors, one_pole):
    gated = [row for row in rows if row.gated]
    stress = [row for row in rows if not row.gated]
    nan = float("nan")
    return {
        "cases": len(cases),
        "edges": len(gated),
        "worst_error_ratio": max((row.ratio for row in gated), default=nan),
        "worst_error_ps": max((abs(row.error_ps) for row in gated), default=nan),
        "median_error_ps": statistics.median(abs(row.error_ps) for row in gated) if gated else nan,
        "fit_errors": len(fit_errors),
        "one_pole_modes": one_pole,
        "stress_worst_error_ratio": max((row.ratio for row in stress), default=nan),
        "stress_worst_error_ps": max((abs(row.error_ps) for row in stress), default=nan),
        "max_sections": max((row.sections for row in rows), default=0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench line")
    parser.add_argument("--draw", choices=("study", "tuning"), default="study")
    parser.add_argument("--reading", choices=READINGS, default=P2_READING)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--rows", default=None, help="CSV of every scored edge")
    arguments = parser.parse_args(argv)

    seed, count = (STUDY_SEED, STUDY_COUNT) if arguments.draw == "study" else (TUNING_SEED, TUNING_COUNT)
    cases, rows, fit_errors, one_pole, _ = run(seed, count, arguments.reading, arguments.workers)
    if arguments.rows:
        write_rows(rows, arguments.rows, EdgeRow)
    for name, value in figures(cases, rows, fit_errors, one_pole).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
