"""The proximity bench: the coupled-line models against three-line ngspice ladders."""

import argparse
import statistics
import sys
import time
from dataclasses import dataclass

from ..cells.thresholds import unity_gain_thresholds
from ..geometry.record import load_record
from ..kit import delay_threshold, liberty_header, liberty_path
from ..lines.proximity import SCENARIOS, CoupledWaveform, edges, per_transfer_model, proximity_model, quiet_guess
from ..lines.quiet import edge_fraction, pi_load
from ..lines.reduce import FitError, P2_READING
from ..lines.table import default_table
from ..lines.waveforms import exponential_time_constant
from ..spice.coupled import CoupledCase, run_coupled_cases, run_glitch_cases
from ..study.cases import STUDY_COUNT, STUDY_SEED, TUNING_COUNT, TUNING_SEED, aligned, draw
from .line import VDD, error_ratio
from .rows import write_rows

EDGES = ("rise", "fall")
STRESS_THRESHOLDS = (0.3, 0.7)
DRIVER = ("inv_4", "A")

# the gated model and the paper's two-pole variants, reported beside it
METHODS = ("proximity", "two_pole_mode", "per_hij")
GATED_METHOD = "proximity"


@dataclass
class EdgeRow:
    case: str
    geometry: str
    length_um: float
    scenario: str
    edge: str
    threshold: float
    gated: bool
    method: str
    model_ps: float
    ngspice_ps: float
    error_ps: float
    ratio: float
    early: bool
    sections: int


def edge_thresholds(edge, driver_thresholds, header_threshold):
    """Gated thresholds first (V_il rising, V_ih falling, then the header's), then the stress pair."""
    unity = driver_thresholds.v_il if edge == "rise" else driver_thresholds.v_ih
    gated = (round(unity / VDD, 6), header_threshold)
    return gated + tuple(x for x in STRESS_THRESHOLDS if x not in gated)


def coupled_case(case, geometry, scenario, edge, thresholds):
    """The reference deck's case; its onsets are the aligned case's own."""
    return CoupledCase(
        name=f"{case.name}-{scenario}-{edge}",
        r_ohm_per_um=geometry.r_ohm_per_um,
        c_ground_ff_per_um=geometry.c_ground_ff_per_um,
        c12_ff_per_um=geometry.c12_ff_per_um,
        c23_ff_per_um=geometry.c23_ff_per_um,
        c13_ff_per_um=geometry.c13_ff_per_um,
        length_um=case.length_um,
        load=("pi", case.load_ohm, case.near_load_ff, case.far_load_ff),
        victim_transition_ps=case.victim_transition_ps,
        aggressor_transition_ps=case.aggressor_transition_ps,
        scenario=scenario,
        onsets_s=case.onsets_s if case.onsets_s is not None else (0.0, 0.0),
        edge=edge,
        shape="exp",
        vdd=VDD,
        thresholds=tuple(thresholds),
    )


def model_edges(case, scenario):
    """Normalised model inputs, read from the same onsets as the deck."""
    victim = exponential_time_constant(case.victim_transition_ps * 1e-12)
    aggressors = tuple(exponential_time_constant(value * 1e-12) for value in case.aggressor_transition_ps)
    onsets = case.onsets_s if case.onsets_s is not None else (0.0, 0.0)
    return edges(scenario, victim, aggressors, onsets)


def reference_delays(jobs, record, workers):
    """Ladder results by (case, scenario, edge); jobs are (case, scenario, edge, thresholds)."""
    cases = [coupled_case(case, record[case.geometry], scenario, edge, chosen)
             for case, scenario, edge, chosen in jobs]
    results = run_coupled_cases(cases, workers=workers)
    return {(case.name, scenario, edge): result for (case, scenario, edge, _), result in zip(jobs, results)}


def noise_failures(cases, record, thresholds, workers):
    """{(case, edge): thresholds that the same-direction glitch alone reaches, with the victim held}."""
    jobs = [coupled_case(case, record[case.geometry], "glitch", edge, thresholds[edge])
            for case in cases for edge in EDGES]
    peaks = run_glitch_cases(jobs, workers=workers)
    keys = [(case.name, edge) for case in cases for edge in EDGES]
    return {key: {x for x in thresholds[key[1]] if peak.crosses(x, VDD, key[1])} for key, peak in zip(keys, peaks)}


def model_delays(case, geometry, method, table, fractions, reading=P2_READING):
    """{(scenario, fraction): delay} of one method, and the mode orders it used.

    fractions maps each scenario to the shares of the swing at which it is scored.
    """
    load = pi_load(case.load_ohm, case.near_load_ff, case.far_load_ff)
    if method == "proximity":
        model = proximity_model(geometry, case.length_um, load, reading=reading)
    elif method == "two_pole_mode":
        model = proximity_model(geometry, case.length_um, load, orders=(2,), reading=reading)
    elif method == "per_hij":
        model = per_transfer_model(geometry, case.length_um, load, reading=reading)
    else:
        raise ValueError(f"unknown method {method!r}")

    victim = exponential_time_constant(case.victim_transition_ps * 1e-12)
    delays = {}
    for scenario in SCENARIOS:
        waveform = CoupledWaveform(model, model_edges(case, scenario))
        for fraction in fractions[scenario]:
            guess = quiet_guess(table, geometry, case.length_um, load, victim, fraction, reading)
            delays[(scenario, fraction)] = waveform.crossing(fraction, guess).delay
    return delays, model.orders


def run(seed, count, workers=None, record_path=None, log=sys.stderr):
    record = load_record(record_path) if record_path else load_record()
    header_threshold = delay_threshold(liberty_header(liberty_path()))
    driver = unity_gain_thresholds(*DRIVER)
    thresholds = {edge: edge_thresholds(edge, driver, header_threshold) for edge in EDGES}
    cases = draw(seed, count, record)
    table = default_table()

    # quiet ladders first, because their delay turns st/Delta(1) into seconds
    started = time.monotonic()
    quiet = [(case, "quiet", edge, thresholds[edge]) for case in cases for edge in EDGES]
    references = reference_delays(quiet, record, workers)
    cases = [aligned(case, float(references[(case.name, "quiet", "rise")].delays_s[header_threshold]))
             for case in cases]

    # A net whose same-direction glitch alone reaches a threshold has no delay
    # there (a functional noise failure), so that edge is counted, not scored.
    noise = noise_failures(cases, record, thresholds, workers)
    scored = {}
    for case in cases:
        for edge in EDGES:
            scored[(case.name, "quiet", edge)] = thresholds[edge]
            scored[(case.name, "opposite", edge)] = thresholds[edge]
            scored[(case.name, "same", edge)] = tuple(x for x in thresholds[edge] if x not in noise[(case.name, edge)])
    switching = [(case, scenario, edge, scored[(case.name, scenario, edge)])
                 for case in cases for scenario in ("same", "opposite") for edge in EDGES
                 if scored[(case.name, scenario, edge)]]
    references.update(reference_delays(switching, record, workers))
    print(f"proximity: {len(references) + len(noise)} ladders done in {time.monotonic() - started:.1f} s",
          file=log)
    for (name, edge), found in sorted(noise.items()):
        if found:
            print(f"proximity: {name} {edge} is a noise failure at {sorted(found)}", file=log)

    rows = []
    fit_errors = {method: [] for method in METHODS}
    orders = {method: [] for method in METHODS}
    for case in cases:
        geometry = record[case.geometry]
        fractions = {scenario: sorted({edge_fraction(x, edge) for edge in EDGES
                                       for x in scored[(case.name, scenario, edge)]}) for scenario in SCENARIOS}
        for method in METHODS:
            try:
                delays, used = model_delays(case, geometry, method, table, fractions)
            except FitError as error:
                fit_errors[method].append(case.name)
                print(f"proximity: {method} has no delay for {case.name}: {error}", file=log)
                continue
            orders[method].extend(used)
            for scenario in SCENARIOS:
                for edge in EDGES:
                    for x in scored[(case.name, scenario, edge)]:
                        reference = references[(case.name, scenario, edge)]
                        model_s = delays[(scenario, edge_fraction(x, edge))]
                        ngspice_s = reference.delays_s[x]
                        rows.append(EdgeRow(case.name, case.geometry, case.length_um, scenario, edge, x,
                                            x in thresholds[edge][:2], method, model_s * 1e12, ngspice_s * 1e12,
                                            (model_s - ngspice_s) * 1e12, error_ratio(model_s, ngspice_s),
                                            ngspice_s < 0.0, reference.sections))
    noise_edges = sorted((name, edge, x, x in thresholds[edge][:2]) for (name, edge), found in noise.items()
                         for x in found)
    return cases, rows, fit_errors, orders, driver, noise_edges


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
