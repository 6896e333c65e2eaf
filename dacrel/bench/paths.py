"""The paths bench: OpenSTA with NET.sdf and the x0 / x2 SPEFs against ngspice's own extremes, path by path."""

import argparse
import os
import sys

from ..lines.table import default_table
from ..drivers.report import replace_block
from ..outputs.__main__ import DOC, commit
from ..outputs.nets import NET_LIST, read_nets
from ..outputs.playback import read_setup
from ..outputs.timed_paths import PATH_LIST, PathRow, figures, read_path_list, run_paths, select_nets
from ..spice.errors import SimulationError
from ..spice.ngspice import version_line
from .rows import write_rows

BEGIN = "<!-- paths: written by python3 -m dacrel.bench paths --doc, do not edit by hand -->"
END = "<!-- end of paths -->"


def ps(value):
    return "" if value != value else f"{value:.1f}"


def probe_text(values):
    excess = values["off_diagonal_excess_ps"]
    if excess != excess:
        return "No off-diagonal probe ran."
    if excess < 0:
        return f"Every off-diagonal probe fell short of its extreme, the nearest by {-excess:.2f} ps."
    return (f"An off-diagonal probe went {excess:.2f} ps past its extreme, and "
            f"{values['off_diagonal_beyond_bound']} went past the larger of 5% and 2 ps.")


def block_text(run_text, outcome, values):
    lines = [BEGIN, "", run_text, "",
             f"Figures of this run: worst error {values['worst_error_pct']:.2f}% over {values['paths']} compared "
             f"victim edges (each a min and a max path), {values['undecided']} undecided searches of "
             f"{values['searches']} ({values['decks']} decks, {values['lags']} lags), {values['off_axis_lookups']} "
             f"lookups off a table's axes, {values['noise_failures']} noise failure. {probe_text(values)}", "",
             "| net | wire | stock OpenSTA | OpenSTA with NET.sdf, min / max | ngspice least / greatest | "
             "error min / max (%) | typ (quiet playback) |",
             "|---|---|---|---|---|---|---|"]
    for row in outcome.rows:
        if row.status != "timed":
            status = row.status.replace("_", " ")
            lines.append(f"| {row.net} | {row.edge} | {ps(row.stock_max_ps)} | {status}, no SDF entry | | | |")
            continue
        lines.append(f"| {row.net} | {row.edge} | {ps(row.stock_max_ps)} | {ps(row.sdf_min_ps)} / "
                     f"{ps(row.sdf_max_ps)} | {ps(row.ngspice_least_ps)} / {ps(row.ngspice_greatest_ps)} | "
                     f"{row.min_error_pct:.2f} / {row.max_error_pct:.2f} | {ps(row.typ_ps)} |")
    lines += ["", "Paths run from the victim driver's input at 50% to its receiver's output at 50%, in ps. Stock "
              "OpenSTA reads our Liberty, NET.v and NET.spef alone (one figure for min and max); OpenSTA with "
              "NET.sdf also reads `read_spef -min` NET_x0.spef and `-max` NET_x2.spef.", "",
              "| net | wire | playback least / greatest | its lags | ngspice's lags | wire alone, least / greatest | "
              "stage, playback least / greatest | stage, proximity model least / greatest | decks |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in outcome.rows:
        if row.status != "timed":
            continue
        lines.append(f"| {row.net} | {row.edge} | {ps(row.playback_least_ps)} / {ps(row.playback_greatest_ps)} | "
                     f"{ps(row.playback_least_lag_ps)} / {ps(row.playback_greatest_lag_ps)} | "
                     f"{ps(row.ngspice_least_lag_ps)} / {ps(row.ngspice_greatest_lag_ps)} | "
                     f"{ps(row.wire_least_ps)} / {ps(row.wire_greatest_ps)} | "
                     f"{ps(row.playback_least_stage_ps)} / {ps(row.playback_greatest_stage_ps)} | "
                     f"{ps(row.model_least_stage_ps)} / {ps(row.model_greatest_stage_ps)} | {row.decks} |")
    lines += ["", "Lags are the aggressor inputs' 50% points after the victim input's. The wire alone is the least "
              "and greatest INTERCONNECT over every lag that the playback's search ran; the stage runs from the "
              "driver's input to the receiver's pin, in the playback at its extremes and in the proximity model "
              "with our Liberty's exponentials at the model's own extremes over its seed grid.", "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench paths")
    parser.add_argument("--nets", default=str(NET_LIST))
    parser.add_argument("--paths", default=str(PATH_LIST))
    parser.add_argument("--first", type=int, default=None, help="time only the path list's first nets")
    parser.add_argument("--out", default="build/outputs")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--rows", default=None, help="CSV of every timed path")
    parser.add_argument("--doc", action="store_true", help=f"write the report into {DOC}")
    arguments = parser.parse_args(argv)

    # the library and its side-state record exist at tt alone
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt":
        print(f"paths: the library is characterised at tt only, not at {corner}", file=sys.stderr)
        return 2

    setup = read_setup(out_dir=arguments.out, workers=arguments.workers)
    nets = select_nets(read_nets(arguments.nets, setup.record), read_path_list(arguments.paths), arguments.first)
    outcome = run_paths(nets, setup, default_table())
    if arguments.rows:
        write_rows(outcome.rows, arguments.rows, PathRow)
    for row in outcome.rows:
        if row.status == "timed":
            print(f"paths: {row.net} {row.edge} wire: OpenSTA {row.sdf_min_ps:.1f} / {row.sdf_max_ps:.1f} ps, "
                  f"ngspice {row.ngspice_least_ps:.1f} / {row.ngspice_greatest_ps:.1f} ps "
                  f"({row.min_error_pct:.2f}% / {row.max_error_pct:.2f}%)"
                  + (f", undecided: {row.undecided}" if row.undecided else ""), file=sys.stderr)
        else:
            print(f"paths: {row.net} {row.edge} wire: {row.status.replace('_', ' ')}, not compared", file=sys.stderr)
    for line in outcome.off_axis:
        print(f"paths: off the axes: {line}", file=sys.stderr)
    print(f"paths: {outcome.cpu_s:.0f} s of CPU in ngspice and sta, {outcome.wall_s:.0f} s wall", file=sys.stderr)
    values = figures(outcome)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if arguments.doc and not outcome.failed:
        run_text = (f"Written by `python3 -m dacrel.bench paths --doc` at {commit()} with "
                    f"{version_line().split()[0]} and OpenSTA (`sta`), on the {len(nets)} nets of {arguments.paths}: "
                    f"{outcome.cpu_s:.0f} s of CPU in ngspice and sta, {outcome.wall_s:.0f} s wall (the deck "
                    "cache's hits cost none).")
        text = DOC.read_text() if DOC.exists() else "# Outputs\n"
        DOC.write_text(replace_block(text, block_text(run_text, outcome, values), BEGIN, END))
    if outcome.failed:
        raise SimulationError("; ".join(f"{name}: {error}" for name, error in sorted(outcome.failed.items())))
    return 0
