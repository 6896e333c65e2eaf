"""python3 -m dacrel.outputs: NET.sub, the SPEFs and the Verilog of every listed net, and OpenSTA's paths on them."""

import argparse
import subprocess
import sys
from pathlib import Path

from ..drivers.report import replace_block
from ..spice.coupled import VICTIM
from ..spice.errors import SpiceError
from ..spice.ngspice import version_line
from .nets import NET_LIST, NetListError, read_nets
from .playback import (EDGES, LIBRARY, SWITCHING, figures, output_edge, read_setup, run_playback,
                       write_net_files)
from .sta import StaError, run_sta_paths

DOC = Path("doc/outputs.md")
BEGIN = "<!-- outputs: written by python3 -m dacrel.outputs --doc, do not edit by hand -->"
END = "<!-- end of outputs -->"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
        return head + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def block_text(run_text, rows, values):
    lines = [BEGIN, "", run_text, "",
             f"Playback figures of this run, at the list's own onsets (the lead runs are the playback bench's): "
             f"worst ratio {values['worst_error_ratio']:.3f} of the bound over {values['points']} points at the "
             f"receiver's input and {values['worst_output_ratio']:.3f} over {values['output_points']} at its "
             f"output, on {values['nets']} nets, {values['class_mismatches']} class mismatches, "
             f"{values['noise_failures']} noise failure and {values['design_rule_violations']} design-rule "
             "violation.", "",
             "| net | wire | ngspice quiet | playback quiet | OpenSTA NET.spef | OpenSTA x0 / x2 | ngspice same | "
             "ngspice opposite | playback worst ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += rows
    lines += ["", "Paths run from the victim driver's input at 50% to its receiver's output at 50%, in ps. OpenSTA "
              "reads our Liberty, NET.v and the SPEF named, with the inputs' 20 to 80% slew and 5 fF on each "
              "receiver output; x0 / x2 is `read_spef -min` of NET_x0.spef and `-max` of NET_x2.spef.", "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.outputs")
    parser.add_argument("--nets", default=str(NET_LIST))
    parser.add_argument("--out", default="build/outputs")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--doc", action="store_true", help=f"write the report into {DOC}")
    arguments = parser.parse_args(argv)

    try:
        setup = read_setup(out_dir=arguments.out, workers=arguments.workers)
        nets = read_nets(arguments.nets, setup.record)
        outcome = run_playback(nets, setup)
    except (NetListError, SpiceError, ValueError, OSError) as error:
        print(f"outputs: {error}", file=sys.stderr)
        return 1
    if outcome.failed:
        for name, error in sorted(outcome.failed.items()):
            print(f"outputs: {name}: {error}", file=sys.stderr)
        return 1

    status = {row.net: row for row in outcome.nets}
    rows, troubles = [], []
    for net in nets:
        try:
            files = write_net_files(setup, net, outcome.sections[net.name])
            folder = setup.out_dir / "sta" / net.name
            folder.mkdir(parents=True, exist_ok=True)
            plain = run_sta_paths(LIBRARY, files["v"], files["spef"], net.name, folder, net.input_slew_ps)
            bounded = run_sta_paths(LIBRARY, files["v"], None, net.name, folder, net.input_slew_ps,
                                    min_spef=files["x0"], max_spef=files["x2"])
        except (StaError, ValueError, OSError) as error:
            troubles.append(f"{net.name}: {error}")
            continue
        row = status[net.name]
        for edge in EDGES:
            key = (VICTIM, output_edge(setup, net, edge))
            sta = plain.delays_s[key][1] * 1e12
            low, high = (value * 1e12 for value in bounded.delays_s[key])
            if row.status != "timed":
                rows.append(f"| {net.name} | {edge} | design-rule violation, not run | | {sta:.1f} | "
                            f"{low:.1f} / {high:.1f} | | | |")
                continue
            quiet, played = (value * 1e12 for value in outcome.paths[(net.name, edge, "quiet")])
            same, opposite = (outcome.paths[(net.name, edge, scenario)][0] * 1e12 for scenario in SWITCHING[1:])
            rows.append(f"| {net.name} | {edge} | {quiet:.1f} | {played:.1f} | {sta:.1f} | {low:.1f} / {high:.1f} | "
                        f"{same:.1f} | {opposite:.1f} | {row.worst_ratio:.3f} |")
    if troubles:
        for line in troubles:
            print(f"outputs: {line}", file=sys.stderr)
        return 1

    values = figures(outcome)
    run_text = (f"Written by `python3 -m dacrel.outputs --doc` at {commit()} with {version_line().split()[0]} and "
                f"OpenSTA (`sta`), on the {len(nets)} nets of {arguments.nets}: {outcome.decks} scenario decks "
                f"({outcome.decks_run} run, {outcome.decks - outcome.decks_run} from the deck cache), "
                f"{outcome.cpu_s:.0f} s of CPU in ngspice, {outcome.wall_s:.0f} s wall.")
    report = block_text(run_text, rows, values)
    (setup.out_dir / "report.md").write_text(report + "\n")
    if arguments.doc:
        text = DOC.read_text() if DOC.exists() else "# Outputs\n"
        DOC.write_text(replace_block(text, report, BEGIN, END))
    print(f"outputs: wrote NET.sub, the SPEFs and the Verilog of {len(nets)} nets under {setup.out_dir}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
