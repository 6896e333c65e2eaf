"""The playback bench: NET.sub between each listed net's own cells against the full ladder with the same cells."""

import argparse
import os
import sys

from ..outputs.nets import LEAD_LIST, NET_LIST, read_leads, read_nets
from ..outputs.playback import NetRow, PointRow, figures, read_setup, run_playback
from ..spice.errors import SimulationError
from .rows import write_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench playback")
    parser.add_argument("--nets", default=str(NET_LIST))
    parser.add_argument("--leads", default=str(LEAD_LIST), help="runs with same-direction aggressors ahead")
    parser.add_argument("--out", default="build/outputs")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--rows", default=None, help="CSV of every compared point")
    arguments = parser.parse_args(argv)

    # the library and its side-state record exist at tt alone
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt":
        print(f"playback: the library is characterised at tt only, not at {corner}", file=sys.stderr)
        return 2

    setup = read_setup(out_dir=arguments.out, workers=arguments.workers)
    nets = read_nets(arguments.nets, setup.record)
    outcome = run_playback(nets, setup, leads=read_leads(arguments.leads, nets))
    if arguments.rows:
        write_rows(outcome.points, arguments.rows, PointRow)
        write_rows(outcome.nets, arguments.rows.replace(".csv", "_nets.csv"), NetRow)
    for row in outcome.nets:
        if row.status != "timed":
            print(f"playback: {row.net} is a design-rule violation ({row.total_ff:.1f} fF against "
                  f"max_capacitance {row.max_capacitance_ff:.1f} fF), reported and not timed", file=sys.stderr)
        elif "fails" in (row.held_high, row.held_low):
            print(f"playback: {row.net} is a noise failure (held high {row.held_high}, held low {row.held_low})",
                  file=sys.stderr)
    print(f"playback: {outcome.decks} decks ({outcome.decks_run} run), {outcome.cpu_s:.0f} s of CPU in ngspice, "
          f"{outcome.wall_s:.0f} s wall", file=sys.stderr)
    for name, value in figures(outcome).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if outcome.failed:
        raise SimulationError("; ".join(f"{name}: {error}" for name, error in sorted(outcome.failed.items())))
    return 0
