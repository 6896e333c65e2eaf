"""The proximity bench: the coupled-line models against three-line ngspice ladders."""

import argparse
import statistics
import sys

from ..cells.thresholds import unity_gain_thresholds
from ..geometry.record import load_record
from ..kit import delay_threshold, liberty_header, liberty_path
from ..lines.proximity import SCENARIOS
from ..lines.table import default_table
from ..spice.errors import SimulationError
from ..study.cases import STUDY_COUNT, STUDY_SEED, TUNING_COUNT, TUNING_SEED, draw
from ..study.methods import COUPLED_METHODS
from ..study.run import DRIVER, EDGES, EdgeRow, Setup, edge_thresholds, run_batch
from .rows import write_rows

# the gated model and the paper's two-pole variants, reported beside it
METHODS = COUPLED_METHODS
GATED_METHOD = "proximity"


def run(seed, count, workers=None, record_path=None, log=sys.stderr):
    """The coupled methods against exponential ladders, all cases in one batch."""
    record = load_record(record_path) if record_path else load_record()
    header_threshold = delay_threshold(liberty_header(liberty_path()))
    driver = unity_gain_thresholds(*DRIVER)
    setup = Setup(record=record, thresholds={edge: edge_thresholds(edge, driver, header_threshold)
                                             for edge in EDGES},
                  header_threshold=header_threshold, table=default_table(), methods=METHODS, shapes=("exp",),
                  workers=workers)
    cases = draw(seed, count, record)
    outcome = run_batch(cases, setup, log)
    print(f"proximity: ladders done in {outcome.ladder_seconds:.1f} s", file=log)
    for name, edge, x, _ in outcome.noise_edges:
        print(f"proximity: {name} {edge} is a noise failure at {x}", file=log)
    if outcome.failed:
        raise SimulationError("; ".join(f"{name}: {error}" for name, error in sorted(outcome.failed.items())))
    return outcome.cases, outcome.rows, outcome.fit_errors, outcome.orders, driver, outcome.noise_edges


def _worst(rows, key="ratio"):
    return max((abs(getattr(row, key)) for row in rows), default=float("nan"))


def figures(cases, rows, fit_errors, orders, driver, noise_edges=()):
    values = {"cases": len(cases), "v_il": driver.v_il, "v_ih": driver.v_ih,
              "noise_failures": sum(1 for *_, gated in noise_edges if gated)}
    for method in METHODS:
        prefix = "" if method == GATED_METHOD else f"{method}_"
        scored = [row for row in rows if row.method == method]
        gated = [row for row in scored if row.gated]
        for scenario in SCENARIOS:
            chosen = [row for row in gated if row.scenario == scenario]
            values[f"{prefix}{scenario}_worst_error_ratio"] = _worst(chosen)
            values[f"{prefix}{scenario}_worst_error_ps"] = _worst(chosen, "error_ps")
            values[f"{prefix}{scenario}_median_error_ps"] = (
                statistics.median(abs(row.error_ps) for row in chosen) if chosen else float("nan"))
        values[f"{prefix}fit_errors"] = len(fit_errors[method])
        values[f"{prefix}edges"] = len(gated)
        for order, name in ((3, "three_pole"), (2, "two_pole"), (1, "one_pole")):
            values[f"{prefix}modes_{name}"] = sum(1 for used in orders[method] if used == order)
        early = [row for row in gated if row.early]
        values[f"{prefix}early_edges"] = len(early)
        values[f"{prefix}early_worst_error_ratio"] = _worst(early) if early else 0.0
        values[f"{prefix}stress_worst_error_ratio"] = _worst([row for row in scored if not row.gated])
    values["max_sections"] = max((row.sections for row in rows), default=0)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench proximity")
    parser.add_argument("--draw", choices=("study", "tuning"), default="study")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--rows", default=None, help="CSV of every scored edge")
    arguments = parser.parse_args(argv)

    seed, count = (STUDY_SEED, STUDY_COUNT) if arguments.draw == "study" else (TUNING_SEED, TUNING_COUNT)
    cases, rows, fit_errors, orders, driver, noise_edges = run(seed, count, arguments.workers)
    if arguments.rows:
        write_rows(rows, arguments.rows, EdgeRow)
    for name, value in figures(cases, rows, fit_errors, orders, driver, noise_edges).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
