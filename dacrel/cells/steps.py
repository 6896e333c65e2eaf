"""python3 -m dacrel.cells.steps: the NLDM decks' step limit against 40000 steps a stop at reltol 1e-6."""

import argparse
import csv
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from ..kit import KitError, liberty_header, liberty_path
from ..spice.errors import SpiceError
from ..spice.pool import Job, run_jobs
from .kitcells import CELLS
from .logic import sensitising_states, sense, truth_table
from .nldm import (EDGES, LOAD_RANGE, TRANSITION_RANGE, DeckSpec, NldmError, accuracy_bound, check_states,
                   deck_job, edge_results, output_edge, plan_point, render_deck)

REFERENCE_STEPS = 40000
REFERENCE_RELTOL = 1e-6
# every delay and slew must stay within this share of the accuracy bound of the reference
LIMIT = 0.05

# the axes' four corners, and the middle of the first transition axis at the smallest load, where a slow input
# meets a light load (a222oi_1 A1 cell_fall moved by 0.065 of the bound there at stop/1000), at every state
POINTS = ((TRANSITION_RANGE[0], LOAD_RANGE[0]), (TRANSITION_RANGE[0], LOAD_RANGE[1]),
          (TRANSITION_RANGE[1], LOAD_RANGE[0]), (TRANSITION_RANGE[1], LOAD_RANGE[1]),
          (3.16228e-9, LOAD_RANGE[0]))

# Between the corners the coarse step meets inputs of a few hundred picoseconds at heavy loads, where the
# corners alone missed and2_1 A by 0.17 of the bound, so these run at each arc's first state as well.
INTERIOR = tuple((transition, load) for transition in (0.1e-9, 0.3e-9, 1e-9, 3e-9) for load in (0.3e-12, 1e-12, 3e-12))


@dataclass
class StepRow:
    cell: str
    pin: str
    state: str
    input_edge: str
    output_edge: str
    transition_ps: float
    load_ff: float
    steps: float
    delay_ps: float
    reference_delay_ps: float
    delay_ratio: float
    transition_out_ps: float
    reference_transition_ps: float
    transition_ratio: float

    @property
    def worst(self):
        return max(self.delay_ratio, self.transition_ratio)


def specs(cell, pin, side, timing_sense, thresholds, input_edge, points=POINTS):
    """(the rule's deck spec, the reference's) at every point."""
    rule = tuple(plan_point(cell, pin, t, c, thresholds, input_edge) for t, c in points)
    reference = tuple(plan_point(cell, pin, t, c, thresholds, input_edge, steps_per_stop=REFERENCE_STEPS)
                      for t, c in points)
    return (DeckSpec(cell, pin, side, timing_sense, input_edge, rule),
            DeckSpec(cell, pin, side, timing_sense, input_edge, reference))


def measure(cells, corner="tt", vdd=1.8, cache_dir="build/cache", run_root="build/run/steps", workers=None,
            log=None):
    """Rows of every arc, side state, input edge and point, each with its miss of the reference over the bound."""
    thresholds = liberty_header(liberty_path())
    tables = run_jobs([Job(f"{cell} truth table", truth_table, {"cell": cell, "corner": corner,
                                                                 "cache_dir": cache_dir})
                       for cell in cells], workers, run_root, label="steps: truth tables", log=log)
    pairs = []
    for table in tables:
        for pin in table.inputs:
            states = check_states(table.cell, pin, [(state, sense(table, pin, state))
                                                    for state in sensitising_states(table, pin)])
            for index, (side, timing_sense) in enumerate(states):
                for input_edge in EDGES:
                    pairs.append(specs(table.cell, pin, side, timing_sense, thresholds, input_edge))
                    if index == 0:
                        pairs.append(specs(table.cell, pin, side, timing_sense, thresholds, input_edge, INTERIOR))

    jobs = []
    for rule, reference in pairs:
        jobs.append(Job(rule.describe() + " rule", deck_job,
                        {"deck_text": render_deck(rule, thresholds, corner, vdd), "spec": rule,
                         "cache_dir": cache_dir}))
        jobs.append(Job(rule.describe() + " reference", deck_job,
                        {"deck_text": render_deck(reference, thresholds, corner, vdd, reltol=REFERENCE_RELTOL),
                         "spec": reference, "cache_dir": cache_dir}))
    answers = run_jobs(jobs, workers, run_root, label="steps: decks", log=log)

    rows = []
    for index, (rule, reference) in enumerate(pairs):
        found = edge_results(rule, answers[2 * index][0], thresholds, vdd)
        expected = edge_results(reference, answers[2 * index + 1][0], thresholds, vdd)
        for plan, mine, theirs in zip(rule.plans, found, expected):
            rows.append(StepRow(
                rule.cell, rule.pin, " ".join(f"{name}={level}" for name, level in rule.side) or "none",
                rule.input_edge, output_edge(rule.sense, rule.input_edge), plan.transition * 1e12, plan.load * 1e15,
                plan.stop / plan.step, mine.delay * 1e12, theirs.delay * 1e12,
                abs(mine.delay - theirs.delay) / accuracy_bound(theirs.delay), mine.transition * 1e12,
                theirs.transition * 1e12, abs(mine.transition - theirs.transition) / accuracy_bound(theirs.transition)))
    return rows


def arc_table(rows):
    """Markdown: the worst row of each arc, with where it lies."""
    lines = ["| cell | pin | points | worst delay ratio | worst slew ratio | where (state, input edge, ps, fF) | "
             "steps a stop there |", "|---|---|---|---|---|---|---|"]
    arcs = {}
    for row in rows:
        arcs.setdefault((row.cell, row.pin), []).append(row)
    for (cell, pin), mine in arcs.items():
        worst = max(mine, key=lambda row: row.worst)
        lines.append(f"| {cell} | {pin} | {len(mine)} | {max(row.delay_ratio for row in mine):.4f} | "
                     f"{max(row.transition_ratio for row in mine):.4f} | {worst.state}, {worst.input_edge}, "
                     f"{worst.transition_ps:.4g}, {worst.load_ff:.4g} | {worst.steps:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.cells.steps")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corner", choices=("tt",), default="tt")
    parser.add_argument("--out", default="build/steps")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--cache-dir", default="build/cache")
    arguments = parser.parse_args(argv)
    unknown = [cell for cell in arguments.cells if cell not in CELLS]
    if unknown:
        print(f"steps: no such cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        rows = measure(arguments.cells, arguments.corner, cache_dir=arguments.cache_dir,
                       run_root=str(Path(arguments.out) / "run"), workers=arguments.workers, log=sys.stderr)
    except (SpiceError, KitError, NldmError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    names = [field.name for field in fields(StepRow)]
    with (out / "steps.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        writer.writerows([getattr(row, name) for name in names] for row in rows)
    print(arc_table(rows))
    worst = max(rows, key=lambda row: row.worst)
    print(f"steps_points = {len(rows)}")
    print(f"steps_worst_ratio = {worst.worst:.4f}")
    print(f"steps: wrote {out / 'steps.csv'}", file=sys.stderr)
    return 0 if worst.worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
