"""NET.sdf: the victim path of a net, its driver's IOPATH, its INTERCONNECT and its receiver's IOPATH.

Each value is a (min:typ:max) triple in ps. The writer is given the path's parts from a few decks (the deck of
the least path and the deck of the greatest) and never assumes which aggressor case is which: every min slot
takes its part from the deck whose path, the sum of its parts, is least, and every max slot from the deck whose
path is greatest. OpenSTA's sum along the path is then a path that the circuit takes. Taking each part's own
least and greatest would add parts of different decks (inv_4 into 1 mm, rising wire: 681.3 ps against the least
deck's 730.1 ps), so a part's min slot may exceed its max slot, and any slot may be negative. typ is the quiet
playback's. A triple is written whole or not at all: an edge without values (a noise failure breaks it) is
written as an empty pair of parentheses, which annotates nothing, because OpenSTA 3.1.0 reads an empty max slot
such as (-120.0:300.0:) without a warning and falls back to its own wire delay. A net with no edge left has no
SDF, since an SDF without a cell is not one that OpenSTA reads.
"""

import math
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")
PARTS = ("driver", "wire", "receiver")
# the SDF's time unit, and the decimals written in it
TIMESCALE_S = 1e-12
DECIMALS = 3
SDF_VERSION = "3.0"


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class EdgeTiming:
    """One wire edge of the victim: extremes holds the path's parts (driver, wire, receiver; s) of each deck
    that gives an extreme, in any order; typ those of the quiet deck."""
    extremes: tuple
    typ: tuple


@dataclass(frozen=True)
class VictimTiming:
    """What NET.sdf says of one net's victim. edges maps the wire's edge to EdgeTiming, or to None where a noise
    failure leaves that edge without values. inverting says whether the receiver's output falls when its input
    rises."""
    design: str
    driver_cell: str
    receiver_cell: str
    driver: str
    receiver: str
    driver_pins: tuple
    receiver_pins: tuple
    inverting: bool
    edges: dict


def _parts(label, parts):
    if not isinstance(parts, (tuple, list)) or len(parts) != len(PARTS):
        raise SdfError(f"{label}: a path needs its {', '.join(PARTS)} parts, got {parts!r}")
    for name, value in zip(PARTS, parts):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SdfError(f"{label}: the {name} part is not a finite number: {value!r}")
    return tuple(float(value) for value in parts)


def _name(label, value):
    if not isinstance(value, str) or not value or any(character in value for character in ' ()"/:\t\n'):
        raise SdfError(f"{label} {value!r} is not a name an SDF can hold")
    return value


def triples(timing):
    """{(part, wire edge): (min, typ, max) in s} of every edge that has values."""
    found = {}
    if not isinstance(timing.edges, dict) or set(timing.edges) != set(EDGES):
        keys = list(timing.edges) if isinstance(timing.edges, dict) else timing.edges
        raise SdfError(f"{timing.design}: edges must map rise and fall, got {keys!r}")
    for edge in EDGES:
        values = timing.edges[edge]
        if values is None:
            continue
        if not isinstance(values, EdgeTiming):
            raise SdfError(f"{timing.design} {edge}: {values!r} is not an EdgeTiming")
        if not isinstance(values.extremes, (tuple, list)) or not values.extremes:
            raise SdfError(f"{timing.design} {edge}: no extreme deck is given")
        decks = [_parts(f"{timing.design} {edge} extreme {k + 1}", parts) for k, parts in enumerate(values.extremes)]
        typ = _parts(f"{timing.design} {edge} typ", values.typ)
        # by path, then by parts, so that the order the decks come in never matters
        ranked = sorted(decks, key=lambda deck: (math.fsum(deck), deck))
        least, greatest = ranked[0], ranked[-1]
        for k, part in enumerate(PARTS):
            found[(part, edge)] = (least[k], typ[k], greatest[k])
    return found


def receiver_output_edge(timing, wire_edge):
    if not timing.inverting:
        return wire_edge
    return "fall" if wire_edge == "rise" else "rise"


def triple_text(values):
    if values is None:
        return "()"
    # a value that rounds to zero is written without a sign
    low, typ, high = (f"{value / TIMESCALE_S:.{DECIMALS}f}" for value in values)
    low, typ, high = (text[1:] if text.startswith("-") and float(text) == 0 else text for text in (low, typ, high))
    return f"({low}:{typ}:{high})"


def pair_text(found, part, edges):
    """The (rise) (fall) pair of one part; edges gives, for the output's rise and fall, the wire edge whose
    values they take."""
    return " ".join(triple_text(found.get((part, wire_edge))) for wire_edge in edges)


def _pins(label, pins):
    if not isinstance(pins, (tuple, list)) or len(pins) != 2:
        raise SdfError(f"{label} pins must be (input, output), got {pins!r}")
    return tuple(_name(f"{label} pin", pin) for pin in pins)


def sdf_text(timing):
    design = _name("design", timing.design)
    driver, receiver = _name("driver instance", timing.driver), _name("receiver instance", timing.receiver)
    driver_in, driver_out = _pins("driver", timing.driver_pins)
    receiver_in, receiver_out = _pins("receiver", timing.receiver_pins)
    driver_cell, receiver_cell = _name("driver cell", timing.driver_cell), _name("receiver cell", timing.receiver_cell)
    found = triples(timing)
    if not found:
        raise SdfError(f"{design}: no edge has values, so there is no SDF to write (an SDF holds at least one cell)")

    # the driver's output and the wire carry the wire's edge; the receiver's output edge follows its sense
    wire_pair = ("rise", "fall")
    receiver_pair = tuple(edge for output in EDGES for edge in EDGES if receiver_output_edge(timing, edge) == output)
    lines = ["(DELAYFILE",
             f'  (SDFVERSION "{SDF_VERSION}")',
             f'  (DESIGN "{design}")',
             '  (VENDOR "dacrel")',
             '  (PROGRAM "dacrel.outputs.sdf")',
             '  (VERSION "1")',
             "  (DIVIDER /)",
             "  (TIMESCALE 1ps)",
             "  (CELL",
             f'    (CELLTYPE "{design}")',
             "    (INSTANCE)",
             "    (DELAY",
             "      (ABSOLUTE",
             f"        (INTERCONNECT {driver}/{driver_out} {receiver}/{receiver_in} "
             f"{pair_text(found, 'wire', wire_pair)})",
             "      )",
             "    )",
             "  )"]
    for cell, instance, pins, part, pair in ((driver_cell, driver, (driver_in, driver_out), "driver", wire_pair),
                                             (receiver_cell, receiver, (receiver_in, receiver_out), "receiver",
                                              receiver_pair)):
        lines += ["  (CELL",
                  f'    (CELLTYPE "{cell}")',
                  f"    (INSTANCE {instance})",
                  "    (DELAY",
                  "      (ABSOLUTE",
                  f"        (IOPATH {pins[0]} {pins[1]} {pair_text(found, part, pair)})",
                  "      )",
                  "    )",
                  "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_sdf(timing, path):
    """NET.sdf, written whole: the text is built before the file is opened."""
    text = sdf_text(timing)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
