"""The geometry bench: the field solve, its second opinion on Magic's record, and five-line ladders at 5 mm."""

import argparse
import math
import sys
import time

from ..geometry import checks, field, tech
from ..geometry.record import RECORD_PATH, RecordError, load_record
from ..kit import KitError
from ..spice.errors import SpiceError
from ..study import five_line


class BenchError(RuntimeError):
    pass


def ratio(value, reference, name):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise BenchError(f"{name}: cannot divide {value} by {reference}")
    return value / reference


def factor(value):
    """How far a positive ratio lies from one, either way (2 for both 2 and 0.5)."""
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"ratio {value} is not a positive number")
    return max(value, 1.0 / value)


def solve(geometry, path=None):
    """Settled Maxwell matrix of one record geometry, with how far its last doubling and a doubled box moved it."""
    section = field.cross_section(geometry, path=path)
    matrix, history = field.settled_matrix(section)
    field.check_maxwell(matrix)
    refinement = history[-1][0]
    wide = field.cross_section(geometry, box_margin_um=2 * section.box_margin_um, path=path)
    settling = {
        "refinement": refinement,
        "grid_change_pct": 100.0 * field.largest_change(history[-2][1], matrix),
        "box_change_pct": 100.0 * field.largest_change(matrix, field.maxwell_matrix(wide, refinement)),
    }
    return matrix, settling


def geometry_figures(geometry, matrix, settling, sheet_ohm):
    """Figures of one geometry, named without its prefix."""
    ground, coupling = field.terms(matrix)
    name = geometry.geometry
    figures = {
        **settling,
        "c13_over_c12": ratio(coupling[(1, 3)], coupling[(1, 2)], f"{name} field c12"),
        "field_c12_ff_per_um": coupling[(1, 2)],
        "field_c23_ff_per_um": coupling[(2, 3)],
        "field_c13_ff_per_um": coupling[(1, 3)],
    }
    for line in (1, 2, 3):
        figures[f"field_c{line}g_ff_per_um"] = ground[line - 1]
    figures["field_c12_over_magic"] = ratio(coupling[(1, 2)], geometry.c12_ff_per_um, f"{name} c12")
    figures["field_c23_over_magic"] = ratio(coupling[(2, 3)], geometry.c23_ff_per_um, f"{name} c23")
    for line in (1, 2, 3):
        figures[f"field_c{line}g_over_magic"] = ratio(ground[line - 1], geometry.c_ground_ff_per_um[line - 1],
                                                      f"{name} c{line}g")
    figures["r_error_pct"] = abs(checks.resistance_error_pct(geometry, sheet_ohm))
    return figures


def summary(per_geometry):
    """Worst figures over the geometries, each from its own per-geometry figures."""
    if not per_geometry:
        raise BenchError("no geometry to summarise")
    return {
        "geometries": len(per_geometry),
        "second_neighbour_ratio": max(figures["c13_over_c12"] for figures in per_geometry.values()),
        "r_error_pct": max(figures["r_error_pct"] for figures in per_geometry.values()),
        "field_coupling_factor": max(factor(figures[key]) for figures in per_geometry.values()
                                     for key in ("field_c12_over_magic", "field_c23_over_magic")),
        "field_ground_factor": max(factor(figures[f"field_c{line}g_over_magic"])
                                   for figures in per_geometry.values() for line in (1, 2, 3)),
    }


def run(record_path=RECORD_PATH, tech_path=None):
    record = load_record(record_path)
    per_geometry = {}
    for name, geometry in record.items():
        matrix, settling = solve(geometry, tech_path)
        sheet = tech.sheet_resistance_ohm(geometry.layer, tech_path)
        per_geometry[name] = geometry_figures(geometry, matrix, settling, sheet)
    return summary(per_geometry), per_geometry


def five_line_figures(record_path=RECORD_PATH, tech_path=None, workers=None, log=sys.stderr):
    """The five-line subset that CI runs: 5 mm, inner pair with the victim, with and without the plane above."""
    record = load_record(record_path)
    thresholds, _ = five_line.victim_thresholds()
    check = five_line.run(record, thresholds, lengths=five_line.CI_LENGTHS_UM, inners=five_line.CI_INNER,
                          workers=workers, tech_path=tech_path, log=log)
    return five_line.figures(check)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench geometry")
    parser.add_argument("--record", default=str(RECORD_PATH), help="RC record to check")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        totals, per_geometry = run(arguments.record)
        print(f"geometry: {len(per_geometry)} field solves in {time.monotonic() - started:.1f} s", file=sys.stderr)
        five = five_line_figures(arguments.record, workers=arguments.workers)
    except (RecordError, tech.TechError, field.FieldError, BenchError, KitError, SpiceError,
            five_line.FiveLineError) as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 1
    print(f"geometry: done in {time.monotonic() - started:.1f} s", file=sys.stderr)

    lines = list(totals.items()) + list(five.items())
    for name, figures in per_geometry.items():
        lines += [(f"{name}_{key}", value) for key, value in figures.items()]
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
