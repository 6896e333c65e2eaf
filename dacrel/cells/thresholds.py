"""Unity-gain input thresholds of the kit's cells, from an ngspice DC sweep of one input."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, LIBRARY, KitError
from ..spice.cache import cache_key, read_entry, write_entry
from ..spice.errors import SpiceError
from ..spice.ngspice import run_ngspice
from .kitcells import (instance_ports, kit_reference, model_sections, models_path, netlist_path, side_levels,
                       subckt_ports)

DECKS = Path(__file__).parent / "decks"
SWEEP_TEMPLATE = DECKS / "dc_sweep.sp"
GAIN_TEMPLATE = DECKS / "small_signal_gain.sp"
RAMP_TEMPLATE = DECKS / "slow_ramp.sp"

SWEEP_STEP = 0.001
SWEEP_FILE = "dc_sweep.txt"
SWEEP_HEADER = ["v-sweep", "v(out)"]
RAMP_FILE = "slow_ramp.txt"
RAMP_HEADER = ["time", "v(in)", "v(out)"]

# A full swing in 18 us (0.1 mV/ns) is quasi-static for an unloaded cell. On
# inv_4 A a ramp ten times faster moved V_il and V_ih from the DC sweep's by
# under 0.05 mV, and one ten times slower by under 0.01 mV.
RAMP_TIME = 18e-6

# wrdata prints nine significant digits, so a swept value reads back within
# 1e-8 V of its grid point
GRID_TOLERANCE = 1e-7

TRANSFER_LINE = re.compile(r"^transfer_function\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class ThresholdError(SpiceError):
    pass


@dataclass(frozen=True)
class Thresholds:
    v_il: float
    v_ih: float
    cell: str
    pin: str
    side_state: tuple
    corner: str
    peak_gain: float = None


# decks

def number(value):
    return f"{value:.12g}"


def point_count(vdd, step=SWEEP_STEP):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    intervals = vdd / step
    if abs(intervals - round(intervals)) > 1e-9 * intervals:
        raise ValueError(f"vdd {vdd} V is not a whole number of {step} V steps")
    return round(intervals) + 1


def sweep_inputs(vdd, step=SWEEP_STEP):
    return [k * step for k in range(point_count(vdd, step))]


def render(template, cell, pin, side, corner, vdd, temp, kit, library, **fields):
    subckt = f"{library}__{cell}"
    netlist = netlist_path(kit, library)
    models = models_path(kit)
    sections = model_sections(models)
    if corner not in sections:
        raise KitError(f"{models} has no section {corner!r}; it has {', '.join(sections)}")
    ports = instance_ports(cell, pin, side, subckt_ports(netlist, subckt))
    return template.read_text().format(subckt=subckt, pin=pin, corner=corner, vdd=number(vdd),
                                       temp=number(temp), models=kit_reference(models),
                                       netlist=kit_reference(netlist),
                                       ports=" ".join(ports), **fields)


def render_sweep_deck(cell, pin, side_state=None, corner="tt", vdd=1.8, temp=25, kit=KIT, library=LIBRARY):
    side = side_levels(cell, pin, side_state)
    point_count(vdd)
    return render(SWEEP_TEMPLATE, cell, pin, side, corner, vdd, temp, kit, library,
                  step=number(SWEEP_STEP), sweep_file=SWEEP_FILE)


def read_sweep(path, vdd, step=SWEEP_STEP):
    """Output voltages of a wrdata sweep file, checked against the sweep's grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ThresholdError(f"sweep file {path} is unreadable: {error}") from None
    if not lines or lines[0].split() != SWEEP_HEADER:
        raise ThresholdError(f"{path} does not start with the header {' '.join(SWEEP_HEADER)}")

    inputs = sweep_inputs(vdd, step)
    outputs = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise ThresholdError(f"{path} line {line_number}: unparsed row {line!r}")
        if len(outputs) == len(inputs):
            raise ThresholdError(f"{path} has more rows than the {len(inputs)} points of the sweep")
        expected = inputs[len(outputs)]
        if abs(values[0] - expected) > GRID_TOLERANCE:
            raise ThresholdError(f"{path} line {line_number}: input {values[0]} V, "
                                 f"where the sweep has {expected:.6g} V")
        outputs.append(values[1])
    if len(outputs) != len(inputs):
        raise ThresholdError(f"{path} has {len(outputs)} rows, the sweep has {len(inputs)} points")
    return outputs


def run_sweep(deck_text, run_dir, vdd, step=SWEEP_STEP):
    # The sweep file is raw data and is removed once read, also after a failure.
    sweep = Path(run_dir) / SWEEP_FILE
    sweep.unlink(missing_ok=True)
    try:
        run_ngspice(deck_text, run_dir)
        return read_sweep(sweep, vdd, step)
    finally:
        sweep.unlink(missing_ok=True)


def output_names(count):
    return [f"vout_{k:05d}" for k in range(count)]


def cached_sweep(deck_text, vdd, run_dir, cache_dir="build/cache", step=SWEEP_STEP):
    """(outputs, hit): the swept output voltages, from the result cache when the deck's key is there."""
    # The cache holds the curve rather than the thresholds, so the search below
    # always runs on it and a change to the search is never hidden by a hit.
    cache_dir = Path(cache_dir)
    key = cache_key(deck_text)
    names = output_names(point_count(vdd, step))
    folder = cache_dir / key
    if folder.exists():
        values = read_entry(folder, key, names)
        return [values[name] for name in names], True

    outputs = run_sweep(deck_text, run_dir, vdd, step)
    write_entry(cache_dir, key, deck_text, dict(zip(names, outputs)))
    return outputs, False


# unity-gain search

def gain_magnitudes(inputs, outputs):
    """(points, |dV_out/dV_in|) by central difference at every point but the two ends."""
    if len(inputs) != len(outputs):
        raise ThresholdError(f"{len(inputs)} input points against {len(outputs)} output points")
    if len(inputs) < 3:
        raise ThresholdError(f"a central difference needs at least three points, got {len(inputs)}")
    if not all(math.isfinite(value) for value in [*inputs, *outputs]):
        raise ThresholdError("the sweep holds a value that is not finite")
    if any(following <= previous for previous, following in zip(inputs, inputs[1:])):
        raise ThresholdError("the swept input does not rise at every point")

    points = inputs[1:-1]
    magnitudes = [abs((outputs[k + 1] - outputs[k - 1]) / (inputs[k + 1] - inputs[k - 1]))
                  for k in range(1, len(inputs) - 1)]
    return points, magnitudes


def peak_gain(inputs, outputs):
    return max(gain_magnitudes(inputs, outputs)[1])


def unity_gain_crossings(inputs, outputs):
    """(V_il, V_ih): where |dV_out/dV_in| by central difference passes one, interpolated linearly."""
    points, magnitudes = gain_magnitudes(inputs, outputs)
    above = [magnitude >= 1 for magnitude in magnitudes]
    if not any(above):
        largest = max(range(len(magnitudes)), key=magnitudes.__getitem__)
        raise ThresholdError(f"|gain| never reaches one; its largest is {magnitudes[largest]:.4g} "
                             f"at {points[largest]:.4f} V")

    edges = [k for k in range(len(above) - 1) if above[k] != above[k + 1]]
    crossings = [points[k] + (1 - magnitudes[k]) / (magnitudes[k + 1] - magnitudes[k])
                 * (points[k + 1] - points[k]) for k in edges]
    where = ", ".join(f"{x:.4f}" for x in crossings)
    if len(edges) > 2:
        raise ThresholdError(f"|gain| crosses one {len(edges)} times (at {where} V), more than twice")
    if above[0]:
        raise ThresholdError(f"|gain| is {magnitudes[0]:.4g} at the start of the sweep ({points[0]:.4f} V), "
                             "already at or above one")
    if above[-1]:
        raise ThresholdError(f"|gain| is {magnitudes[-1]:.4g} at the end of the sweep ({points[-1]:.4f} V), "
                             "still at or above one")
    low, high = crossings
    if not low < high:
        raise ThresholdError(f"|gain| touches one at a single point ({low:.4f} V)")
    return low, high


def unity_gain_thresholds(cell, pin, side_state=None, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache",
                          run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """V_il and V_ih of one input of a cell, the other inputs held at side_state ({pin: 0 or 1})."""
    side = side_levels(cell, pin, side_state)
    deck = render_sweep_deck(cell, pin, side, corner, vdd, temp, kit, library)
    outputs, _ = cached_sweep(deck, vdd, run_dir, cache_dir)
    inputs = sweep_inputs(vdd)
    try:
        v_il, v_ih = unity_gain_crossings(inputs, outputs)
    except ThresholdError as error:
        raise ThresholdError(f"{cell} {pin} {describe_side(side)} at {corner}: {error}") from None
    return Thresholds(v_il, v_ih, cell, pin, side, corner, peak_gain(inputs, outputs))


def describe_side(side):
    return " ".join(f"{name}={level}" for name, level in side) or "(no side inputs)"


# second simulation

def parse_transfer_functions(stdout, count):
    values = []
    for line in stdout.splitlines():
        text = line.strip()
        if not text.lower().startswith("transfer_function"):
            continue
        found = TRANSFER_LINE.match(text)
        if not found:
            raise ThresholdError(f"unparsed transfer function line {line!r}")
        values.append(float(found.group(1)))
    if len(values) != count:
        raise ThresholdError(f"ngspice printed {len(values)} transfer functions for {count} input voltages")
    return values


def small_signal_gains(cell, pin, voltages, side_state=None, corner="tt", vdd=1.8, temp=25,
                       cache_dir="build/cache", run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """dV(out)/dV(pin) from ngspice's .tf at each input voltage, with no finite difference."""
    side = side_levels(cell, pin, side_state)
    if not voltages:
        raise ValueError("no input voltages")
    for voltage in voltages:
        if not (math.isfinite(voltage) and 0 <= voltage <= vdd):
            raise ValueError(f"input voltage {voltage} is outside 0 to {vdd} V")
    points = "\n".join(f"alter Vin dc={number(voltage)}\ntf v(out) Vin\nprint transfer_function"
                       for voltage in voltages)
    deck = render(GAIN_TEMPLATE, cell, pin, side, corner, vdd, temp, kit, library, points=points)

    cache_dir = Path(cache_dir)
    key = cache_key(deck)
    names = [f"gain_{k:05d}" for k in range(len(voltages))]
    folder = cache_dir / key
    if folder.exists():
        values = read_entry(folder, key, names)
        return [values[name] for name in names]
    gains = parse_transfer_functions(run_ngspice(deck, run_dir), len(voltages))
    write_entry(cache_dir, key, deck, dict(zip(names, gains)))
    return gains


def render_ramp_deck(cell, pin, side_state=None, ramp_time=RAMP_TIME, corner="tt", vdd=1.8, temp=25, kit=KIT,
                     library=LIBRARY):
    side = side_levels(cell, pin, side_state)
    if not (math.isfinite(ramp_time) and ramp_time > 0):
        raise ValueError(f"ramp time must be positive, got {ramp_time}")
    point_count(vdd)
    return render(RAMP_TEMPLATE, cell, pin, side, corner, vdd, temp, kit, library, ramp_time=number(ramp_time),
                  step=number(ramp_time * SWEEP_STEP / vdd), ramp_file=RAMP_FILE)


def read_ramp(path, vdd, step=SWEEP_STEP):
    """(inputs, outputs) of a linearized transient ramp, checked against the 1 mV input grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ThresholdError(f"ramp file {path} is unreadable: {error}") from None
    if not lines or lines[0].split() != RAMP_HEADER:
        raise ThresholdError(f"{path} does not start with the header {' '.join(RAMP_HEADER)}")

    grid = sweep_inputs(vdd, step)
    inputs, outputs = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ThresholdError(f"{path} line {line_number}: unparsed row {line!r}")
        if len(inputs) == len(grid):
            raise ThresholdError(f"{path} has more rows than the {len(grid)} points of the ramp")
        if abs(values[1] - grid[len(inputs)]) > GRID_TOLERANCE:
            raise ThresholdError(f"{path} line {line_number}: input {values[1]} V, "
                                 f"where the ramp has {grid[len(inputs)]:.6g} V")
        inputs.append(values[1])
        outputs.append(values[2])
    if len(inputs) != len(grid):
        raise ThresholdError(f"{path} has {len(inputs)} rows, the ramp has {len(grid)} points")
    return inputs, outputs


def cached_ramp(deck_text, vdd, run_dir, cache_dir="build/cache", step=SWEEP_STEP):
    """(inputs, outputs, hit) of a slow transient ramp, from the result cache when the deck's key is there."""
    cache_dir = Path(cache_dir)
    key = cache_key(deck_text)
    count = point_count(vdd, step)
    input_names = [f"vin_{k:05d}" for k in range(count)]
    names = output_names(count)
    folder = cache_dir / key
    if folder.exists():
        values = read_entry(folder, key, input_names + names)
        return [values[name] for name in input_names], [values[name] for name in names], True

    ramp = Path(run_dir) / RAMP_FILE
    ramp.unlink(missing_ok=True)
    try:
        run_ngspice(deck_text, run_dir)
        inputs, outputs = read_ramp(ramp, vdd, step)
    finally:
        ramp.unlink(missing_ok=True)
    write_entry(cache_dir, key, deck_text, {**dict(zip(input_names, inputs)), **dict(zip(names, outputs))})
    return inputs, outputs, False


def ramp_thresholds(cell, pin, side_state=None, ramp_time=RAMP_TIME, corner="tt", vdd=1.8, temp=25,
                    cache_dir="build/cache", run_dir="build/run/cells", kit=KIT, library=LIBRARY):
    """V_il and V_ih from |dV_out/dV_in| along a slow transient ramp of the input, for a check on the DC sweep."""
    side = side_levels(cell, pin, side_state)
    deck = render_ramp_deck(cell, pin, side, ramp_time, corner, vdd, temp, kit, library)
    inputs, outputs, _ = cached_ramp(deck, vdd, run_dir, cache_dir)
    try:
        v_il, v_ih = unity_gain_crossings(inputs, outputs)
    except ThresholdError as error:
        raise ThresholdError(f"{cell} {pin} {describe_side(side)} ramp at {corner}: {error}") from None
    return Thresholds(v_il, v_ih, cell, pin, side, corner, peak_gain(inputs, outputs))
