"""The driver study: the six cells on the sample's nets, the model chain against the transistor-level net."""

import math
import resource
import sys
import time
from dataclasses import dataclass, field, replace

from ..cells.states import LINE_PINS
from ..lines.moments import line_moments
from ..lines.proximity import far_node_moments
from ..lines.quiet import FARAD_PER_FF_PER_UM, METRE_PER_UM, OHM_PER_UM
from ..lines.reduce import FitError
from ..spice.coupled import line_time, run_coupled_cases
from ..spice.errors import JobError, SimulationError
from ..spice.pool import Job, run_jobs
from ..study.cases import aligned
from ..study.references import coupled_case
from ..study.run import error_ratio
from .chain import (LN4, chain_delays, driver_output, held_glitch, line_admittance, line_load,
                    scenario_wire_edges, wire_tables)
from .net import NEGATIVE, POSITIVE, NetCase, net_result, noise_failure

SCENARIOS = ("quiet", "same", "opposite")
EDGES = ("rise", "fall")
HOLDS = ("high", "low")
SAMPLE_COUNT = 6
# a net deck that has not settled by its stop runs again with the stop doubled, at most this many times
STOP_DOUBLINGS = 2
SETTLE_TIME_CONSTANTS = 10.0
VDD = 1.8


@dataclass
class DriverSetup:
    record: dict
    library: dict
    kit: dict
    states: object
    thresholds: dict
    header_threshold: float
    table: object
    workers: int = None
    cache_dir: str = "build/cache"
    run_root: str = "build/run"


@dataclass
class DelayRow:
    cell: str
    case: str
    geometry: str
    length_um: float
    scenario: str
    edge: str
    threshold: float
    threshold_set: str
    side: str
    sections: int
    ceff_ff: float
    total_ff: float
    ngspice_wire_ps: float
    ngspice_stage_ps: float
    chain_wire_ps: float
    chain_stage_ps: float
    wire_error_ps: float
    stage_error_ps: float
    wire_ratio: float
    stage_ratio: float
    noise_broken: bool
    on_axes: bool
    past_transition_axis: bool
    chain_error: str


@dataclass
class NoiseRow:
    cell: str
    case: str
    hold: str
    sections: int
    far_v: float
    receiver_v: float
    fails: bool
    chain_far_v: float
    chain_fails: bool
    chain_error: str


@dataclass
class PracticeRow:
    cell: str
    case: str
    edge: str
    total_ff: float
    kit_delay_ps: float
    elmore_ps: float
    practice_ps: float
    ngspice_ps: float
    practice_error_ps: float
    chain_ps: float
    chain_error_ps: float
    extrapolated: bool


@dataclass
class DriverOutcome:
    delays: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    practice: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    decks: int = 0
    decks_run: int = 0
    ladders: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0


def held_edge(hold):
    return "rise" if hold == "high" else "fall"


def broken(hold):
    """(scenario, wire edge) pairs that a noise failure held high or low leaves without a delay: held high, the
    rising wire's greatest delay (opposite) and the falling wire's least (same); held low, the reverse."""
    if hold == "high":
        return {("opposite", "rise"), ("same", "fall")}
    if hold == "low":
        return {("opposite", "fall"), ("same", "rise")}
    raise ValueError(f"hold {hold!r} is neither high nor low")


def cell_thresholds(setup, cell, edge):
    """(the cell's own threshold for the wire's edge, the header's), as fractions of vdd."""
    found = setup.thresholds[cell]
    own = round((found.v_il if edge == "rise" else found.v_ih) / VDD, 6)
    return (own, setup.header_threshold)


def slews_by_line(case):
    return {1: case.aggressor_transition_ps[0] * 1e-12, 2: case.victim_transition_ps * 1e-12,
            3: case.aggressor_transition_ps[1] * 1e-12}


def onsets_by_line(case):
    return {1: case.onsets_s[0], 2: 0.0, 3: case.onsets_s[1]}


def pin_capacitance(library, cell, edge):
    rise, fall = library[cell].capacitances[LINE_PINS[cell]]
    return rise if edge == "rise" else fall


def net_load(setup, cell, case, edge):
    return line_load(case.load_ohm, case.near_load_ff, case.far_load_ff, pin_capacitance(setup.library, cell, edge))


def arc_sense(arc):
    if arc.timing_sense not in (POSITIVE, NEGATIVE):
        raise ValueError(f"a line pin's arc must be unate, got {arc.timing_sense}")
    return arc.timing_sense


def side_text(side):
    return " ".join(f"{name}={level}" for name, level in side) or "none"


def settle_span(setup, cell, case, ladder_case, edges, slews, onsets, edge):
    """Seconds after the victim input's 50% point by which every net node has settled, by a hand estimate: each
    switching driver's Liberty delay and ten of its exponential's time constants at the line's whole
    capacitance, then ten of the lines' slowest time constants."""
    arc = setup.library[cell].arc(LINE_PINS[cell])
    geometry = setup.record[case.geometry]
    load = net_load(setup, cell, case, edge)
    ends = []
    for line, wire_edge in edges.items():
        delays, slew_table = wire_tables(arc, wire_edge)
        total = float(line_admittance(geometry, line, case.length_um, load)[1])
        delay = delays.lookup(slews[line], total)[0]
        slew = slew_table.lookup(slews[line], total)[0]
        ends.append(onsets[line] + max(delay, 0.0) + SETTLE_TIME_CONSTANTS * slew / LN4)
    return max(ends) + SETTLE_TIME_CONSTANTS * line_time(ladder_case)


def settled_net_result(case, cache_dir="build/cache", run_dir="build/run/main"):
    """net_result, with the stop doubled where the net had not settled, at most STOP_DOUBLINGS times."""
    for attempt in range(STOP_DOUBLINGS + 1):
        try:
            return net_result(case, cache_dir, run_dir)
        except SimulationError as error:
            if "had not settled" not in str(error) or attempt == STOP_DOUBLINGS:
                raise
            case = replace(case, stop_s=2 * case.stop_s)
    raise AssertionError("unreachable")


def victim_side(setup, cell, case, edge):
    """(the victim driver's DriverOutput, the side state): the state that our Liberty records as slowest for the
    wire's edge at the grid point nearest the victim driver's looked-up point (input slew, C_eff)."""
    pin = LINE_PINS[cell]
    arc = setup.library[cell].arc(pin)
    geometry = setup.record[case.geometry]
    load = net_load(setup, cell, case, edge)
    victim = driver_output(arc, edge, slews_by_line(case)[2], line_admittance(geometry, 2, case.length_um, load), 0.0)
    table = wire_tables(arc, edge)[0]
    return victim, setup.states.state(cell, pin, edge, table, victim.input_slew_s, victim.ceff_f)


def net_case(setup, cell, case, scenario, edge, sections, side, thresholds, ladder_case):
    pin = LINE_PINS[cell]
    arc = setup.library[cell].arc(pin)
    geometry = setup.record[case.geometry]
    slews, onsets = slews_by_line(case), onsets_by_line(case)
    if scenario.startswith("held_"):
        aggressor = "fall" if scenario == "held_high" else "rise"
        edges = {1: aggressor, 3: aggressor}
        onsets = {1: 0.0, 2: 0.0, 3: 0.0}
    else:
        edges = scenario_wire_edges(scenario, edge)
    span = settle_span(setup, cell, case, ladder_case, edges, slews, onsets, edge)
    return NetCase(
        name=f"{cell}-{case.name}-{scenario}-{edge}", cell=cell, pin=pin, side=side, sense=arc_sense(arc),
        r_ohm_per_um=geometry.r_ohm_per_um, c_ground_ff_per_um=geometry.c_ground_ff_per_um,
        c12_ff_per_um=geometry.c12_ff_per_um, c23_ff_per_um=geometry.c23_ff_per_um,
        c13_ff_per_um=geometry.c13_ff_per_um, length_um=case.length_um,
        load=("pi", case.load_ohm, case.near_load_ff, case.far_load_ff), sections=sections, scenario=scenario,
        edge=edge, slews_ps=(slews[1] * 1e12, slews[2] * 1e12, slews[3] * 1e12),
        onsets_s=(0.0, 0.0) if scenario.startswith("held_") else (onsets[1], onsets[3]),
        stop_s=span, thresholds=thresholds, vdd=VDD)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def align(cases, setup, log):
    """The cases with onsets in seconds, from the ideal-source quiet rising ladder's delay at the header's
    threshold, as the study aligns them."""
    ladders = [coupled_case(case, setup.record[case.geometry], "quiet", "rise", (setup.header_threshold,))
               for case in cases]
    results = run_coupled_cases(ladders, workers=setup.workers, cache_dir=setup.cache_dir,
                                run_root=setup.run_root, keep_errors=True, label="drivers: alignment ladders",
                                log=log)
    found, failed = [], {}
    for case, result in zip(cases, results):
        if isinstance(result, JobError):
            failed[case.name] = f"alignment ladder: {result}"
        else:
            found.append(aligned(case, float(result.delays_s[setup.header_threshold])))
    return found, failed


def run_drivers(cases, cells, setup, log=None):
    """Every cell on every case: quiet, same and opposite, both wire edges, and the held decks."""
    log = log or sys.stderr
    outcome = DriverOutcome()
    started, cpu = time.monotonic(), children_cpu_s()
    live, outcome.failed = align(list(cases), setup, log)

    # ideal-source ladders of the same case give each net deck its section count
    wanted = {}
    for cell in cells:
        for case in live:
            for scenario in SCENARIOS:
                for edge in EDGES:
                    key = (case.name, scenario, edge, cell_thresholds(setup, cell, edge))
                    wanted[key] = coupled_case(case, setup.record[case.geometry], scenario, edge, key[3])
    keys = list(wanted)
    results = run_coupled_cases([wanted[key] for key in keys], workers=setup.workers, cache_dir=setup.cache_dir,
                                run_root=setup.run_root, keep_errors=True, label="drivers: section ladders",
                                log=log)
    ladders = dict(zip(keys, results))
    outcome.ladders = len(keys) + len(cases)

    plans = []
    for cell in cells:
        for case in live:
            for scenario in SCENARIOS + ("held_high", "held_low"):
                for edge in EDGES:
                    if scenario.startswith("held_") and edge != ("rise" if scenario == "held_high" else "fall"):
                        continue
                    thresholds = cell_thresholds(setup, cell, edge)
                    source = "quiet" if scenario.startswith("held_") else scenario
                    key = (case.name, source, edge, thresholds)
                    ladder = ladders[key]
                    name = f"{cell}-{case.name}-{scenario}-{edge}"
                    if isinstance(ladder, JobError):
                        outcome.failed[name] = f"section ladder: {ladder}"
                        continue
                    try:
                        victim, side = victim_side(setup, cell, case, edge)
                    except (FitError, ValueError) as error:
                        outcome.failed[name] = f"side state: {error}"
                        continue
                    deck = net_case(setup, cell, case, scenario, edge, ladder.sections, side, thresholds,
                                    wanted[key])
                    plans.append((cell, case, scenario, edge, thresholds, deck, victim))

    jobs = [Job(deck.name, settled_net_result, {"case": deck, "cache_dir": setup.cache_dir})
            for *_, deck, _ in plans]
    answers = run_jobs(jobs, workers=setup.workers, run_root=setup.run_root, keep_errors=True,
                       label="drivers: net decks", log=log)
    outcome.decks = len(jobs)
    measured = {}
    for (cell, case, scenario, edge, thresholds, deck, victim), answer in zip(plans, answers):
        if isinstance(answer, JobError):
            outcome.failed[deck.name] = str(answer)
            continue
        outcome.decks_run += not answer.cached
        measured[(cell, case.name, scenario, edge)] = (deck, answer, victim)

    for cell in cells:
        for case in live:
            collect(setup, cell, case, measured, outcome)
    outcome.cpu_s = children_cpu_s() - cpu
    outcome.wall_s = time.monotonic() - started
    return outcome


def collect(setup, cell, case, measured, outcome):
    pin = LINE_PINS[cell]
    arc = setup.library[cell].arc(pin)
    geometry = setup.record[case.geometry]
    thresholds_of = setup.thresholds[cell]
    breaks = set()
    for hold in HOLDS:
        key = (cell, case.name, f"held_{hold}", held_edge(hold))
        if key not in measured:
            continue
        deck, result, _ = measured[key]
        fails = noise_failure(deck, result)
        if fails:
            breaks |= broken(hold)
        chain_v, chain_fails, chain_error = math.nan, False, ""
        try:
            extreme, _ = held_glitch(arc, geometry, case.length_um, net_load(setup, cell, case, held_edge(hold)),
                                     hold, slews_by_line(case))
            chain_v = extreme * VDD
            chain_fails = chain_v <= thresholds_of.v_ih if hold == "high" else chain_v >= thresholds_of.v_il
        except FitError as error:
            chain_error = str(error)
        outcome.noise.append(NoiseRow(cell, case.name, hold, deck.sections, result.input_extreme_v,
                                      result.output_extreme_v, fails, chain_v, chain_fails, chain_error))

    for scenario in SCENARIOS:
        for edge in EDGES:
            key = (cell, case.name, scenario, edge)
            if key not in measured:
                continue
            deck, result, victim = measured[key]
            load = net_load(setup, cell, case, edge)
            chain, chain_error = None, ""
            try:
                chain = chain_delays(arc, geometry, case.length_um, load, scenario, edge, slews_by_line(case),
                                     onsets_by_line(case), deck.thresholds, setup.table)
            except FitError as error:
                chain_error = str(error)
            drivers = chain.drivers.values() if chain else ()
            for x, label in zip(deck.thresholds, ("own", "header")):
                wire, stage = result.wire_s[x], result.stage_s[x]
                model_wire = chain.wire_s[x] if chain else math.nan
                model_stage = chain.stage_s[x] if chain else math.nan
                outcome.delays.append(DelayRow(
                    cell, case.name, case.geometry, case.length_um, scenario, edge, x, label, side_text(deck.side),
                    deck.sections, victim.ceff_f * 1e15, victim.total_f * 1e15, wire * 1e12, stage * 1e12,
                    model_wire * 1e12, model_stage * 1e12, (model_wire - wire) * 1e12, (model_stage - stage) * 1e12,
                    error_ratio(model_wire, wire) if chain else math.nan,
                    error_ratio(model_stage, stage) if chain else math.nan,
                    (scenario, edge) in breaks, all(driver.on_axes for driver in drivers),
                    any(driver.past_transition_axis for driver in drivers), chain_error))
            if scenario == "quiet":
                outcome.practice.append(practice_row(setup, cell, case, edge, result, chain))


def elmore_to_far_node(geometry, length_um, load):
    moments = line_moments(geometry.r_ohm_per_um[1] * OHM_PER_UM,
                           geometry.victim_grounded_ff_per_um * FARAD_PER_FF_PER_UM, length_um * METRE_PER_UM,
                           load, count=2)
    return -float(far_node_moments(moments, load)[1])


def practice_row(setup, cell, case, edge, result, chain):
    """The interconnect-free practice on a quiet net: the kit's cell delay at the net's total capacitance plus
    the line's Elmore delay to the receiver's pin, against the transistor-level stage delay at the header's
    threshold. The kit's table is read here and written nowhere."""
    pin = LINE_PINS[cell]
    geometry = setup.record[case.geometry]
    kit_pin = setup.kit[cell].capacitances[pin][0 if edge == "rise" else 1]
    load = line_load(case.load_ohm, case.near_load_ff, case.far_load_ff, kit_pin)
    total = float(line_admittance(geometry, 2, case.length_um, load)[1])
    table = setup.kit[cell].arc(pin).tables["cell_rise" if edge == "rise" else "cell_fall"]
    kit_delay, on_axes = table.lookup(case.victim_transition_ps * 1e-12, total)
    elmore = elmore_to_far_node(geometry, case.length_um, load)
    x = setup.header_threshold
    ngspice = result.stage_s[x]
    chain_s = chain.stage_s[x] if chain else math.nan
    return PracticeRow(cell, case.name, edge, total * 1e15, kit_delay * 1e12, elmore * 1e12,
                       (kit_delay + elmore) * 1e12, ngspice * 1e12, (kit_delay + elmore - ngspice) * 1e12,
                       chain_s * 1e12, (chain_s - ngspice) * 1e12, not on_axes)
