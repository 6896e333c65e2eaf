"""NET.sub between the net's own cells against the full ladder with the same cells, scenario by scenario."""

import math
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..cells.nldm import output_edge as sensed_edge
from ..cells.states import LINE_PINS
from ..drivers.chain import LN4, driver_output, line_admittance, scenario_wire_edges, wire_tables
from ..drivers.net import NetCase, scenario_results
from ..drivers.run import (SETTLE_TIME_CONSTANTS, STOP_DOUBLINGS, VDD, arc_sense, cell_thresholds,
                           children_cpu_s)
from ..spice.coupled import CoupledCase, line_time, run_coupled_cases
from ..spice.errors import JobError, SimulationError
from ..spice.pool import Job, run_jobs
from ..study.run import error_ratio
from .macromodel import reduce_lines, subckt_name, write_subckt
from .nets import design_rule_violation, receiver_pin_capacitance
from .spef import write_spef
from .verilog import write_verilog

EDGES = ("rise", "fall")
SWITCHING = ("quiet", "same", "opposite")
HELD_OF = {"rise": "held_high", "fall": "held_low"}


@dataclass
class PlaybackSetup:
    record: dict
    library: dict
    states: object
    thresholds: dict
    header_threshold: float
    out_dir: Path = Path("build/outputs")
    workers: int = None
    cache_dir: str = "build/cache"
    run_root: str = "build/run"


@dataclass
class PointRow:
    """One compared point: the receiver's input at a threshold (threshold_set own or header) or its output at
    50% (threshold_set output), in the run labelled run (the scenario, or lead_<ps>ps of a lead run)."""
    net: str
    cell: str
    edge: str
    scenario: str
    run: str
    threshold: float
    threshold_set: str
    sections: int
    ngspice_ps: float
    playback_ps: float
    error_ps: float
    ratio: float
    ngspice_switched_back: bool
    playback_switched_back: bool


@dataclass
class NetRow:
    net: str
    cell: str
    status: str
    total_ff: float
    max_capacitance_ff: float
    sections: int
    held_high: str
    held_low: str
    expected_high: str
    expected_low: str
    playback_held_high: str
    playback_held_low: str
    worst_ratio: float


@dataclass
class PlaybackOutcome:
    points: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    # {(net, wire edge, scenario): (ngspice, playback)} path delays, driver input to receiver output, in s
    paths: dict = field(default_factory=dict)
    # {net: sections} of every net whose ladders ran, design-rule violations included
    sections: dict = field(default_factory=dict)
    # {(net, wire edge): (ladder, playback)}, each {scenario: ScenarioResult} of that edge's deck
    results: dict = field(default_factory=dict)
    # {net: quiet rising delay of the ideal-source ladder at the header's threshold, s}, the onsets' unit
    quiet_delays: dict = field(default_factory=dict)
    # {(net, wire edge): (sections, side state, thresholds)} of every timed net's decks
    plans: dict = field(default_factory=dict)
    decks: int = 0
    decks_run: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0


def ladder_load(net):
    """The ideal-source ladder's load: the pi, or an open line end on a bare net."""
    return ("pi", *net.load[1:]) if net.pi else ("cap", 0.0)


def ideal_case(net, scenario, edge, thresholds, onsets_s=(0.0, 0.0)):
    g = net.geometry
    return CoupledCase(
        name=f"{net.name}-{scenario}-{edge}", r_ohm_per_um=g.r_ohm_per_um, c_ground_ff_per_um=g.c_ground_ff_per_um,
        c12_ff_per_um=g.c12_ff_per_um, c23_ff_per_um=g.c23_ff_per_um, c13_ff_per_um=g.c13_ff_per_um,
        length_um=net.length_um, load=ladder_load(net), victim_transition_ps=net.input_slew_ps,
        aggressor_transition_ps=(net.input_slew_ps, net.input_slew_ps), scenario=scenario, onsets_s=onsets_s,
        edge=edge, vdd=VDD, thresholds=tuple(thresholds))


def net_load(setup, net):
    return net.line_load(receiver_pin_capacitance(setup.library, net))


def victim_side(setup, net, edge):
    """The side state that our Liberty records as slowest for the wire's edge at the grid point nearest the
    victim driver's looked-up point (input slew, C_eff)."""
    arc = setup.library[net.cell].arc(net.pin)
    admittance = line_admittance(net.geometry, 2, net.length_um, net_load(setup, net))
    victim = driver_output(arc, edge, net.input_slew_ps * 1e-12, admittance, 0.0)
    return setup.states.state(net.cell, net.pin, edge, wire_tables(arc, edge)[0], victim.input_slew_s, victim.ceff_f)


def output_edge(setup, net, wire_edge):
    """The receiver output's edge for the victim wire's edge."""
    return sensed_edge(arc_sense(setup.library[net.cell].arc(net.pin)), wire_edge)


def write_net_files(setup, net, sections):
    """NET.spef, NET_x0.spef, NET_x2.spef and NET.v; the Verilog ties each side input to the state of the
    victim's rising wire."""
    out = setup.out_dir
    side = victim_side(setup, net, "rise")
    return {"spef": write_spef(net, sections, out / f"{net.name}.spef"),
            "x0": write_spef(net, sections, out / f"{net.name}_x0.spef", coupling_factor=0),
            "x2": write_spef(net, sections, out / f"{net.name}_x2.spef", coupling_factor=2),
            "v": write_verilog(net, side, out / f"{net.name}.v")}


def wire_edges(scenario, edge):
    """{line: wire edge} of the switching lines; a hold switches both aggressors away from the held level."""
    if scenario in HELD_OF.values():
        aggressor = "fall" if scenario == "held_high" else "rise"
        return {1: aggressor, 3: aggressor}
    return scenario_wire_edges(scenario, edge)


def settle_span(setup, net, edges, onsets, ideal):
    """Seconds after the victim input's 50% point by which every node has settled, by a hand estimate: each
    switching driver's Liberty delay and ten of its exponential's time constants at the line's whole
    capacitance, then ten of the lines' slowest time constants."""
    arc = setup.library[net.cell].arc(net.pin)
    load = net_load(setup, net)
    ends = []
    for line, wire_edge in edges.items():
        delays, slews = wire_tables(arc, wire_edge)
        total = float(line_admittance(net.geometry, line, net.length_um, load)[1])
        slew_in = net.input_slew_ps * 1e-12
        delay = delays.lookup(slew_in, total)[0]
        slew = slews.lookup(slew_in, total)[0]
        ends.append(onsets[line] + max(delay, 0.0) + SETTLE_TIME_CONSTANTS * slew / LN4)
    return max(ends) + SETTLE_TIME_CONSTANTS * line_time(ideal)


def net_case(setup, net, edge, sections, side, thresholds, scenario, onsets_s, name=None):
    """The NetCase of one run: onsets_s is (line 1, line 3), each aggressor input's 50% point after the
    victim's, and its stop leaves every node time to settle."""
    arc = setup.library[net.cell].arc(net.pin)
    g = net.geometry
    ideal = ideal_case(net, "quiet", edge, thresholds)
    onsets = {1: onsets_s[0], 2: 0.0, 3: onsets_s[1]}
    span = settle_span(setup, net, wire_edges(scenario, edge), onsets, ideal)
    return NetCase(
        name=name or f"{net.name}-{scenario}-{edge}", cell=net.cell, pin=net.pin, side=side, sense=arc_sense(arc),
        r_ohm_per_um=g.r_ohm_per_um, c_ground_ff_per_um=g.c_ground_ff_per_um, c12_ff_per_um=g.c12_ff_per_um,
        c23_ff_per_um=g.c23_ff_per_um, c13_ff_per_um=g.c13_ff_per_um, length_um=net.length_um, load=ladder_load(net),
        sections=sections, scenario=scenario, edge=edge, slews_ps=(net.input_slew_ps,) * 3,
        onsets_s=tuple(onsets_s), stop_s=span, thresholds=thresholds, vdd=VDD)


def net_cases(setup, net, edge, sections, side, quiet_delay_s, thresholds):
    """The NetCase of each scenario of one edge's deck: quiet, same, opposite, and the hold that a noise failure
    of this edge's polarity would show."""
    cases = []
    for scenario in SWITCHING + (HELD_OF[edge],):
        separation = net.separation.get(scenario, (0.0, 0.0))
        onsets = (separation[0] * quiet_delay_s, separation[1] * quiet_delay_s)
        if scenario.startswith("held_"):
            onsets = (0.0, 0.0)
        cases.append(net_case(setup, net, edge, sections, side, thresholds, scenario, onsets))
    return cases


def settled_scenarios(cases, interconnect=None, interconnect_kind=None, cache_dir="build/cache",
                      run_dir="build/run/main", labels=None):
    """scenario_results, with every stop doubled where a scenario had not settled, at most STOP_DOUBLINGS
    times."""
    for attempt in range(STOP_DOUBLINGS + 1):
        try:
            return scenario_results(cases, interconnect, interconnect_kind, cache_dir, run_dir, labels)
        except SimulationError as error:
            if "had not settled" not in str(error) or attempt == STOP_DOUBLINGS:
                raise
            cases = [replace(case, stop_s=2 * case.stop_s) for case in cases]
    raise AssertionError("unreachable")


def playback_interconnect(sub_path, net_name, bare):
    """NET.sub's text and the one instance that puts it between the near ends and the receivers' nodes."""
    text = Path(sub_path).read_text()
    far = "out" if bare else "far"
    return (f"{text}X{net_name} in1 in2 in3 {far}1 {far}2 {far}3 0 {subckt_name(net_name)}",
            f"NET.sub {Path(sub_path).name}")


def playback_run(cases, sub_path, net_name, bare, cache_dir="build/cache", run_dir="build/run/main", labels=None):
    interconnect, kind = playback_interconnect(sub_path, net_name, bare)
    return settled_scenarios(cases, interconnect, kind, cache_dir, run_dir, labels)


def reference_run(cases, cache_dir="build/cache", run_dir="build/run/main", labels=None):
    return settled_scenarios(cases, cache_dir=cache_dir, run_dir=run_dir, labels=labels)


def sub_header(net):
    load = (f"a {net.load[1]:g} ohm, {net.load[2]:g}/{net.load[3]:g} fF pi on each line" if net.pi
            else "no pi, each line open at its end")
    return (f"NET.sub of net {net.name}: {net.cell} on {net.length_um / 1000:g} mm of {net.geometry.geometry}, {load}",
            "Generated by dacrel/outputs/macromodel.py from layouts/rc_record.csv; do not edit.",
            "Each mode of R C is a two-port from its near end to its far node, i_near = Y v_near - H i_far and",
            "v_far = H v_near + Z i_far: H as the proximity model reduces it, Y(s)/s and Z(s) to three poles,",
            "mapped back to the lines through T. The receivers are not in it: their cells sit at the far nodes.")


def write_net_sub(setup, net):
    """NET.sub of the lines with their load; the receiver's cell, not its pin capacitance, loads the far node."""
    model = reduce_lines(net.name, net.geometry, net.length_um, net.line_load(0.0))
    path = setup.out_dir / f"{net.name}.sub"
    write_subckt(model, path, sub_header(net))
    return path


def align_and_count(nets, setup, log, leads=None):
    """({net: quiet delay in s}, {(net, edge): sections}, failures) from the ideal-source ladders: the quiet
    rising ladder at the header's threshold aligns the onsets as the study does, and each edge's deck takes the
    most sections that its scenarios' ladders settled at. An edge with lead runs (`leads`, {(net, edge): (lead in
    s, ...)}) also gets (net, edge, "leads"): the most sections of its scenarios' ladders and of the ladders of
    its lead runs."""
    header = (setup.header_threshold,)
    cases = [ideal_case(net, "quiet", "rise", header) for net in nets]
    results = run_coupled_cases(cases, workers=setup.workers, cache_dir=setup.cache_dir, run_root=setup.run_root,
                                keep_errors=True, label="playback: alignment ladders", log=log)
    delays, failed = {}, {}
    for net, result in zip(nets, results):
        if isinstance(result, JobError):
            failed[net.name] = f"alignment ladder: {result}"
        else:
            delays[net.name] = float(result.delays_s[setup.header_threshold])

    wanted = []
    for net in nets:
        if net.name not in delays:
            continue
        for edge in EDGES:
            thresholds = cell_thresholds(setup, net.cell, edge)
            for scenario in SWITCHING:
                separation = net.separation.get(scenario, (0.0, 0.0))
                onsets = tuple(value * delays[net.name] for value in separation)
                wanted.append(((net.name, edge), ideal_case(net, scenario, edge, thresholds, onsets)))
            for lead in (leads or {}).get((net.name, edge), ()):
                wanted.append(((net.name, edge, "leads"),
                               ideal_case(net, "same", edge, thresholds, (-lead, -lead))))
    results = run_coupled_cases([case for _, case in wanted], workers=setup.workers, cache_dir=setup.cache_dir,
                                run_root=setup.run_root, keep_errors=True, label="playback: section ladders", log=log)
    sections = {}
    for (key, case), result in zip(wanted, results):
        if isinstance(result, JobError):
            failed[key[0]] = f"section ladder {case.name}: {result}"
            continue
        sections[key] = max(sections.get(key, 0), result.sections)
    for key in [key for key in sections if len(key) == 3]:
        sections[key] = max(sections[key], sections.get(key[:2], 0))
    return delays, sections, failed


def deck_jobs(stem, net, cases, labels, sub, cache_dir):
    """The reference deck's job and the playback deck's, <stem>-ladder and <stem>-playback, of the same runs."""
    common = {"cases": cases, "cache_dir": cache_dir, "labels": labels}
    return [Job(f"{stem}-ladder", reference_run, common),
            Job(f"{stem}-playback", playback_run,
                {**common, "sub_path": str(sub), "net_name": net.name, "bare": not net.pi})]


def deck_pair(measured, stem):
    """(reference, playback) results of deck_jobs' two decks, or None where either failed."""
    reference, playback = measured.get(f"{stem}-ladder"), measured.get(f"{stem}-playback")
    return None if reference is None or playback is None else (reference, playback)


def lead_label(lead_s):
    return f"lead_{lead_s * 1e12:.0f}ps"


def lead_cases(setup, net, edge, sections, side, thresholds, leads):
    """(cases, labels) of one edge's lead runs: both aggressors switch in the victim's direction, their inputs'
    50% points each lead ahead of the victim input's."""
    cases = [net_case(setup, net, edge, sections, side, thresholds, "same", (-lead, -lead),
                      name=f"{net.name}-{lead_label(lead)}-{edge}") for lead in leads]
    labels = [lead_label(lead) for lead in leads]
    if len(set(labels)) != len(labels):
        raise ValueError(f"{net.name} {edge}: two leads round to the same ps, {labels}")
    return cases, labels


def run_playback(nets, setup, log=None, leads=None):
    """Every timed net of the list, reference and playback, both edges, and the lead runs of `leads`
    ({(net, wire edge): (lead in s, ...)}); design-rule violations reported."""
    log = log or sys.stderr
    outcome = PlaybackOutcome()
    started, cpu = time.monotonic(), children_cpu_s()

    delays, sections, failed = align_and_count(nets, setup, log, leads)
    outcome.failed.update(failed)
    outcome.quiet_delays.update(delays)
    # the SPEF's sections are the list's own; a lead deck's count is its own
    for key, count in sections.items():
        if len(key) == 2:
            outcome.sections[key[0]] = max(outcome.sections.get(key[0], 0), count)

    timed = []
    for net in nets:
        violates, total, limit = design_rule_violation(net, setup.library)
        if violates != (not net.timed):
            outcome.failed[net.name] = (f"the list expects {net.expect}, but its total {total * 1e15:.1f} fF "
                                        f"{'exceeds' if violates else 'lies within'} {net.cell}'s max_capacitance "
                                        f"{limit * 1e15:.1f} fF")
            continue
        if violates:
            outcome.nets.append(NetRow(net.name, net.cell, "design_rule_violation", total * 1e15, limit * 1e15, 0,
                                       "", "", net.held["high"], net.held["low"], "", "", math.nan))
            continue
        timed.append((net, total, limit))

    plans, lead_plans = [], []
    for net, total, limit in timed:
        if net.name in failed:
            continue
        sub = write_net_sub(setup, net)
        for edge in EDGES:
            thresholds = cell_thresholds(setup, net.cell, edge)
            side = victim_side(setup, net, edge)
            cases = net_cases(setup, net, edge, sections[(net.name, edge)], side, delays[net.name], thresholds)
            plans.append((net, edge, cases, sub))
            outcome.plans[(net.name, edge)] = (sections[(net.name, edge)], side, thresholds)
            if (net.name, edge) in (leads or {}):
                runs, labels = lead_cases(setup, net, edge, sections[(net.name, edge, "leads")], side, thresholds,
                                          leads[(net.name, edge)])
                lead_plans.append((net, edge, runs, labels, sub))
    unknown = set(leads or {}) - {(net.name, edge) for net, edge, *_ in plans}
    for name, edge in sorted(unknown):
        outcome.failed[f"{name}-{edge}-leads"] = ("the lead list names a net with no decks here: not a timed net "
                                                  "of the list, or its ladders failed")

    jobs = []
    for net, edge, cases, sub in plans:
        jobs += deck_jobs(f"{net.name}-{edge}", net, cases, None, sub, setup.cache_dir)
    for net, edge, cases, labels, sub in lead_plans:
        jobs += deck_jobs(f"{net.name}-{edge}-leads", net, cases, labels, sub, setup.cache_dir)
    answers = run_jobs(jobs, workers=setup.workers, run_root=setup.run_root, keep_errors=True,
                       label="playback: net decks", log=log)
    outcome.decks = len(jobs)
    measured = {}
    for job, answer in zip(jobs, answers):
        if isinstance(answer, JobError):
            outcome.failed[job.name] = str(answer)
            continue
        results, hit = answer
        outcome.decks_run += not hit
        measured[job.name] = results

    for net, total, limit in timed:
        if net.name in failed:
            continue
        collect(setup, net, total, limit, plans, lead_plans, measured, outcome)
    outcome.cpu_s = children_cpu_s() - cpu
    outcome.wall_s = time.monotonic() - started
    return outcome


def hold_class(found):
    return "fails" if found else "holds"


def compared_points(net, edge, cases, labels, reference, playback):
    """The PointRows of one deck's switching runs: the receiver's input at each of the case's thresholds, and
    its output at 50%."""
    rows = []
    for case, label in zip(cases, labels):
        if case.held:
            continue
        ours, theirs = playback[label], reference[label]
        pairs = [(ours.result.stage_s[x], theirs.result.stage_s[x], x, kind)
                 for x, kind in zip(case.thresholds, ("own", "header"))]
        pairs.append((ours.result.path_s, theirs.result.path_s, 0.5, "output"))
        for model, truth, x, kind in pairs:
            rows.append(PointRow(net.name, net.cell, edge, case.scenario, label, x, kind, case.sections,
                                 truth * 1e12, model * 1e12, (model - truth) * 1e12, error_ratio(model, truth),
                                 theirs.switched_back, ours.switched_back))
    return rows


def collect(setup, net, total, limit, plans, lead_plans, measured, outcome):
    rows = []
    held = {}
    played_held = {}
    net_sections = 0
    for plan_net, edge, cases, _ in plans:
        if plan_net is not net:
            continue
        pair = deck_pair(measured, f"{net.name}-{edge}")
        if pair is None:
            return
        reference, playback = pair
        net_sections = max(net_sections, cases[0].sections)
        outcome.results[(net.name, edge)] = (reference, playback)
        hold = HELD_OF[edge]
        held[hold] = hold_class(reference[hold].switched_back)
        played_held[hold] = hold_class(playback[hold].switched_back)
        for scenario in SWITCHING:
            outcome.paths[(net.name, edge, scenario)] = (reference[scenario].result.path_s,
                                                         playback[scenario].result.path_s)
        rows += compared_points(net, edge, cases, [case.scenario for case in cases], reference, playback)
    for plan_net, edge, cases, labels, _ in lead_plans:
        if plan_net is not net:
            continue
        pair = deck_pair(measured, f"{net.name}-{edge}-leads")
        if pair is None:
            return
        rows += compared_points(net, edge, cases, labels, *pair)
    outcome.points += rows
    outcome.nets.append(NetRow(net.name, net.cell, "timed", total * 1e15, limit * 1e15, net_sections,
                               held["held_high"], held["held_low"], net.held["high"], net.held["low"],
                               played_held["held_high"], played_held["held_low"],
                               max(row.ratio for row in rows)))


INPUT_POINTS = ("own", "header")


def figures(outcome):
    """The bench's figures. worst_error_ratio, worst_error_ps, points and class_mismatches count the receiver's
    input points; worst_output_ratio and output_points its output at 50%."""
    timed = [row for row in outcome.nets if row.status == "timed"]
    inputs = [row for row in outcome.points if row.threshold_set in INPUT_POINTS]
    outputs = [row for row in outcome.points if row.threshold_set == "output"]
    mismatches = sum(row.ngspice_switched_back != row.playback_switched_back for row in inputs)
    mismatches += sum((row.held_high != row.playback_held_high) + (row.held_low != row.playback_held_low)
                      for row in timed)
    return {
        "worst_error_ratio": max((row.ratio for row in inputs), default=math.nan),
        "worst_error_ps": max((abs(row.error_ps) for row in inputs), default=math.nan),
        "worst_output_ratio": max((row.ratio for row in outputs), default=math.nan),
        "class_mismatches": mismatches,
        "points": len(inputs),
        "output_points": len(outputs),
        "lead_runs": len({(row.net, row.edge, row.run) for row in outcome.points if row.run.startswith("lead_")}),
        "nets": len(timed),
        "design_rule_violations": sum(row.status == "design_rule_violation" for row in outcome.nets),
        "noise_failures": sum(row.held_high == "fails" or row.held_low == "fails" for row in timed),
        "noise_class_misses": sum((row.held_high != row.expected_high) + (row.held_low != row.expected_low)
                                  for row in timed),
        "failed": len(outcome.failed),
        "decks": outcome.decks,
        "decks_run": outcome.decks_run,
    }


LIBRARY = "lib/dacrel_hd__tt_025C_1v80.lib"
THRESHOLDS = "lib/thresholds_tt.csv"
STATES = "lib/states_tt.csv"


def read_setup(out_dir="build/outputs", workers=None, cache_dir="build/cache", run_root=None, library=LIBRARY,
               thresholds=THRESHOLDS, states=STATES, record_path=None):
    """The record, our Liberty, its side-state record and thresholds, and the header's delay threshold."""
    from ..cells.states import read_record, single_states
    from ..cells.tables import read_cells
    from ..drivers.chain import read_thresholds
    from ..geometry.record import load_record
    from ..kit import delay_threshold, liberty_header, liberty_path

    out_dir = Path(out_dir)
    run_root = run_root or str(out_dir / "run")
    cells = list(LINE_PINS)
    record = load_record(record_path) if record_path else load_record()
    return PlaybackSetup(
        record=record, library=read_cells(library, cells),
        states=read_record(states, single_states(cells, cache_dir=cache_dir, run_dir=f"{run_root}/main")),
        thresholds={cell: read_thresholds(thresholds, cell, LINE_PINS[cell]) for cell in cells},
        header_threshold=delay_threshold(liberty_header(liberty_path())), out_dir=out_dir, workers=workers,
        cache_dir=cache_dir, run_root=run_root)
