"""python3 -m dacrel: the line study and the tuning runs."""

import argparse
import subprocess
import sys
from pathlib import Path

from .bench import line, proximity
from .bench.rows import write_rows
from .lines.reduce import P2_READING, READINGS
from .study.cases import STUDY_COUNT, STUDY_SEED, TUNING_COUNT, TUNING_SEED


def _commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return result.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def _table(figures):
    lines = ["| figure | value |", "|---|---|"]
    for name, value in figures.items():
        lines.append(f"| {name} | {value:.4g} |" if isinstance(value, float) else f"| {name} | {value} |")
    return lines


def line_study(arguments):
    out = Path(arguments.out)
    cases, rows, fit_errors, one_pole, threshold = line.run(STUDY_SEED, STUDY_COUNT, P2_READING,
                                                            arguments.workers)
    write_rows(rows, out / "line_edges.csv", line.EdgeRow)
    figures = line.figures(cases, rows, fit_errors, one_pole)
    report = [
        "# Line study",
        "",
        f"Made by `python3 -m dacrel line-study` at commit {_commit()}, on the study draw "
        f"(seed {STUDY_SEED}, {STUDY_COUNT} cases), reading `{P2_READING}` of equation 3.16.",
        f"The gated threshold is {threshold:.0%} of the supply, read from the kit's tt Liberty header. "
        "The stress figures are at 30% and 70%.",
        "Every edge is in line_edges.csv beside this file.",
        "",
        *_table(figures),
        "",
        "Not run here: the coupled lines, Elmore, ramp inputs and the cells, which later steps add.",
    ]
    if fit_errors:
        report.append("")
        report.append("Cases with no model delay: " + ", ".join(fit_errors))
    (out / "line_report.md").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


def tune(arguments):
    for reading in READINGS:
        cases, rows, fit_errors, one_pole, _ = line.run(TUNING_SEED, TUNING_COUNT, reading, arguments.workers)
        print(f"reading {reading}, tuning draw (seed {TUNING_SEED}, {TUNING_COUNT} cases)")
        for name, value in line.figures(cases, rows, fit_errors, one_pole).items():
            print(f"  {name} = {value:.6g}" if isinstance(value, float) else f"  {name} = {value}")

    # the reduction rule per mode, beside the paper's two-pole variants
    print(f"proximity model and its variants, tuning draw (seed {TUNING_SEED}, {TUNING_COUNT} cases)")
    return proximity.main(["--draw", "tuning"] + (["--workers", str(arguments.workers)] if arguments.workers else []))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel")
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("line-study", help="the line study on the study draw, with its report")
    study.add_argument("--out", default="build/study")
    study.add_argument("--workers", type=int, default=None)
    tuning = commands.add_parser("tune", help="both readings of equation 3.16 and the reduction rules on the "
                                              "tuning draw")
    tuning.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    Path("build").mkdir(exist_ok=True)
    if arguments.command == "line-study":
        return line_study(arguments)
    return tune(arguments)


if __name__ == "__main__":
    sys.exit(main())
