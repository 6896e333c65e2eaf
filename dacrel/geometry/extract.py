"""Magic extraction of the layouts and the per-unit-length record."""

import shlex
import shutil
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

from dacrel.geometry import magic, table, tech
from dacrel.geometry.draw import LAYOUT_DIR
from dacrel.geometry.record import RECORD_PATH, Geometry, write_record

RUN_DIR = Path("build/geometry/extract")
STYLE = f"{tech.EXTRACT_STYLE}({tech.EXTRACT_VARIANT})"

# lines of a .ext file that carry nothing we use
IGNORED = ("timestamp", "version", "tech", "resistclasses", "substrate")


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class ExtractedLayout:
    resistance_ohm: tuple
    ground_ff: tuple
    coupling_ff: dict


def parse_ext(path):
    """Lumped R, ground C and coupling of lines 1 to 3 from one .ext file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read extraction {path}: {error.strerror}") from None

    style = None
    scale = None
    nodes = {}
    equivalents = []
    caps = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            fields = shlex.split(line)
        except ValueError:
            raise ExtractionError(f"{path} line {number} cannot be split: {line!r}") from None
        if not fields or fields[0] in IGNORED:
            continue
        keyword = fields[0]
        where = f"{path} line {number}"
        if keyword == "style" and len(fields) == 2:
            style = fields[1]
        elif keyword == "scale" and len(fields) == 4:
            scale = [_number(field, where) for field in fields[1:]]
        elif keyword == "node" and len(fields) >= 7:
            if scale is None:
                raise ExtractionError(f"{where}: node line before the scale line")
            if fields[1] in nodes:
                raise ExtractionError(f"{where}: node {fields[1]} appears twice")
            resistance = _number(fields[2], where) * scale[0] / 1000.0
            ground = _number(fields[3], where) * scale[1] / 1000.0
            nodes[fields[1]] = (resistance, ground)
        elif keyword == "equiv" and len(fields) == 3:
            equivalents.append((fields[1], fields[2]))
        elif keyword == "cap" and len(fields) == 4:
            if scale is None:
                raise ExtractionError(f"{where}: cap line before the scale line")
            caps.append((fields[1], fields[2], _number(fields[3], where) * scale[1] / 1000.0))
        else:
            raise ExtractionError(f"{where} is not a line we read: {line!r}")

    if style != STYLE:
        raise ExtractionError(f"{path} was extracted with style {style}, not {STYLE}")
    if not nodes:
        raise ExtractionError(f"{path} has no node line")

    # every label name to the node that Magic named
    owner = {name: name for name in nodes}
    for first, second in equivalents:
        if first in owner and second not in owner:
            owner[second] = owner[first]
        elif second in owner and first not in owner:
            owner[first] = owner[second]
        elif first not in owner or owner[first] != owner[second]:
            raise ExtractionError(f"{path}: equiv {first} {second} does not join a label to a node")

    line_nodes = []
    for line in range(1, table.LINES + 1):
        ends = []
        for end in ("a", "b"):
            label = table.line_label(line, end)
            if label not in owner:
                raise ExtractionError(f"{path} has no node line for label {label}")
            ends.append(owner[label])
        if ends[0] != ends[1]:
            raise ExtractionError(f"{path}: the two ends of line {line} are on different nodes "
                                  f"({ends[0]} and {ends[1]})")
        line_nodes.append(ends[0])
    if len(set(line_nodes)) != table.LINES:
        raise ExtractionError(f"{path}: lines share a node ({line_nodes}), so two lines are shorted")

    # coupling by line pair
    line_of = {node: line for line, node in enumerate(line_nodes, start=1)}
    coupling = {(1, 2): 0.0, (2, 3): 0.0, (1, 3): 0.0}
    for first, second, value in caps:
        if first not in line_of or second not in line_of:
            raise ExtractionError(f"{path}: coupling between {first} and {second}, "
                                  f"which are not lines 1 to 3")
        pair = tuple(sorted((line_of[first], line_of[second])))
        coupling[pair] += value

    # Magic couples only facing edges, so lines 1 and 3 have no cap line and take zero.
    for pair in ((1, 2), (2, 3)):
        if coupling[pair] <= 0:
            raise ExtractionError(f"{path} gives no coupling between lines {pair[0]} and {pair[1]}")

    return ExtractedLayout(
        resistance_ohm=tuple(nodes[node][0] for node in line_nodes),
        ground_ff=tuple(nodes[node][1] for node in line_nodes),
        coupling_ff=coupling,
    )


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ExtractionError(f"{where}: {text!r} is not a number") from None


def per_unit_length(short_layout, short, long_layout, long):
    """Record entry from the short and long layouts of one geometry."""
    length = long_layout.length_um - short_layout.length_um

    def slope(short_value, long_value):
        return (long_value - short_value) / length

    geometry = Geometry(
        geometry=short_layout.geometry,
        layer=short_layout.layer,
        width_um=short_layout.width_um,
        spacing_um=short_layout.spacing_um,
        r_ohm_per_um=tuple(map(slope, short.resistance_ohm, long.resistance_ohm)),
        c_ground_ff_per_um=tuple(map(slope, short.ground_ff, long.ground_ff)),
        c12_ff_per_um=slope(short.coupling_ff[(1, 2)], long.coupling_ff[(1, 2)]),
        c23_ff_per_um=slope(short.coupling_ff[(2, 3)], long.coupling_ff[(2, 3)]),
        c13_ff_per_um=slope(short.coupling_ff[(1, 3)], long.coupling_ff[(1, 3)]),
    )

    positive = (*geometry.r_ohm_per_um, *geometry.c_ground_ff_per_um,
                geometry.c12_ff_per_um, geometry.c23_ff_per_um)
    if min(positive) <= 0 or geometry.c13_ff_per_um < 0:
        raise ExtractionError(f"{geometry.geometry}: the {short_layout.name} and {long_layout.name} "
                              f"extractions give a value of zero or less per um ({geometry})")
    return geometry


def extract(layout_dir=LAYOUT_DIR, run_dir=RUN_DIR, out=RECORD_PATH, layouts=None):
    """Extract every layout in a run folder and write the record to out."""
    layouts = table.layouts() if layouts is None else layouts
    run_dir = magic.clear(run_dir, layouts, (".mag", ".ext"))

    # Magic works on copies, so it never writes next to the committed layouts.
    for layout in layouts:
        source = Path(layout_dir) / f"{layout.name}.mag"
        if not source.is_file():
            raise ExtractionError(f"layout {source} is missing")
        shutil.copyfile(source, run_dir / source.name)

    try:
        magic.run_magic(magic.SCRIPTS / "extract.tcl", run_dir, layouts)
    except magic.MagicError as error:
        raise ExtractionError(str(error)) from None

    geometries = []
    for _, group in groupby(layouts, key=lambda layout: layout.geometry):
        group = sorted(group, key=lambda layout: layout.length_um)
        if len(group) != 2:
            raise ExtractionError(f"geometry {group[0].geometry} needs exactly two lengths, "
                                  f"not {[layout.length_um for layout in group]}")
        short, long = (parse_ext(run_dir / f"{layout.name}.ext") for layout in group)
        geometries.append(per_unit_length(group[0], short, group[1], long))

    write_record(geometries, out)
    return geometries
