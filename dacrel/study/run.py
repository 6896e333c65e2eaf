"""Every method on the same cases, each scored against the same three-line ladders."""

import math
import sys
import time
from dataclasses import dataclass, field

from ..lines.proximity import SCENARIOS
from ..lines.quiet import edge_fraction
from ..lines.reduce import FitError, P2_READING
from .cases import aligned
from .methods import HALF_SWING_ONLY, METHODS, model_delays
from .references import VDD, failed, glitch_peaks, reference_delays

EDGES = ("rise", "fall")
STRESS_THRESHOLDS = (0.3, 0.7)
# the cell whose unity-gain thresholds gate the coupled edges
DRIVER = ("inv_4", "A")
FLOOR_S = 2e-12
RELATIVE = 0.05


def error_ratio(model_s, reference_s):
    """|model - ngspice| over the larger of 5% of |ngspice| and 2 ps; above one is a miss."""
    if not (math.isfinite(model_s) and math.isfinite(reference_s)):
        raise ValueError("a delay to score is not finite")
    return abs(model_s - reference_s) / max(RELATIVE * abs(reference_s), FLOOR_S)


def gated_thresholds(edge, driver_thresholds, header_threshold):
    """V_il for a rising edge or V_ih for a falling one, then the header's, as fractions of vdd."""
    unity = driver_thresholds.v_il if edge == "rise" else driver_thresholds.v_ih
    return (round(unity / VDD, 6), header_threshold)


def edge_thresholds(edge, driver_thresholds, header_threshold):
    """Gated thresholds first (V_il rising, V_ih falling, then the header's), then the stress pair."""
    gated = gated_thresholds(edge, driver_thresholds, header_threshold)
    return gated + tuple(x for x in STRESS_THRESHOLDS if x not in gated)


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
    reference: str
    model_ps: float
    ngspice_ps: float
    error_ps: float
    ratio: float
    early: bool
    sections: int


@dataclass
class Setup:
    """What every batch shares: the record, the thresholds by edge and the crossing table."""
    record: dict
    thresholds: dict
    header_threshold: float
    table: object
    methods: tuple = METHODS
    shapes: tuple = ("exp",)
    workers: int = None
    cache_dir: str = "build/cache"
    run_root: str = "build/run"
    reading: str = P2_READING


@dataclass
class Outcome:
    """Rows and counts of a run; failed maps a case to the first ladder error that stopped it."""
    cases: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    fit_errors: dict = field(default_factory=dict)
    orders: dict = field(default_factory=dict)
    noise_edges: list = field(default_factory=list)
    references: dict = field(default_factory=dict)
    ladder_seconds: float = 0.0

    def extend(self, other):
        self.cases += other.cases
        self.rows += other.rows
        self.failed.update(other.failed)
        for method, names in other.fit_errors.items():
            self.fit_errors.setdefault(method, []).extend(names)
        for method, used in other.orders.items():
            self.orders.setdefault(method, []).extend(used)
        self.noise_edges += other.noise_edges
        self.references.update(other.references)
        self.ladder_seconds += other.ladder_seconds


def first_failure(failures, name, result):
    if failed(result) and name not in failures:
        failures[name] = str(result)


def run_batch(cases, setup, log=None):
    """Ladders, then every method, for a list of unaligned cases."""
    log = log or sys.stderr
    outcome = Outcome(fit_errors={m: [] for m in setup.methods}, orders={m: [] for m in setup.methods})
    thresholds = setup.thresholds
    ladders = dict(record=setup.record, workers=setup.workers, cache_dir=setup.cache_dir, run_root=setup.run_root)
    started = time.monotonic()

    # Quiet ladders come first, because the rising one's delay turns
    # st/Delta(1) into seconds. The quiet scenario has no onsets, so every
    # shape runs in the same pool.
    quiet = [(case, "quiet", edge, thresholds[edge], shape) for case in cases for edge in EDGES
             for shape in setup.shapes]
    references = reference_delays(quiet, **ladders)
    live = []
    for case in cases:
        anchor = references[(case.name, "quiet", "rise", "exp")]
        for key, result in references.items():
            if key[0] == case.name:
                first_failure(outcome.failed, case.name, result)
        if case.name not in outcome.failed:
            live.append(aligned(case, float(anchor.delays_s[setup.header_threshold])))

    # A net whose same-direction glitch alone reaches a threshold has no delay
    # there (a functional noise failure), so that edge is counted, not scored.
    # Each input shape is classified by its own glitch.
    peaks = glitch_peaks([(case, edge, thresholds[edge], shape) for case in live for edge in EDGES
                          for shape in setup.shapes], **ladders)
    scored = {}
    for case in live:
        for edge in EDGES:
            for shape in setup.shapes:
                peak = peaks[(case.name, edge, shape)]
                first_failure(outcome.failed, case.name, peak)
                reached = set() if failed(peak) else {x for x in thresholds[edge] if peak.crosses(x, VDD, edge)}
                scored[(case.name, "quiet", edge, shape)] = thresholds[edge]
                scored[(case.name, "opposite", edge, shape)] = thresholds[edge]
                scored[(case.name, "same", edge, shape)] = tuple(x for x in thresholds[edge] if x not in reached)
                if shape == "exp":
                    outcome.noise_edges += [(case.name, edge, x, x in thresholds[edge][:2]) for x in sorted(reached)]
    live = [case for case in live if case.name not in outcome.failed]

    switching = [(case, scenario, edge, scored[(case.name, scenario, edge, shape)], shape)
                 for case in live for scenario in ("same", "opposite") for edge in EDGES for shape in setup.shapes
                 if scored[(case.name, scenario, edge, shape)]]
    references.update(reference_delays(switching, **ladders))
    for key, result in references.items():
        first_failure(outcome.failed, key[0], result)
    outcome.ladder_seconds = time.monotonic() - started
    live = [case for case in live if case.name not in outcome.failed]
    outcome.cases = live
    names = {case.name for case in live}
    outcome.references = {key: result for key, result in references.items() if key[0] in names}
    outcome.noise_edges = [edge for edge in outcome.noise_edges if edge[0] in names]

    for case in live:
        geometry = setup.record[case.geometry]
        fractions = {scenario: sorted({edge_fraction(x, edge) for edge in EDGES for shape in setup.shapes
                                       for x in scored[(case.name, scenario, edge, shape)]})
                     for scenario in SCENARIOS}
        for method in setup.methods:
            try:
                delays, used = model_delays(case, geometry, method, setup.table, fractions, setup.reading)
            except FitError as error:
                outcome.fit_errors[method].append(case.name)
                print(f"study: {method} has no delay for {case.name}: {error}", file=log)
                continue
            outcome.orders[method].extend(used)
            outcome.rows += method_rows(case, method, delays, scored, setup, references)
    return outcome


def method_rows(case, method, delays, scored, setup, references):
    rows = []
    for scenario in SCENARIOS:
        for edge in EDGES:
            for shape in setup.shapes:
                for x in scored[(case.name, scenario, edge, shape)]:
                    fraction = edge_fraction(x, edge)
                    if method in HALF_SWING_ONLY and fraction != 0.5:
                        continue
                    reference = references[(case.name, scenario, edge, shape)]
                    model_s, ngspice_s = delays[(scenario, fraction)], reference.delays_s[x]
                    rows.append(EdgeRow(case.name, case.geometry, case.length_um, scenario, edge, x,
                                        x in setup.thresholds[edge][:2], method, shape, model_s * 1e12,
                                        ngspice_s * 1e12, (model_s - ngspice_s) * 1e12,
                                        error_ratio(model_s, ngspice_s), ngspice_s < 0.0, reference.sections))
    return rows


def batches(cases, size):
    if not isinstance(size, int) or isinstance(size, bool) or size < 1:
        raise ValueError(f"batch size {size!r} must be a positive integer")
    return [cases[start:start + size] for start in range(0, len(cases), size)]


def progress_line(batch, count, done, failed_count, elapsed_s):
    return f"study: batch {batch} of {count}, {done} cases done, {failed_count} failed, {elapsed_s:.1f} s"


def run_study(cases, setup, batch_size, log=None):
    """run_batch over the cases in batches, with one progress line on log after each."""
    log = log or sys.stderr
    outcome = Outcome(fit_errors={m: [] for m in setup.methods}, orders={m: [] for m in setup.methods})
    chunks = batches(list(cases), batch_size)
    started = time.monotonic()
    done = 0
    for number, chunk in enumerate(chunks, start=1):
        outcome.extend(run_batch(chunk, setup, log))
        done += len(chunk)
        print(progress_line(number, len(chunks), done, len(outcome.failed), time.monotonic() - started),
              file=log, flush=True)
    for name, error in sorted(outcome.failed.items()):
        print(f"study: {name} failed: {error}", file=log)
    return outcome
