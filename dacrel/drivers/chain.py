"""The model chain on a net: Liberty driver at its effective capacitance, proximity model to the receiver's pin.

Nothing here reads an ngspice waveform. Each driver's output is an exponential whose delay and 20 to 80% slew
come from our Liberty at the line's effective capacitance; the proximity model carries the three exponentials
to the pi load's far node, where the receiver's pin sits.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..lines.coupled import VICTIM
from ..lines.delay import quiet_crossing
from ..lines.moments import CapacitorLoad, PiLoad, input_admittance_moments, line_moments
from ..lines.proximity import CoupledWaveform, Edge, far_node_moments, proximity_model
from ..lines.quiet import FARAD_PER_FF_PER_UM, METRE_PER_UM, OHM_PER_UM
from ..lines.reduce import FitError, P2_READING, direct_two_pole
from ..lines.waveforms import response

LN2 = math.log(2.0)
# a 20 to 80% slew is tau ln 4 for an exponential
LN4 = math.log(4.0)
CEFF_TOLERANCE = 0.01
CEFF_ITERATIONS = 50
SCENARIO_SWINGS = {"quiet": 0.0, "same": 1.0, "opposite": -1.0}
GLITCH_SAMPLES = 20001
GLITCH_TIME_CONSTANTS = 10.0


class ChainError(FitError):
    """The chain gives no delay: no pi from the admittance, or C_eff that does not settle."""


# thresholds

@dataclass(frozen=True)
class PinThresholds:
    cell: str
    pin: str
    v_il: float
    v_ih: float


def read_thresholds(path, cell, pin):
    """V_il and V_ih of one pin from a thresholds CSV; a pin with none, or with two rows, is an error."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"thresholds {path} cannot be read: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows or not {"cell", "pin", "v_il", "v_ih"} <= set(rows[0]):
        raise ValueError(f"{path}: the header must name cell, pin, v_il and v_ih")
    found = [row for row in rows if row["cell"] == cell and row["pin"] == pin]
    if len(found) != 1:
        raise ValueError(f"{path} has {len(found)} rows for {cell} {pin}, where one is needed")
    try:
        v_il, v_ih = float(found[0]["v_il"]), float(found[0]["v_ih"])
    except ValueError:
        raise ValueError(f"{path}: {cell} {pin} has thresholds that are not numbers") from None
    if not 0 < v_il < v_ih:
        raise ValueError(f"{path}: {cell} {pin} has V_il {v_il} and V_ih {v_ih}, not 0 < V_il < V_ih")
    return PinThresholds(cell, pin, v_il, v_ih)


# effective capacitance

@dataclass(frozen=True)
class PiModel:
    near: float
    resistance: float
    far: float


def pi_from_admittance(y):
    """The pi (C_near, R, C_far) whose admittance matches y_1, y_2 and y_3 (O'Brien and Savarino)."""
    y1, y2, y3 = (float(value) for value in y[1:4])
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ChainError(f"admittance moments y1 = {y1:.4g}, y2 = {y2:.4g}, y3 = {y3:.4g} give no pi")
    far = y2 * y2 / y3
    near = y1 - far
    if not near >= 0:
        raise ChainError(f"the pi's near capacitance {near:.4g} F is negative")
    return PiModel(near, -y3 * y3 / y2 ** 3, far)


def far_share_at_half(tau, far_time_constant):
    """The far capacitor's share of the swing when 1 - exp(-t/tau) reaches 50%, behind R C_far."""
    t = tau * LN2
    if abs(tau - far_time_constant) <= 1e-9 * tau:
        return 1.0 - math.exp(-t / tau) * (1.0 + t / tau)
    return 1.0 - (tau * math.exp(-t / tau) - far_time_constant * math.exp(-t / far_time_constant)) / (
        tau - far_time_constant)


def charge_capacitance(pi, tau):
    """The capacitance that draws the pi's charge up to the driver's 50% crossing."""
    return pi.near + pi.far * far_share_at_half(tau, pi.resistance * pi.far) / 0.5


def effective_capacitance(pi, slew_at, tolerance=CEFF_TOLERANCE, limit=CEFF_ITERATIONS):
    """(C_eff, iterations): from the total, each step takes the slew at C_eff and matches the charge, until
    C_eff moves by less than `tolerance` of itself; not settling within `limit` steps is an error."""
    ceff = pi.near + pi.far
    for iteration in range(1, limit + 1):
        slew = slew_at(ceff)
        if not (math.isfinite(slew) and slew > 0):
            raise ChainError(f"the driver's slew at {ceff * 1e15:.4g} fF is {slew!r}")
        updated = charge_capacitance(pi, slew / LN4)
        if abs(updated - ceff) < tolerance * ceff:
            return updated, iteration
        ceff = updated
    raise ChainError(f"C_eff had not settled in {limit} steps (last {ceff * 1e15:.4g} fF)")


# one driver

@dataclass(frozen=True)
class DriverOutput:
    """A driver's output exponential: the Liberty's delay and slew at C_eff, its start placed so that it crosses
    50% at the input's 50% point plus the delay. on_axes is False where a lookup left a table's axes, and
    past_transition_axis where the output's slew lies past the end of the transition axis, so that the next
    cell's lookup would leave it."""
    wire_edge: str
    input_slew_s: float
    total_f: float
    ceff_f: float
    iterations: int
    delay_s: float
    slew_s: float
    onset_s: float
    on_axes: bool
    past_transition_axis: bool

    @property
    def tau_s(self):
        return self.slew_s / LN4

    @property
    def start_s(self):
        return self.onset_s + self.delay_s - self.tau_s * LN2


def wire_tables(arc, wire_edge):
    """(delay table, slew table) of the arc for the output's edge."""
    if wire_edge == "rise":
        return arc.tables["cell_rise"], arc.tables["rise_transition"]
    if wire_edge == "fall":
        return arc.tables["cell_fall"], arc.tables["fall_transition"]
    raise ValueError(f"wire edge {wire_edge!r} is neither rise nor fall")


def driver_output(arc, wire_edge, input_slew_s, admittance, onset_s):
    """The driver's output on a line whose near-end admittance moments are `admittance`."""
    delays, slews = wire_tables(arc, wire_edge)
    pi = pi_from_admittance(admittance)
    axes = []

    def slew_at(ceff):
        value, inside = slews.lookup(input_slew_s, ceff)
        axes.append(inside)
        return value

    ceff, iterations = effective_capacitance(pi, slew_at)
    delay, delay_inside = delays.lookup(input_slew_s, ceff)
    slew, slew_inside = slews.lookup(input_slew_s, ceff)
    return DriverOutput(wire_edge, input_slew_s, pi.near + pi.far, ceff, iterations, delay, slew, onset_s,
                        delay_inside and slew_inside and all(axes), slew > slews.index_1[-1])


# the net

def line_load(net_load_ohm, near_ff, far_ff, pin_f):
    """The pi load with the receiver's pin capacitance added to its far capacitor."""
    return PiLoad(near_ff * 1e-15, net_load_ohm, far_ff * 1e-15 + pin_f)


def bare_load(pin_f):
    """A line with no pi: the receiver's pin is the only load, at the line's end."""
    return CapacitorLoad(pin_f)


def grounded_capacitance(geometry, line):
    """A line's capacitance per um with its couplings grounded (fF/um)."""
    c1g, c2g, c3g = geometry.c_ground_ff_per_um
    c12, c23, c13 = geometry.c12_ff_per_um, geometry.c23_ff_per_um, geometry.c13_ff_per_um
    return {1: c1g + c12 + c13, 2: c2g + c12 + c23, 3: c3g + c23 + c13}[line]


def line_admittance(geometry, line, length_um, load):
    return input_admittance_moments(geometry.r_ohm_per_um[line - 1] * OHM_PER_UM,
                                    grounded_capacitance(geometry, line) * FARAD_PER_FF_PER_UM,
                                    length_um * METRE_PER_UM, load, 4)


def quiet_far_node_model(geometry, length_um, load, reading=P2_READING):
    """The victim alone, its coupling grounded, to the pi's far node: Newton's start for the proximity model."""
    moments = line_moments(geometry.r_ohm_per_um[VICTIM] * OHM_PER_UM,
                           geometry.victim_grounded_ff_per_um * FARAD_PER_FF_PER_UM, length_um * METRE_PER_UM,
                           load, count=4)
    return direct_two_pole(far_node_moments(moments, load), reading)


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def scenario_wire_edges(scenario, edge):
    """{line: wire edge} of the switching lines."""
    if scenario == "quiet":
        return {2: edge}
    if scenario == "same":
        return {1: edge, 2: edge, 3: edge}
    if scenario == "opposite":
        return {1: flipped(edge), 2: edge, 3: flipped(edge)}
    raise ValueError(f"unknown scenario {scenario!r}")


@dataclass(frozen=True)
class ChainResult:
    """Delays by threshold (fraction of vdd): wire from the victim driver's output to the receiver's pin, stage
    from the victim driver's input at 50% to the receiver's pin. drivers maps line to DriverOutput."""
    wire_s: dict
    stage_s: dict
    drivers: dict
    input_ratio: float
    orders: tuple


def net_drivers(arc, geometry, length_um, load, edges, slews_s, onsets_s):
    """{line: DriverOutput} of the switching lines; slews_s and onsets_s are by line."""
    return {line: driver_output(arc, edge, slews_s[line], line_admittance(geometry, line, length_um, load),
                                onsets_s[line])
            for line, edge in edges.items()}


def chain_delays(arc, geometry, length_um, load, scenario, edge, slews_s, onsets_s, thresholds, table,
                 reading=P2_READING):
    """The chain's delays at each threshold (fraction of vdd, measured on the real wire).

    slews_s and onsets_s are by line (1, 2, 3): the driver inputs' 20 to 80% slews and 50% points, the victim's
    at zero. A falling wire is timed as the mirror of a rising one, at 1 - x.
    """
    edges = scenario_wire_edges(scenario, edge)
    drivers = net_drivers(arc, geometry, length_um, load, edges, slews_s, onsets_s)
    model = proximity_model(geometry, length_um, load, reading=reading, far_node=True)
    quiet = quiet_far_node_model(geometry, length_um, load, reading)
    victim = drivers[2]
    swing = SCENARIO_SWINGS[scenario]
    inputs = []
    for line in (1, 2, 3):
        if line in drivers:
            inputs.append(Edge(drivers[line].start_s, drivers[line].tau_s, 1.0 if line == 2 else swing))
        else:
            inputs.append(Edge(0.0, victim.tau_s, 0.0))
    waveform = CoupledWaveform(model, inputs)
    wire, stage = {}, {}
    for x in thresholds:
        fraction = x if edge == "rise" else 1.0 - x
        guess = victim.start_s + quiet_crossing(table, quiet, victim.tau_s, fraction).time
        crossing = waveform.crossing(fraction, guess)
        wire[x] = crossing.delay
        stage[x] = crossing.time
    return ChainResult(wire, stage, drivers, victim.tau_s / quiet.slowest_time_constant, model.orders)


# noise with an ideal holding source

def held_glitch(arc, geometry, length_um, load, held, slews_s, reading=P2_READING):
    """The far node's extreme (fraction of vdd) with the victim held high or low by an ideal source and both
    aggressors' drivers switching together, as the chain drives them. Returns (extreme, drivers)."""
    edge = "fall" if held == "high" else "rise"
    drivers = net_drivers(arc, geometry, length_um, load, {1: edge, 3: edge}, slews_s, {1: 0.0, 3: 0.0})
    model = proximity_model(geometry, length_um, load, reading=reading, far_node=True)
    inputs = [Edge(drivers[1].start_s, drivers[1].tau_s, 1.0), Edge(0.0, drivers[1].tau_s, 0.0),
              Edge(drivers[3].start_s, drivers[3].tau_s, 1.0)]
    start = min(drivers[1].start_s, drivers[3].start_s)
    stop = (max(drivers[1].start_s, drivers[3].start_s) + GLITCH_TIME_CONSTANTS * model.slowest_time_constant
            + GLITCH_TIME_CONSTANTS * max(drivers[1].tau_s, drivers[3].tau_s))
    times = np.linspace(start, stop, GLITCH_SAMPLES)
    # the glitch of rising aggressors on a victim held low; held high is its mirror
    total = np.zeros_like(times)
    for line, edge_input in zip((0, 1, 2), inputs):
        if edge_input.swing == 0.0:
            continue
        for weight, part in model.terms[line]:
            total = total + weight * response(part, edge_input.time_constant, times - edge_input.start)[0]
    peak = float(np.max(total))
    return (1.0 - peak if held == "high" else peak), drivers
