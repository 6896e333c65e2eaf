"""Model time against ladder time on the same cases, measured in the same run."""

import statistics
import time
from dataclasses import dataclass

from ..lines.quiet import edge_fraction
from ..spice.coupled import render_coupled_deck
from ..spice.ngspice import run_deck
from ..spice.pool import Job, run_jobs
from .methods import model_delays
from .references import coupled_case

# The benchmark edge is each case's quiet rising victim at its scored thresholds.
SCENARIO, EDGE, SHAPE = "quiet", "rise", "exp"


@dataclass(frozen=True)
class Speed:
    cases: int
    model_s: float
    settled_ladder_s: float
    doubling_s: float
    decks: int

    @property
    def settled_ratio(self):
        return self.settled_ladder_s / self.model_s

    @property
    def doubling_ratio(self):
        return self.doubling_s / self.model_s


def timed_deck(deck_text, run_dir):
    """Wall time of one ngspice run of the deck, never read from or written to the cache."""
    clock = time.perf_counter()
    run_deck(deck_text, run_dir)
    return time.perf_counter() - clock


def model_time(case, setup, method="proximity"):
    fractions = {SCENARIO: sorted({edge_fraction(x, EDGE) for x in setup.thresholds[EDGE]})}
    clock = time.perf_counter()
    model_delays(case, setup.record[case.geometry], method, setup.table, fractions, setup.reading)
    return time.perf_counter() - clock


def measure_speed(outcome, setup):
    """Per case, the proximity model against its settled ladder and against the whole doubling, as means."""
    if not outcome.cases:
        raise ValueError("no case ran, so there is nothing to time")
    jobs = []
    owners = []
    for case in outcome.cases:
        result = outcome.references[(case.name, SCENARIO, EDGE, SHAPE)]
        deck_case = coupled_case(case, setup.record[case.geometry], SCENARIO, EDGE, setup.thresholds[EDGE], SHAPE)
        for sections in sorted(result.history):
            jobs.append(Job(f"{deck_case.name}-N{sections}", timed_deck,
                            {"deck_text": render_coupled_deck(deck_case, sections)}))
            owners.append((case.name, sections == result.sections))
    seconds = run_jobs(jobs, workers=setup.workers, run_root=setup.run_root)

    settled = {}
    doubling = {}
    for (name, last), value in zip(owners, seconds):
        doubling[name] = doubling.get(name, 0.0) + value
        if last:
            settled[name] = value

    # one evaluation a case, after the crossing table is built
    model = {case.name: model_time(case, setup) for case in outcome.cases}
    names = [case.name for case in outcome.cases]
    return Speed(cases=len(names),
                 model_s=statistics.fmean(model[name] for name in names),
                 settled_ladder_s=statistics.fmean(settled[name] for name in names),
                 doubling_s=statistics.fmean(doubling[name] for name in names),
                 decks=len(jobs))
