"""The transistor-level net: three copies of one cell drive the three lines, three more receive them."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells.kitcells import (GROUND_PORTS, SUPPLY_PORTS, cell_spec, kit_reference, model_sections, models_path,
                              netlist_path, side_levels, subckt_ports)
from ..kit import KIT, LIBRARY, KitError
from ..spice.cache import cached_run, cached_scenario_run
from ..spice.coupled import LINES, VICTIM, line_lines, loads_text, pair_lines
from ..spice.errors import SimulationError
from ..spice.ladder import FEMTO, check_thresholds, load_values, number, threshold_label
from ..spice.pool import Job, run_jobs

TEMPLATE = Path(__file__).resolve().parents[1] / "spice" / "decks" / "driver_net.sp"

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
EDGES = ("rise", "fall")
SWITCHING = ("quiet", "same", "opposite")
HELD = ("held_high", "held_low")
SCENARIOS = SWITCHING + HELD
AGGRESSORS = (1, 3)

# The Liberty's slew runs from 20 to 80%, so a ramp of that slew spans slew / 0.6.
RAMP_SPAN = 0.6
# every source starts this far in, so that no edge begins at the first time point
LEAD_S = 10e-12
STEPS_PER_STOP = 10000
RELTOL = 1e-4
SIMULATED_PAST_STOP = 1e-6
# a node read at the stop time must lie this close to its rail, as a share of the supply
FINAL_VALUE_TOLERANCE = 2e-3
RECEIVER_LOAD_FF = 5.0
# td of a path measure is set this share before the sample it names
TD_MARGIN = 2e-5


@dataclass(frozen=True)
class NetCase:
    """One net deck. Onsets and slews are of the driver inputs (lines 1 and 3, then the victim for slews);
    an onset is the time of that input's 50% point after the victim's. In a held scenario the victim's input
    holds its wire high or low and both aggressors switch away from the held level, at their onsets after
    zero (the driver study holds them at zero, together)."""
    name: str
    cell: str
    pin: str
    side: tuple
    sense: str
    r_ohm_per_um: tuple
    c_ground_ff_per_um: tuple
    c12_ff_per_um: float
    c23_ff_per_um: float
    c13_ff_per_um: float
    length_um: float
    load: tuple
    sections: int
    scenario: str
    edge: str
    slews_ps: tuple
    onsets_s: tuple
    stop_s: float
    thresholds: tuple = (0.5,)
    receiver_load_ff: float = RECEIVER_LOAD_FF
    vdd: float = 1.8
    corner: str = "tt"
    temp: float = 25.0

    def __post_init__(self):
        if not self.name:
            raise ValueError("a net case needs a name")
        cell_spec(self.cell)
        if tuple(side_levels(self.cell, self.pin, dict(self.side))) != tuple(self.side):
            raise ValueError(f"{self.name}: side {self.side!r} is not the sorted side state of {self.cell} {self.pin}")
        if self.sense not in (POSITIVE, NEGATIVE):
            raise ValueError(f"{self.name}: sense {self.sense!r} is neither {POSITIVE} nor {NEGATIVE}")
        if self.scenario not in SCENARIOS:
            raise ValueError(f"{self.name}: scenario {self.scenario!r} is not one of {SCENARIOS}")
        if self.edge not in EDGES:
            raise ValueError(f"{self.name}: edge {self.edge!r} is neither rise nor fall")
        if self.scenario in HELD and self.edge != held_wire_edge(self.scenario):
            raise ValueError(f"{self.name}: {self.scenario} holds the victim at the end of a "
                             f"{held_wire_edge(self.scenario)} wire, not a {self.edge} one")
        if not isinstance(self.sections, int) or isinstance(self.sections, bool) or self.sections < 1:
            raise ValueError(f"{self.name}: sections {self.sections!r} must be a positive integer")
        for label in ("length_um", "stop_s", "vdd", "receiver_load_ff"):
            value = getattr(self, label)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{self.name}: {label} must be positive, got {value!r}")
        if len(self.slews_ps) != 3 or any(not (math.isfinite(value) and value > 0) for value in self.slews_ps):
            raise ValueError(f"{self.name}: slews_ps must be three positive numbers, got {self.slews_ps!r}")
        if len(self.onsets_s) != 2 or any(not math.isfinite(value) for value in self.onsets_s):
            raise ValueError(f"{self.name}: onsets_s must be two finite numbers, got {self.onsets_s!r}")
        load_values(self)
        check_thresholds(self.name, self.thresholds)

    @property
    def held(self):
        return self.scenario in HELD


def held_wire_edge(scenario):
    """A victim held high rests where a rising wire ends; held low, where a falling one ends."""
    return "rise" if scenario == "held_high" else "fall"


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def input_edge(sense, wire_edge):
    """The driver input's edge that makes the wire's edge."""
    return wire_edge if sense == POSITIVE else flipped(wire_edge)


def wire_edges(case):
    """{line: wire edge} of every switching line."""
    if case.scenario == "quiet":
        return {VICTIM: case.edge}
    if case.scenario == "same":
        return {1: case.edge, VICTIM: case.edge, 3: case.edge}
    if case.scenario == "opposite":
        return {1: flipped(case.edge), VICTIM: case.edge, 3: flipped(case.edge)}
    return {1: flipped(case.edge), 3: flipped(case.edge)}


def rest_wire_level(case, line):
    """The level (0 or 1) at which a line that does not switch rests: a quiet aggressor low, a held victim
    at its held level."""
    if line == VICTIM:
        return 1 if case.edge == "rise" else 0
    return 0


def input_level(sense, wire_level):
    return wire_level if sense == POSITIVE else 1 - wire_level


def slew_of(case, line):
    return {1: case.slews_ps[0], VICTIM: case.slews_ps[1], 3: case.slews_ps[2]}[line] * 1e-12


def onset_of(case, line):
    return {1: case.onsets_s[0], VICTIM: 0.0, 3: case.onsets_s[1]}[line]


def ramp_starts(case):
    """{line: start of the input ramp, s} with the victim's 50% point at zero."""
    return {line: onset_of(case, line) - 0.5 * slew_of(case, line) / RAMP_SPAN for line in wire_edges(case)}


def time_origin(case):
    """Deck time of the victim input's 50% point."""
    return LEAD_S - min(ramp_starts(case).values())


def stop_time(case):
    return time_origin(case) + case.stop_s


def receiver_node(case, line):
    return f"far{line}" if case.load[0] == "pi" else f"out{line}"


# netlist

def instance(name, case, ports, input_node, output_node):
    spec = cell_spec(case.cell)
    levels = dict(case.side)
    nodes = []
    for port in ports:
        if port in GROUND_PORTS:
            nodes.append("0")
        elif port in SUPPLY_PORTS:
            nodes.append("vdd")
        elif port == spec.output:
            nodes.append(output_node)
        elif port == case.pin:
            nodes.append(input_node)
        elif port in levels:
            nodes.append("vdd" if levels[port] else "0")
        else:
            raise KitError(f"{case.cell} has a port {port} that is neither a pin nor a supply")
    return f"{name} {' '.join(nodes)} {LIBRARY}__{case.cell}"


def sources_text(case):
    origin = time_origin(case)
    starts = ramp_starts(case)
    edges = wire_edges(case)
    lines = []
    for line in LINES:
        if line in edges:
            first = input_level(case.sense, 0 if edges[line] == "rise" else 1) * case.vdd
            final = case.vdd - first
            start = origin + starts[line]
            end = start + slew_of(case, line) / RAMP_SPAN
            lines.append(f"Va{line} a{line} 0 PWL(0 {number(first)} {number(start)} {number(first)} "
                         f"{number(end)} {number(final)})")
        else:
            lines.append(f"Va{line} a{line} 0 DC {number(input_level(case.sense, rest_wire_level(case, line)) * case.vdd)}")
    return "\n".join(lines)


def measures_text(case):
    half = number(case.vdd / 2)
    victim = receiver_node(case, VICTIM)
    lines = []
    if case.held:
        towards = "min" if case.scenario == "held_high" else "max"
        # the receiver's output moves the other way from its input when the cell inverts
        output = towards if case.sense == POSITIVE else ("max" if towards == "min" else "min")
        lines.append(f".meas tran vrx_ext {towards} v({victim})")
        lines.append(f".meas tran vry_ext {output} v(y{VICTIM})")
        return "\n".join(lines)
    lines.append(f".meas tran tdin when v(a{VICTIM})={half} cross=last")
    for x in case.thresholds:
        label = threshold_label(x)
        level = number(x * case.vdd)
        lines.append(f".meas tran tdo_{label} when v(in{VICTIM})={level} cross=last")
        lines.append(f".meas tran trx_{label} when v({victim})={level} cross=last")
    lines.append(f".meas tran try when v(y{VICTIM})={half} cross=last")
    return "\n".join(lines)


def finals_text(case):
    stop = number(stop_time(case))
    names = [(f"vrx{line}_end", receiver_node(case, line)) for line in LINES]
    names += [(f"vry{line}_end", f"y{line}") for line in LINES]
    return "\n".join(f".meas tran {name} find v({node}) at={stop}" for name, node in names)


def cell_lines(case, kit=KIT, library=LIBRARY):
    """(models, netlist, driver lines, receiver lines) of a net deck: three drivers onto in<k>, three receivers
    at the receivers' nodes, each output loaded."""
    netlist = netlist_path(kit, library)
    models = models_path(kit)
    if case.corner not in model_sections(models):
        raise KitError(f"{models} has no section {case.corner!r}")
    ports = subckt_ports(netlist, f"{library}__{case.cell}")
    drivers = [instance(f"Xd{line}", case, ports, f"a{line}", f"in{line}") for line in LINES]
    receivers = []
    for line in LINES:
        receivers.append(instance(f"Xr{line}", case, ports, receiver_node(case, line), f"y{line}"))
        receivers.append(f"Cy{line} y{line} 0 {number(case.receiver_load_ff * FEMTO)}")
    return models, netlist, drivers, receivers


def ladder_lines(case):
    lines = []
    for line, r, c in zip(LINES, case.r_ohm_per_um, case.c_ground_ff_per_um):
        lines += line_lines(line, r, c, case.length_um, case.sections)
    return lines


def coupling_lines(case):
    lines = []
    for (first, second), value in (((1, 2), case.c12_ff_per_um), ((2, 3), case.c23_ff_per_um),
                                   ((1, 3), case.c13_ff_per_um)):
        lines += pair_lines(first, second, value, case.length_um, case.sections)
    return lines


def render_net_deck(case, kit=KIT, library=LIBRARY):
    models, netlist, drivers, receivers = cell_lines(case, kit, library)
    stop = stop_time(case)
    step = stop / STEPS_PER_STOP
    return TEMPLATE.read_text().format(
        cell=case.cell, pin=case.pin, sections=case.sections, scenario=case.scenario, edge=case.edge,
        models=kit_reference(models), netlist=kit_reference(netlist), corner=case.corner,
        temp=number(case.temp), vdd=number(case.vdd), sources=sources_text(case),
        side=" ".join(f"{name}={level}" for name, level in case.side) or "none",
        drivers="\n".join(drivers), ladder="\n".join(ladder_lines(case)), coupling="\n".join(coupling_lines(case)),
        loads=loads_text(case), receiver_load=f"{case.receiver_load_ff:g} fF", receivers="\n".join(receivers),
        steps=STEPS_PER_STOP, reltol=number(RELTOL), step=number(step), max_step=number(step),
        simulated_stop=number(stop * (1 + SIMULATED_PAST_STOP)), measures=measures_text(case),
        finals=finals_text(case))


# results

@dataclass(frozen=True)
class NetResult:
    """Times in s from the victim input's 50% point. wire_s and stage_s are by threshold (fraction of vdd):
    driver output pin to receiver input pin, and driver input at 50% to receiver input pin. path_s runs to the
    receiver's output at 50%. A held deck gives the extremes of the receiver's input and output instead."""
    wire_s: dict
    stage_s: dict
    path_s: float
    input_extreme_v: float = None
    output_extreme_v: float = None
    cached: bool = False


def noise_failure(case, result):
    """A held net fails when the glitch alone carries the receiver's output across 50%."""
    if not case.held or result.output_extreme_v is None:
        raise ValueError(f"{case.name}: only a held deck has a noise class")
    rest = final_levels(case)[f"vry{VICTIM}_end"]
    half = case.vdd / 2
    return result.output_extreme_v >= half if rest < half else result.output_extreme_v <= half


def final_levels(case):
    """{measure: level in V} that every node must end at."""
    levels = {}
    edges = wire_edges(case)
    for line in LINES:
        wire = (1 if edges[line] == "rise" else 0) if line in edges else rest_wire_level(case, line)
        output = wire if case.sense == POSITIVE else 1 - wire
        levels[f"vrx{line}_end"] = wire * case.vdd
        levels[f"vry{line}_end"] = output * case.vdd
    return levels


def read_result(case, measures):
    for name, level in final_levels(case).items():
        if abs(measures[name] - level) > FINAL_VALUE_TOLERANCE * case.vdd:
            raise SimulationError(f"{case.name}: {name} reads {measures[name]:.6g} V at the stop time, not "
                                  f"{level:.6g} V, so the net had not settled")
    if case.held:
        return NetResult({}, {}, None, measures["vrx_ext"], measures["vry_ext"])
    origin = measures["tdin"]
    expected = time_origin(case)
    if abs(origin - expected) > 2 * stop_time(case) / STEPS_PER_STOP:
        raise SimulationError(f"{case.name}: the victim's input crosses 50% at {origin:.6g} s, not at "
                              f"{expected:.6g} s")
    wire, stage = {}, {}
    for x in case.thresholds:
        label = threshold_label(x)
        wire[x] = measures[f"trx_{label}"] - measures[f"tdo_{label}"]
        stage[x] = measures[f"trx_{label}"] - origin
    return NetResult(wire, stage, measures["try"] - origin)


def net_result(case, cache_dir="build/cache", run_dir="build/run/main"):
    run = cached_run(render_net_deck(case), run_dir, cache_dir)
    return replace(read_result(case, run.measures), cached=run.hit)


def run_net_cases(cases, workers=None, cache_dir="build/cache", run_root="build/run", keep_errors=False, label=None,
                  log=None):
    jobs = [Job(case.name, net_result, {"case": case, "cache_dir": cache_dir}) for case in cases]
    return run_jobs(jobs, workers=workers, run_root=run_root, keep_errors=keep_errors, label=label, log=log)


# one deck, several scenarios

SCENARIO_TEMPLATE = Path(__file__).resolve().parents[1] / "spice" / "decks" / "net_scenarios.sp"
# fields that every scenario of one deck must share
SHARED_FIELDS = ("cell", "pin", "side", "sense", "r_ohm_per_um", "c_ground_ff_per_um", "c12_ff_per_um",
                 "c23_ff_per_um", "c13_ff_per_um", "length_um", "load", "sections", "edge", "slews_ps", "thresholds",
                 "receiver_load_ff", "vdd", "corner", "temp")


def ramp_points(case, line):
    """(time, level) points of one driver input in deck time: three of them whether it switches or rests."""
    edges = wire_edges(case)
    if line not in edges:
        level = number(input_level(case.sense, rest_wire_level(case, line)) * case.vdd)
        stop = number(stop_time(case))
        return [("0", level), (number(LEAD_S), level), (stop, level)]
    first = input_level(case.sense, 0 if edges[line] == "rise" else 1) * case.vdd
    start = time_origin(case) + ramp_starts(case)[line]
    end = start + slew_of(case, line) / RAMP_SPAN
    return [("0", number(first)), (number(start), number(first)), (number(end), number(case.vdd - first))]


def scenario_measures(case):
    """Control-language measures of one scenario, by name: what measures_text and finals_text give a deck of
    its own, and on a switching victim the receiver output's first crossing too, which differs from its last
    where the output switched back."""
    lines = [line.replace(".meas tran", "meas tran", 1) for line in measures_text(case).splitlines()]
    lines += [line.replace(".meas tran", "meas tran", 1) for line in finals_text(case).splitlines()]
    if not case.held:
        half = number(case.vdd / 2)
        lines.append(f"meas tran try_first when v(y{VICTIM})={half} cross=1")
        lines += path_measures(case)
    return lines


def path_measures(case):
    """Control-language lines that measure where the path's parts end, at 50%, on a switching victim.

    The receiver's output ends the path at its last crossing, T. The far node's crossing that belongs to T is its
    first crossing in the wire's direction after the last time before T at which it lay on the far side of 50%
    since its first crossing (none: its first crossing). So a glitch after T that the receiver ignores adds no
    wire time, a recovery before T that switched the receiver back is the crossing taken, and a receiver whose
    output crosses 50% before its input does (a negative receiver delay) still finds its input's crossing. The
    driver output's crossing is found in the same way, against the same T.
    """
    half = number(case.vdd / 2)
    direction, behind = ("rise", "lt") if case.edge == "rise" else ("fall", "gt")
    lines = []
    for name, node in (("trx_path", receiver_node(case, VICTIM)), ("tdo_path", f"in{VICTIM}")):
        first, back, start = f"{name}_first", f"{name}_back", f"{name}_td"
        # $& prints six significant digits, which can round td past the last sample before the crossing, so
        # td is set that share earlier
        lines += [f"meas tran {first} when v({node})={half} {direction}=1",
                  f"let {back} = vecmax(time * ((v({node}) {behind} {half}) & (time gt {first}) & (time lt try)))",
                  f"let {start} = {back} * {number(1 - TD_MARGIN)}",
                  f"meas tran {name} when v({node})={half} {direction}=1 td=$&{start}"]
    return lines


def measure_name(line):
    return line.split()[2].lower()


def measure_names(lines):
    """The names that a scenario's control lines measure; its let lines measure nothing."""
    return [measure_name(line) for line in lines if line.startswith("meas ")]


def ladder_interconnect(case):
    return "\n".join(ladder_lines(case) + coupling_lines(case)) + "\n" + loads_text(case)


RUN_LABEL = re.compile(r"\w+")


def run_labels(cases, labels=None):
    """The label of each case's run in a deck: its scenario, or the labels given (one a case, each a word)."""
    labels = [case.scenario for case in cases] if labels is None else list(labels)
    if len(labels) != len(cases):
        raise ValueError(f"{len(labels)} labels for {len(cases)} runs")
    for label in labels:
        if not isinstance(label, str) or not RUN_LABEL.fullmatch(label):
            raise ValueError(f"run label {label!r} is not one word of letters, digits and underscores")
    if len(set(labels)) != len(labels):
        raise ValueError(f"a scenario deck runs each label once, got {labels}")
    return labels


def render_scenario_deck(cases, interconnect=None, interconnect_kind=None, kit=KIT, library=LIBRARY, labels=None):
    """One deck that runs each case in turn, in the order given, with the models loaded once.

    The cases differ only in scenario, onsets and stop. Each run is marked with its label, the case's scenario
    unless labels are given (a deck that runs one scenario at several lags names each run). interconnect is the
    netlist text between the near ends in<k> and the receivers' nodes (far<k> behind a pi, out<k> on a bare
    line); without it the deck holds the three ladders, coupling and loads of render_net_deck.
    """
    if not cases:
        raise ValueError("a scenario deck needs at least one case")
    first = cases[0]
    for case in cases[1:]:
        for label in SHARED_FIELDS:
            if getattr(case, label) != getattr(first, label):
                raise ValueError(f"{case.name}: {label} differs from {first.name}'s, so they cannot share a deck")
    scenarios = [case.scenario for case in cases]
    labels = run_labels(cases, labels)
    models, netlist, drivers, receivers = cell_lines(first, kit, library)
    sources = [f"Va{line} a{line} 0 PWL({' '.join(f'{t} {v}' for t, v in ramp_points(first, line))})"
               for line in LINES]

    blocks = []
    for case, label in zip(cases, labels):
        stop = stop_time(case)
        step = stop / STEPS_PER_STOP
        blocks.append(f"echo \"dacrel scenario {label}\"")
        for line in LINES:
            points = " ".join(f"{t} {v}" for t, v in ramp_points(case, line))
            blocks.append(f"alter @va{line}[pwl] = [ {points} ]")
        blocks.append(f"tran {number(step)} {number(stop * (1 + SIMULATED_PAST_STOP))} 0 {number(step)}")
        blocks += scenario_measures(case)
        blocks.append("destroy all")

    return SCENARIO_TEMPLATE.read_text().format(
        cell=first.cell, pin=first.pin, edge=first.edge, scenario_names=" ".join(
            scenarios if labels == scenarios else [f"{name} ({label})" for name, label in zip(scenarios, labels)]),
        interconnect_kind=interconnect_kind or f"{first.sections} pi sections a line",
        models=kit_reference(models), netlist=kit_reference(netlist), corner=first.corner,
        temp=number(first.temp), vdd=number(first.vdd), sources="\n".join(sources),
        side=" ".join(f"{name}={level}" for name, level in first.side) or "none", drivers="\n".join(drivers),
        receiver_nodes="far<k>" if first.load[0] == "pi" else "out<k>",
        interconnect=interconnect if interconnect is not None else ladder_interconnect(first),
        receiver_load=f"{first.receiver_load_ff:g} fF", receivers="\n".join(receivers), steps=STEPS_PER_STOP,
        reltol=number(RELTOL), scenarios="\n".join(blocks))


@dataclass(frozen=True)
class ScenarioResult:
    """A scenario's NetResult, and whether the receiver's output crossed 50% more than once (a switching
    victim) or at all (a held one). parts_s is (driver, wire, receiver) of a switching victim's path at 50%,
    split at the driver output's and the far node's crossings that path_measures finds; their sum is path_s."""
    result: NetResult
    switched_back: bool
    parts_s: tuple = None


def expected_measures(cases, labels=None):
    return {label: measure_names(scenario_measures(case))
            for case, label in zip(cases, run_labels(cases, labels))}


def path_parts(case, values):
    """(driver, wire, receiver) of a switching victim's path, in s, from the crossings that path_measures finds;
    any part may be negative (a receiver whose output crosses before its input does, a far node pulled ahead
    by its neighbours)."""
    origin, driver, far, output = values["tdin"], values["tdo_path"], values["trx_path"], values["try"]
    return driver - origin, far - driver, output - far


def read_scenarios(cases, measures, labels=None):
    """{label: ScenarioResult}, each run's measures read as read_result reads a deck of its own."""
    found = {}
    for case, label in zip(cases, run_labels(cases, labels)):
        values = measures[label]
        result = read_result(case, values)
        if case.held:
            found[label] = ScenarioResult(result, noise_failure(case, result))
        else:
            found[label] = ScenarioResult(result, values["try_first"] != values["try"], path_parts(case, values))
    return found


def scenario_results(cases, interconnect=None, interconnect_kind=None, cache_dir="build/cache",
                     run_dir="build/run/main", labels=None):
    run = cached_scenario_run(render_scenario_deck(cases, interconnect, interconnect_kind, labels=labels), run_dir,
                              expected_measures(cases, labels), cache_dir)
    return read_scenarios(cases, run.measures, labels), run.hit
