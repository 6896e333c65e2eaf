"""Timed paths: each listed net's victim path at its least and greatest alignment, in NET.sdf and in OpenSTA,
against ngspice's own extremes with the full ladder and the real aggressor drivers."""

import math
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..cells.liberty import kit_cell_name
from ..drivers.chain import ChainError, chain_delays
from ..drivers.run import broken, children_cpu_s
from ..lines.reduce import FitError
from ..spice.coupled import VICTIM
from ..spice.errors import JobError
from ..spice.pool import Job, run_jobs
from ..study.run import error_ratio
from .alignment import EXTREMES, GREATEST, LEAST, REFINE_DECKS, SCENARIO_OF, LagPoint, search
from .playback import (EDGES, LIBRARY, ideal_case, net_case, net_load, output_edge, playback_run, reference_run,
                       run_playback, settle_span, wire_edges, write_net_files)
from .sdf import EdgeTiming, VictimTiming, write_sdf
from .spef import driver, receiver
from .sta import StaError, off_axis_lookups, run_sta_paths

PATH_LIST = Path("tests/cases/outputs/paths.csv")
# the first search's step, a share of the quiet playback path
STEP_SHARE = 0.25
# the reference search's step: half the playback's final bracket, at least this share of the quiet path
REFERENCE_STEP_SHARE = 0.02
REFERENCE_REFINE_DECKS = 1
# the proximity model's seed grid, in first steps about zero
SEED_GRID = tuple(k / 2 for k in range(-8, 17))
# the off-diagonal probe's spreads, in first steps
PROBE_SPREADS = (0.5, 1.0, 2.0)
PLAYBACK, LADDER = "playback", "ladder"


class PathListError(ValueError):
    pass


def read_path_list(path=PATH_LIST):
    """Net names of the path list, in order; comments start with #."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise PathListError(f"the path list {path} cannot be read: {error}") from None
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0] != "name":
        raise PathListError(f"{path}: the first line must be the header 'name'")
    names = lines[1:]
    if not names:
        raise PathListError(f"{path} lists no net")
    if len(set(names)) != len(names):
        raise PathListError(f"{path} lists a net twice")
    return names


def select_nets(nets, names, first=None):
    """The nets of the path list, in its order, or its first `first`; a name not on the net list is an error."""
    by_name = {net.name: net for net in nets}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise PathListError(f"the path list names nets that the net list lacks: {', '.join(missing)}")
    if first is not None:
        if isinstance(first, bool) or not isinstance(first, int) or not 1 <= first <= len(names):
            raise PathListError(f"the first {first!r} nets of a list of {len(names)} cannot be taken")
        names = names[:first]
    return [by_name[name] for name in names]


# searches

@dataclass(frozen=True)
class LagPlan:
    """What a search needs to build a deck at any lag: the case at lag zero, and the settling spans of the
    victim alone and of the aggressors alone (s after the victim input's 50% point) whose larger one, the
    aggressors' shifted by the lag, is the run's stop."""
    base: object
    victim_span_s: float
    aggressor_span_s: float
    kind: str
    sub_path: str = None
    net_name: str = None
    bare: bool = False

    def case(self, lag_s, index, spread_s=0.0):
        """The case at one lag; spread_s moves line 1's onset later and line 3's earlier by that much."""
        return replace(self.base, name=f"{self.base.name}-lag{index}", onsets_s=(lag_s + spread_s, lag_s - spread_s),
                       stop_s=max(self.victim_span_s, lag_s + abs(spread_s) + self.aggressor_span_s))


def lag_plan(setup, plans, net, edge, extreme, kind, sub_path=None, coupling_scale=1.0):
    """The LagPlan of one search on one net's wire edge; plans are the playback's (sections, side, thresholds)
    by (net, edge), and coupling_scale multiplies the victim's couplings c12 and c23 in the ladder (a reference
    built off the model's own values)."""
    sections, side, thresholds = plans[(net.name, edge)]
    scenario = SCENARIO_OF[extreme]
    base = net_case(setup, net, edge, sections, side, thresholds, scenario, (0.0, 0.0),
                    name=f"{net.name}-{kind}-{extreme}-{edge}")
    if coupling_scale != 1.0:
        base = replace(base, c12_ff_per_um=base.c12_ff_per_um * coupling_scale,
                       c23_ff_per_um=base.c23_ff_per_um * coupling_scale)
    ideal = ideal_case(net, "quiet", edge, thresholds)
    edges = wire_edges(scenario, edge)
    zero = {1: 0.0, 2: 0.0, 3: 0.0}
    victim = settle_span(setup, net, {VICTIM: edges[VICTIM]}, zero, ideal)
    aggressors = settle_span(setup, net, {line: edges[line] for line in (1, 3)}, zero, ideal)
    return LagPlan(base, victim, aggressors, kind, sub_path, net.name, not net.pi)


def run_lags(plan, lags, cache_dir="build/cache", run_dir="build/run/main", spreads=None):
    """[LagPoint] of one deck that runs the plan's scenario at each lag in turn, the aggressors' onsets apart by
    twice the spread where spreads are given."""
    spreads = spreads or [0.0] * len(lags)
    cases = [plan.case(lag, index, spread) for index, (lag, spread) in enumerate(zip(lags, spreads))]
    labels = [f"lag_{index}" for index in range(len(lags))]
    if plan.kind == PLAYBACK:
        results, _ = playback_run(cases, plan.sub_path, plan.net_name, plan.bare, cache_dir, run_dir, labels)
    elif plan.kind == LADDER:
        results, _ = reference_run(cases, cache_dir, run_dir, labels)
    else:
        raise ValueError(f"a search runs a {PLAYBACK} or a {LADDER} deck, not {plan.kind!r}")
    return [LagPoint(lag, results[label].result.path_s, results[label].parts_s, results[label].switched_back)
            for lag, label in zip(lags, labels)]


def search_job(plan, extreme, seed_s, step_s, refine_decks, cache_dir="build/cache", run_dir="build/run/main"):
    return search(lambda lags: run_lags(plan, lags, cache_dir, run_dir), extreme, seed_s, step_s,
                  refine_decks=refine_decks)


def probe_job(plan, lag_s, spreads_s, cache_dir="build/cache", run_dir="build/run/main"):
    """[LagPoint] of one deck at the found lag with the two aggressors' onsets moved apart, line 1 later and
    line 3 earlier by each spread. The lines are symmetric about the victim, so the other way round gives the
    same path."""
    return run_lags(plan, [lag_s] * len(spreads_s), cache_dir, run_dir, list(spreads_s))


def model_seed(setup, net, edge, extreme, step_s, table):
    """(lag, stage delay) at which the proximity model with our Liberty's exponentials makes the victim's stage
    (driver input to the receiver's pin, at 50%) least or greatest over SEED_GRID, or (0, nan) where the model
    gives no delay at any lag of the grid."""
    arc = setup.library[net.cell].arc(net.pin)
    slews = {line: net.input_slew_ps * 1e-12 for line in (1, 2, 3)}
    found = []
    for k in SEED_GRID:
        lag = k * step_s
        try:
            chain = chain_delays(arc, net.geometry, net.length_um, net_load(setup, net), SCENARIO_OF[extreme], edge,
                                 slews, {1: lag, 2: 0.0, 3: lag}, (0.5,), table)
        except (ChainError, FitError):
            continue
        found.append((chain.stage_s[0.5], lag))
    if not found:
        return 0.0, math.nan
    value, lag = (min if extreme == LEAST else max)(found)
    return lag, value


# the run

@dataclass
class PathRow:
    """One victim edge of one net, in ps: stock OpenSTA (our Liberty and NET.spef), OpenSTA with NET.sdf and the
    x0 / x2 SPEFs, and ngspice's own least and greatest with the full ladder; status is timed, noise_failure or
    design_rule_violation."""
    net: str
    cell: str
    edge: str
    output_edge: str
    status: str
    stock_min_ps: float = math.nan
    stock_max_ps: float = math.nan
    sdf_min_ps: float = math.nan
    sdf_max_ps: float = math.nan
    ngspice_least_ps: float = math.nan
    ngspice_greatest_ps: float = math.nan
    min_error_pct: float = math.nan
    max_error_pct: float = math.nan
    playback_least_ps: float = math.nan
    playback_greatest_ps: float = math.nan
    playback_least_lag_ps: float = math.nan
    playback_greatest_lag_ps: float = math.nan
    ngspice_least_lag_ps: float = math.nan
    ngspice_greatest_lag_ps: float = math.nan
    wire_least_ps: float = math.nan
    wire_greatest_ps: float = math.nan
    model_least_stage_ps: float = math.nan
    model_greatest_stage_ps: float = math.nan
    playback_least_stage_ps: float = math.nan
    playback_greatest_stage_ps: float = math.nan
    typ_ps: float = math.nan
    decks: int = 0
    undecided: str = ""
    # how far the off-diagonal probes went past each playback extreme, in ps (negative: none did)
    least_probe_excess_ps: float = math.nan
    greatest_probe_excess_ps: float = math.nan


@dataclass
class PathsOutcome:
    rows: list = field(default_factory=list)
    searches: dict = field(default_factory=dict)
    # {(net, edge, extreme): [LagPoint]} of the playback at its extreme's lag with the onsets moved apart
    probes: dict = field(default_factory=dict)
    # {(net, edge, extreme): (lag, stage delay)} of the proximity model, each search's seed
    seeds: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)
    off_axis: list = field(default_factory=list)
    noise_failures: list = field(default_factory=list)
    playback: object = None
    cpu_s: float = 0.0
    wall_s: float = 0.0


def broken_edges(row):
    """Wire edges left without a triple by the net's noise failures: a hold that fails breaks the greatest of one
    edge and the least of the other, and a triple needs both."""
    found = set()
    for hold, held in (("high", row.held_high), ("low", row.held_low)):
        if held == "fails":
            found |= {edge for _, edge in broken(hold)}
    return found


def run_batch(specs, setup, log, label):
    """{key: answer or JobError} of every spec (key, function, arguments), run side by side."""
    jobs = [Job("-".join(str(part) for part in key), function, dict(arguments, cache_dir=setup.cache_dir))
            for key, function, arguments in specs]
    answers = run_jobs(jobs, workers=setup.workers, run_root=setup.run_root, keep_errors=True, label=label, log=log)
    return {spec[0]: answer for spec, answer in zip(specs, answers)}


def search_spec(key, plan, extreme, seed, step, refine):
    return key, search_job, {"plan": plan, "extreme": extreme, "seed_s": seed, "step_s": step,
                             "refine_decks": refine}


def timing_of(setup, net, edges):
    return VictimTiming(net.name, kit_cell_name(net.cell), kit_cell_name(net.cell), driver(VICTIM),
                        receiver(VICTIM), (net.pin, net.output), (net.pin, net.output),
                        output_edge(setup, net, "rise") == "fall", edges)


def run_paths(nets, setup, table, log=None):
    """Every net of the list: the playback's decks, the searches, NET.sdf and the OpenSTA runs."""
    log = log or sys.stderr
    outcome = PathsOutcome()
    started, cpu = time.monotonic(), children_cpu_s()
    played = run_playback(nets, setup, log)
    outcome.playback = played
    outcome.failed.update(played.failed)
    status = {row.net: row for row in played.nets}

    # the playback's searches, seeded by the proximity model
    timed, specs = [], []
    for net in nets:
        row = status.get(net.name)
        if row is None or net.name in played.failed:
            continue
        if row.status != "timed":
            for edge in EDGES:
                outcome.rows.append(PathRow(net.name, net.cell, edge, output_edge(setup, net, edge), row.status))
            continue
        breaks = broken_edges(row)
        if breaks:
            outcome.noise_failures.append(net.name)
        timed.append((net, breaks))
        sub = str(setup.out_dir / f"{net.name}.sub")
        for edge in EDGES:
            if edge in breaks:
                continue
            quiet = played.results[(net.name, edge)][1]["quiet"].result.path_s
            step = STEP_SHARE * quiet
            for extreme in EXTREMES:
                outcome.seeds[(net.name, edge, extreme)] = model_seed(setup, net, edge, extreme, step, table)
                plan = lag_plan(setup, played.plans, net, edge, extreme, PLAYBACK, sub)
                specs.append((net, edge, extreme, plan, step))
    outcome.searches.update(run_batch(
        [search_spec((net.name, edge, extreme, PLAYBACK), plan, extreme, outcome.seeds[(net.name, edge, extreme)][0],
                     step, REFINE_DECKS) for net, edge, extreme, plan, step in specs],
        setup, log, "paths: playback searches"))

    # ngspice's own searches, from the playback's extremes, and the playback's off-diagonal probes
    batch = []
    for net, edge, extreme, plan, step in specs:
        found = outcome.searches[(net.name, edge, extreme, PLAYBACK)]
        if isinstance(found, JobError):
            continue
        quiet = played.results[(net.name, edge)][1]["quiet"].result.path_s
        width = (found.bracket[1] - found.bracket[0]) if found.decided else step
        batch.append(search_spec((net.name, edge, extreme, LADDER),
                                 lag_plan(setup, played.plans, net, edge, extreme, LADDER), extreme, found.best.lag_s,
                                 max(width / 2, REFERENCE_STEP_SHARE * quiet), REFERENCE_REFINE_DECKS))
        batch.append(((net.name, edge, extreme, "probe"), probe_job,
                      {"plan": plan, "lag_s": found.best.lag_s, "spreads_s": [k * step for k in PROBE_SPREADS]}))
    for key, answer in run_batch(batch, setup, log, "paths: ngspice searches and off-diagonal probes").items():
        if key[3] == "probe":
            outcome.probes[key[:3]] = answer
        else:
            outcome.searches[key] = answer
    for key, answer in list(outcome.searches.items()) + list(outcome.probes.items()):
        if isinstance(answer, JobError):
            outcome.failed["-".join(key)] = str(answer)

    for net, breaks in timed:
        time_net(setup, net, breaks, played, outcome)
    outcome.cpu_s = children_cpu_s() - cpu
    outcome.wall_s = time.monotonic() - started
    return outcome


def time_net(setup, net, breaks, played, outcome):
    """NET.sdf, the SPEFs and NET.v of one timed net, OpenSTA stock and with our SDF, and its PathRows."""
    edges, rows = {}, {}
    for edge in EDGES:
        row = PathRow(net.name, net.cell, edge, output_edge(setup, net, edge),
                      "noise_failure" if edge in breaks else "timed")
        rows[edge] = row
        if edge in breaks:
            edges[edge] = None
            continue
        found = {(extreme, kind): outcome.searches.get((net.name, edge, extreme, kind))
                 for extreme in EXTREMES for kind in (PLAYBACK, LADDER)}
        if any(value is None or isinstance(value, JobError) for value in found.values()):
            edges[edge] = None
            row.status = "failed"
            continue
        undecided = [f"{kind} {extreme}" for (extreme, kind), value in found.items() if not value.decided]
        row.undecided = ", ".join(undecided)
        row.decks = sum(value.decks for value in found.values())
        quiet = played.results[(net.name, edge)][1]["quiet"]
        least, greatest = found[(LEAST, PLAYBACK)], found[(GREATEST, PLAYBACK)]
        edges[edge] = EdgeTiming((least.best.parts_s, greatest.best.parts_s), quiet.parts_s)
        row.typ_ps = quiet.result.path_s * 1e12
        row.playback_least_ps, row.playback_greatest_ps = least.best.path_s * 1e12, greatest.best.path_s * 1e12
        row.playback_least_lag_ps, row.playback_greatest_lag_ps = least.best.lag_s * 1e12, greatest.best.lag_s * 1e12
        row.ngspice_least_ps = found[(LEAST, LADDER)].best.path_s * 1e12
        row.ngspice_greatest_ps = found[(GREATEST, LADDER)].best.path_s * 1e12
        row.ngspice_least_lag_ps = found[(LEAST, LADDER)].best.lag_s * 1e12
        row.ngspice_greatest_lag_ps = found[(GREATEST, LADDER)].best.lag_s * 1e12
        row.wire_least_ps = min(point.parts_s[1] for point in least.points) * 1e12
        row.wire_greatest_ps = max(point.parts_s[1] for point in greatest.points) * 1e12
        row.playback_least_stage_ps = sum(least.best.parts_s[:2]) * 1e12
        row.playback_greatest_stage_ps = sum(greatest.best.parts_s[:2]) * 1e12
        row.model_least_stage_ps = outcome.seeds[(net.name, edge, LEAST)][1] * 1e12
        row.model_greatest_stage_ps = outcome.seeds[(net.name, edge, GREATEST)][1] * 1e12
        for extreme, label in ((LEAST, "least"), (GREATEST, "greatest")):
            probes = outcome.probes.get((net.name, edge, extreme))
            if isinstance(probes, list) and probes:
                best = found[(extreme, PLAYBACK)].best
                sign = -1.0 if extreme == LEAST else 1.0
                excess = max(sign * (probe.path_s - best.path_s) for probe in probes)
                setattr(row, f"{label}_probe_excess_ps", excess * 1e12)

    out = setup.out_dir
    files = dict(write_net_files(setup, net, played.sections[net.name]), sdf=None)
    sdf = out / f"{net.name}.sdf"
    sdf.unlink(missing_ok=True)
    if any(edges.values()):
        files["sdf"] = write_sdf(timing_of(setup, net, edges), sdf)
    folder = out / "sta" / net.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        stock = run_sta_paths(LIBRARY, files["v"], files["spef"], net.name, folder, net.input_slew_ps)
        ours = run_sta_paths(LIBRARY, files["v"], None, net.name, folder, net.input_slew_ps, min_spef=files["x0"],
                             max_spef=files["x2"], sdf=files["sdf"])
        cells = {driver(VICTIM): (net.cell, net.pin, net.output), receiver(VICTIM): (net.cell, net.pin, net.output)}
        outcome.off_axis += [f"{net.name}: {text}" for text in off_axis_lookups(ours, VICTIM, cells, setup.library)]
    except StaError as error:
        outcome.failed[f"{net.name} sta"] = str(error)
        return
    for edge, row in rows.items():
        key = (VICTIM, row.output_edge)
        row.stock_min_ps, row.stock_max_ps = (value * 1e12 for value in stock.delays_s[key])
        row.sdf_min_ps, row.sdf_max_ps = (value * 1e12 for value in ours.delays_s[key])
        if row.status == "timed":
            row.min_error_pct = 100 * abs(row.sdf_min_ps - row.ngspice_least_ps) / abs(row.ngspice_least_ps)
            row.max_error_pct = 100 * abs(row.sdf_max_ps - row.ngspice_greatest_ps) / abs(row.ngspice_greatest_ps)
        outcome.rows.append(row)


def figures(outcome):
    timed = [row for row in outcome.rows if row.status == "timed"]
    errors = [value for row in timed for value in (row.min_error_pct, row.max_error_pct)]
    searches = [value for value in outcome.searches.values() if not isinstance(value, JobError)]
    probed = [(row.least_probe_excess_ps, row.playback_least_ps) for row in timed]
    probed += [(row.greatest_probe_excess_ps, row.playback_greatest_ps) for row in timed]
    probed = [(value, path) for value, path in probed if value == value]
    excesses = [value for value, _ in probed]
    return {
        "worst_error_pct": max(errors) if errors else math.nan,
        "undecided": sum(not value.decided for value in searches),
        "noise_failures": len(outcome.noise_failures),
        "paths": len(timed),
        "off_axis_lookups": len(outcome.off_axis),
        "searches": len(searches),
        "decks": sum(value.decks for value in searches),
        "lags": sum(len(value.points) for value in searches),
        "off_diagonal_excess_ps": max(excesses) if excesses else math.nan,
        "off_diagonal_beyond_bound": sum(value > 0 and error_ratio((path + value) * 1e-12, path * 1e-12) > 1
                                         for value, path in probed),
        "design_rule_violations": len({row.net for row in outcome.rows if row.status == "design_rule_violation"}),
        "failed": len(outcome.failed),
    }
