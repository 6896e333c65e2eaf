"""OpenSTA's min and max paths through a net's three lines, from our Liberty, the net's Verilog and its SPEF."""

import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..spice.coupled import LINES

SCRIPT = Path(__file__).with_name("paths.tcl")
EDGES = ("rise", "fall")
EDGE_MARKS = {"rise": "^", "fall": "v"}

# a failure detector for a hung sta, not a limit on any computation
WATCHDOG_SECONDS = 120

NS = 1e-9
PF = 1e-12

NUMBER = r"-?\d+(?:\.\d+)?"
RANGE = re.compile(rf"({NUMBER})(?:-({NUMBER}))?")
TROUBLE = re.compile(r"warning|error", re.IGNORECASE)
MARKER = re.compile(r"dacrel (net line(\d)|path (\d) (rise|fall)) (begin|end)")

NET_LINES = (re.compile(r"Net line\d"), re.compile(r"(Pin|Wire|Total) capacitance: \S+"),
             re.compile(r"Number of (drivers|loads|pins): \d+"), re.compile(r"(Driver|Load) pins"),
             re.compile(r"(driver|receiver)\d/\w+ (input|output) \(\w+\)( \S+)?"))
PATH_LINES = (re.compile(r"Path Group: unconstrained"), re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description"),
              re.compile(r"-+"), re.compile(r"\(Path is unconstrained\)"))
START = re.compile(r"Startpoint: (\S+) \(input port\)")
END = re.compile(r"Endpoint: (\S+) \(output port\)")
TYPE = re.compile(r"Path Type: (min|max)")
# a point's columns: Cap and Slew where OpenSTA gives them (an output pin or port: both; an input pin: the
# slew alone; the external delay: neither), then Delay and Time
POINT = re.compile(rf"(?:(?:({NUMBER})\s+)?({NUMBER})\s+)?({NUMBER})\s+({NUMBER}) ([\^v]) (.+)")
ARRIVAL = re.compile(rf"({NUMBER})\s+data arrival time")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class PathPoint:
    """One line of a path report: the pin (as `instance/pin` or a port), its edge mark, and the capacitance
    (F) and slew (s) that OpenSTA gives there, None where it gives none."""
    pin: str
    mark: str
    capacitance_f: float
    slew_s: float


@dataclass(frozen=True)
class Paths:
    """delays_s[(k, edge)] is (min, max) of the path from a<k> to y<k> whose output edge at y<k> is edge;
    points[(k, edge)] is (min, max) of those paths' PathPoint lists; wire_capacitance_f[k] and
    total_capacitance_f[k] are (min, max) of line<k> as report_net gives them."""
    delays_s: dict
    wire_capacitance_f: dict
    total_capacitance_f: dict
    points: dict = None


# run

def run_watched(argv, cwd, env):
    """(return code, output) of sta run in a session of its own, so that a hung run is killed whole."""
    process = subprocess.Popen(argv, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=WATCHDOG_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise StaError(f"sta ran {SCRIPT.name} for {WATCHDOG_SECONDS} s without ending and was killed") from None
    return process.returncode, output


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be a positive number, got {value!r}")


def run_sta_paths(liberty, verilog, spef, top, folder, input_slew_ps, receiver_load_ff=5.0, min_spef=None,
                  max_spef=None, sdf=None):
    """Paths of the net `top`: with spef, one SPEF for both min and max; with spef None, min_spef read with
    read_spef -min and max_spef with read_spef -max; with sdf, that SDF read after them."""
    _positive("input_slew_ps", input_slew_ps)
    _positive("receiver_load_ff", receiver_load_ff)
    if spef is not None and (min_spef is not None or max_spef is not None):
        raise ValueError("give either one SPEF or a min and a max SPEF, not both")
    if spef is None and (min_spef is None or max_spef is None):
        raise ValueError("a run without one SPEF needs both min_spef and max_spef")
    folder = Path(folder)
    if not folder.is_dir():
        raise StaError(f"sta's folder {folder} is not a directory")
    program = shutil.which("sta")
    if program is None:
        raise StaError("no sta on PATH")

    def absolute(path):
        return "" if path is None else str(Path(path).resolve())

    env = dict(os.environ, DACREL_LIBERTY=absolute(liberty), DACREL_VERILOG=absolute(verilog), DACREL_TOP=str(top),
               DACREL_SPEF=absolute(spef), DACREL_MIN_SPEF=absolute(min_spef),
               DACREL_MAX_SPEF=absolute(max_spef), DACREL_SDF=absolute(sdf),
               DACREL_INPUT_SLEW_NS=repr(input_slew_ps * 1e-3),
               DACREL_RECEIVER_LOAD_PF=repr(receiver_load_ff * 1e-3))
    returncode, output = run_watched([program, "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, env)

    for line in output.splitlines():
        if TROUBLE.search(line):
            raise StaError(f"sta on {top}: {line.strip()}")
    if returncode != 0:
        raise StaError(f"sta exited with {returncode} on {top}:\n{output[-2000:]}")
    return parse_report(output)


# report

def blocks(text):
    """{(kind, line, edge): [lines]} between the script's markers; any line outside them must be blank."""
    found, current, body = {}, None, None
    for line in text.splitlines():
        match = MARKER.fullmatch(line.strip())
        if match is None:
            if current is None:
                if line.strip():
                    raise StaError(f"an unparsed line outside sta's reports: {line!r}")
            else:
                body.append(line)
            continue
        key = ("net", int(match.group(2)), None) if match.group(2) else ("path", int(match.group(3)), match.group(4))
        if match.group(5) == "begin":
            if current is not None or key in found:
                raise StaError(f"sta's report markers are out of order at {line!r}")
            current, body = key, []
        else:
            if current != key:
                raise StaError(f"sta's report markers are out of order at {line!r}")
            found[key] = body
            current = None
    if current is not None:
        raise StaError(f"sta's report for {current} has no end")
    return found


def capacitance_range(line):
    match = RANGE.fullmatch(line.split(":", 1)[1].strip())
    if match is None:
        raise StaError(f"an unparsed capacitance in sta's report_net: {line!r}")
    low = float(match.group(1))
    high = float(match.group(2)) if match.group(2) else low
    return low * PF, high * PF


def parse_net(line_number, body):
    values = {}
    for line in body:
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in NET_LINES):
            raise StaError(f"an unparsed line in sta's report_net of line{line_number}: {line!r}")
        if line.startswith("Net ") and line != f"Net line{line_number}":
            raise StaError(f"sta's report_net of line{line_number} names {line!r}")
        for kind in ("Wire", "Total"):
            if line.startswith(f"{kind} capacitance:"):
                values[kind] = capacitance_range(line)
    if set(values) != {"Wire", "Total"}:
        raise StaError(f"sta's report_net of line{line_number} gives no wire or total capacitance")
    return values["Wire"], values["Total"]


def parse_paths(line_number, edge, body):
    """(min, max) arrival in seconds at y<k> for one output edge; each path is checked to run from a<k> to
    y<k> with that edge."""
    label = f"a{line_number} to y{line_number} {edge}"
    paths, path = {}, None
    for line in body:
        line = line.strip()
        if not line or any(pattern.fullmatch(line) for pattern in PATH_LINES):
            continue
        if line == "No paths found.":
            raise StaError(f"sta found no path {label}")
        if match := START.fullmatch(line):
            path = {"start": match.group(1), "points": []}
        elif path is None:
            raise StaError(f"an unparsed line in sta's path {label}: {line!r}")
        elif match := END.fullmatch(line):
            path["end"] = match.group(1)
        elif match := TYPE.fullmatch(line):
            path["type"] = match.group(1)
        elif match := POINT.fullmatch(line):
            cap, slew, _, time, mark, description = match.groups()
            path["points"].append((float(time), mark, description, None if cap is None else float(cap) * PF,
                                   None if slew is None else float(slew) * NS))
        elif match := ARRIVAL.fullmatch(line):
            path["arrival"] = float(match.group(1))
            kind = path.get("type")
            if kind is None or kind in paths:
                raise StaError(f"sta's path {label} has no path type or repeats {kind}")
            paths[kind] = path
            path = None
        else:
            raise StaError(f"an unparsed line in sta's path {label}: {line!r}")

    if set(paths) != {"min", "max"}:
        raise StaError(f"sta's report of {label} holds {sorted(paths) or 'no'} paths, not a min and a max")
    for kind, path in paths.items():
        if path["start"] != f"a{line_number}" or path.get("end") != f"y{line_number}":
            raise StaError(f"sta's {kind} path {label} runs from {path['start']} to {path.get('end')}")
        if not path["points"]:
            raise StaError(f"sta's {kind} path {label} lists no point")
        time, mark, description = path["points"][-1][:3]
        if mark != EDGE_MARKS[edge] or description != f"y{line_number} (out)" or time != path["arrival"]:
            raise StaError(f"sta's {kind} path {label} ends at {mark} {description} {time}, not its {edge} "
                           f"arrival {path['arrival']}")
    points = tuple([PathPoint(description.split(" (")[0], mark, cap, slew)
                    for _, mark, description, cap, slew in paths[kind]["points"] if description.endswith(")")]
                   for kind in ("min", "max"))
    return (paths["min"]["arrival"] * NS, paths["max"]["arrival"] * NS), points


def parse_report(text):
    found = blocks(text)
    expected = {("net", line, None) for line in LINES} | {("path", line, edge) for line in LINES for edge in EDGES}
    if set(found) != expected:
        raise StaError(f"sta's output lacks the reports {sorted(expected - set(found), key=str)}")
    wire, total = {}, {}
    for line in LINES:
        wire[line], total[line] = parse_net(line, found[("net", line, None)])
    delays, points = {}, {}
    for line in LINES:
        for edge in EDGES:
            delays[(line, edge)], points[(line, edge)] = parse_paths(line, edge, found[("path", line, edge)])
    return Paths(delays, wire, total, points)


# lookups

def off_axis_lookups(paths, line, cells, library):
    """Descriptions of every lookup of line k's min and max paths that leaves its table's axes: at each cell
    instance on the path, the slew at its input pin against index_1 and the capacitance its output drives
    against index_2 of the arc's tables for the output's edge. cells maps instance name to (cell, input pin,
    output pin) in `library`; a path through any other instance, or a point without its slew or capacitance,
    is an error."""
    found = []
    for edge in EDGES:
        for kind, points in zip(("min", "max"), paths.points[(line, edge)]):
            pins = {point.pin: point for point in points}
            instances = []
            for point in points:
                if "/" in point.pin and point.pin.split("/")[0] not in instances:
                    instances.append(point.pin.split("/")[0])
            for instance in instances:
                if instance not in cells:
                    raise StaError(f"the {kind} path of line {line} passes {instance}, which is not one of "
                                   f"{sorted(cells)}")
                cell, input_pin, output_pin = cells[instance]
                into, out = pins.get(f"{instance}/{input_pin}"), pins.get(f"{instance}/{output_pin}")
                if into is None or out is None or into.slew_s is None or out.capacitance_f is None:
                    raise StaError(f"the {kind} path of line {line} lacks the slew at {instance}/{input_pin} or "
                                   f"the capacitance at {instance}/{output_pin}")
                output_edge = "rise" if out.mark == "^" else "fall"
                arc = library[cell].arc(input_pin)
                for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
                    table = arc.tables[name]
                    if not table.index_1[0] <= into.slew_s <= table.index_1[-1]:
                        found.append(f"{instance} {cell} {name} ({kind} path, {edge} at y{line}): input slew "
                                     f"{into.slew_s * 1e12:.1f} ps outside {table.index_1[0] * 1e12:g} to "
                                     f"{table.index_1[-1] * 1e12:g} ps")
                    if not table.index_2[0] <= out.capacitance_f <= table.index_2[-1]:
                        found.append(f"{instance} {cell} {name} ({kind} path, {edge} at y{line}): load "
                                     f"{out.capacitance_f * 1e15:.2f} fF outside {table.index_2[0] * 1e15:g} to "
                                     f"{table.index_2[-1] * 1e15:g} fF")
    return found
