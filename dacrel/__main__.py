"""python3 -m dacrel: the study, the five-line table and the tuning runs."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .bench import line, proximity
from .bench.rows import write_rows
from .cells.thresholds import unity_gain_thresholds
from .geometry.field import FieldError
from .geometry.record import RecordError, load_record
from .geometry.tech import TechError
from .kit import KitError, delay_threshold, liberty_header, liberty_path
from .lines.reduce import READINGS
from .lines.table import default_table
from .spice.errors import SimulationError, SpiceError
from .spice.ngspice import NGSPICE, version_line
from .spice.pool import core_count
from .study.cases import (STUDY_COUNT, STUDY_SEED, TUNING_COUNT, TUNING_SEED, CaseFileError, draw, read_cases,
                          write_cases)
from .study.methods import METHODS
from .study.references import SHAPES
from .study.report import histograms, results_text, write_case_table
from .study import five_line
from .study.run import DRIVER, EDGES, EdgeRow, Setup, batches, edge_thresholds, run_study
from .study.speed import measure_speed

STUDY_REPORT = "doc/results.md"
BATCH_SIZE = 10
GEOMETRY_DOC = "doc/geometry.md"


def _commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return result.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def study(arguments):
    try:
        preflight()
        record = load_record()
        if arguments.cases:
            cases = read_cases(arguments.cases, record)
            draw_text = f"the {len(cases)} cases of `{arguments.cases}`"
        else:
            cases = draw(arguments.seed, arguments.count, record)
            draw_text = f"the draw of seed {arguments.seed} ({arguments.count} cases)"
        batch_size = arguments.batch
        batches(cases, batch_size)
    except (KitError, RecordError, CaseFileError, SimulationError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    header_threshold = delay_threshold(liberty_header(liberty_path()))
    driver = unity_gain_thresholds(*DRIVER, cache_dir=arguments.cache_dir, run_dir=str(out / "run" / "main"))
    clock = time.perf_counter()
    table = default_table()
    table_s = time.perf_counter() - clock
    workers = arguments.workers or core_count()
    setup = Setup(record=record, thresholds={edge: edge_thresholds(edge, driver, header_threshold) for edge in EDGES},
                  header_threshold=header_threshold, table=table, methods=METHODS, shapes=SHAPES, workers=workers,
                  cache_dir=arguments.cache_dir, run_root=str(out / "run"))
    outcome = run_study(cases, setup, batch_size)

    write_cases(cases, out / "study_cases.csv")
    write_rows(outcome.rows, out / "edges.csv", EdgeRow)
    write_case_table(outcome.rows, outcome.references, header_threshold, out / "cases.csv")
    written = histograms(outcome.rows, header_threshold, out)
    speed = measure_speed(outcome, setup) if outcome.cases else None
    run = {"command": "python3 -m dacrel study" + (" " + " ".join(arguments.given) if arguments.given else ""),
           "commit": _commit(), "draw": draw_text, "ngspice": version_line().split()[0], "workers": workers,
           "table_s": table_s, "ladder_s": outcome.ladder_seconds, "out": str(out)}
    report = report_path(arguments)
    report.parent.mkdir(parents=True, exist_ok=True)
    # the driver study's block, which `python3 -m dacrel drivers` writes, is carried over as it stands
    from .drivers.report import carried_block, replace_block
    text = results_text(run, outcome, setup, driver, speed, written)
    block = carried_block(report.read_text()) if report.exists() else ""
    report.write_text(replace_block(text, block) if block else text)
    print(f"study: wrote {report}, {out / 'cases.csv'}, {out / 'edges.csv'} and {len(written)} histograms",
          file=sys.stderr)
    return 1 if outcome.failed else 0


def report_path(arguments):
    """doc/results.md for the study draw only, so another draw never overwrites the committed report."""
    if arguments.report:
        return Path(arguments.report)
    if arguments.cases is None and (arguments.seed, arguments.count) == (STUDY_SEED, STUDY_COUNT):
        return Path(STUDY_REPORT)
    return Path(arguments.out) / "results.md"


def preflight():
    """Fail before any work when ngspice or the kit is missing."""
    if shutil.which(NGSPICE) is None:
        raise SimulationError(f"{NGSPICE} is not on PATH")
    liberty_path()


def five_line_table(arguments):
    """The whole five-line check, written into the geometry document between its markers."""
    doc = Path(arguments.doc)
    out = Path(arguments.out)
    try:
        preflight()
        record = load_record()
        text = doc.read_text()
        five_line.replace_block(text, "")
    except (KitError, RecordError, SimulationError, five_line.FiveLineError, OSError) as error:
        print(f"five-line: {error}", file=sys.stderr)
        return 2

    cache = Path(arguments.cache_dir)
    cached = sum(1 for _ in cache.iterdir()) if cache.is_dir() else 0
    start = "from an empty deck cache" if cached == 0 else f"with {cached} decks in the cache at the start"
    workers = arguments.workers or core_count()
    started = time.monotonic()
    try:
        thresholds, header_threshold = five_line.victim_thresholds(arguments.cache_dir, str(out / "run" / "main"))
        check = five_line.run(record, thresholds, workers=workers, cache_dir=arguments.cache_dir,
                              run_root=str(out / "run"))
    except (KitError, SpiceError, FieldError, TechError, five_line.FiveLineError) as error:
        print(f"five-line: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    write_rows(check.changes, out / "changes.csv", five_line.Change)
    run_text = (f"Written by `python3 -m dacrel five-line` at {_commit()} with {version_line().split()[0]}: "
                f"{check.five_nets} five-line and {check.three_nets} three-line nets, each ladder doubled until "
                f"it settled, on {workers} workers in {wall:.0f} s {start}. A rising victim is measured at "
                f"inv_4's V_il ({thresholds['rise'][0]:.4f} of vdd), a falling one at its V_ih "
                f"({thresholds['fall'][0]:.4f}), and both at the header's {header_threshold:.0%}.")
    doc.write_text(five_line.replace_block(text, five_line.block_text(run_text, check)))
    print(f"five-line: wrote {doc} and {out / 'changes.csv'}", file=sys.stderr)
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


def drivers(arguments):
    """The six cells on the study draw's first cases, the model chain against transistor-level nets."""
    from .cells.liberty import LibertyError
    from .cells.states import LINE_PINS, StateRecordError, read_record, single_states
    from .cells.tables import read_cells
    from .drivers import report as driver_report
    from .drivers.chain import read_thresholds
    from .drivers.run import SAMPLE_COUNT, DelayRow, DriverSetup, NoiseRow, PracticeRow, run_drivers

    cells = arguments.cells or list(LINE_PINS)
    unknown = [cell for cell in cells if cell not in LINE_PINS]
    if unknown or len(set(cells)) != len(cells) or arguments.count < 1:
        print(f"drivers: the cells are {', '.join(LINE_PINS)}, each once, and the count is positive",
              file=sys.stderr)
        return 2
    out = Path(arguments.out)
    try:
        preflight()
        record = load_record()
        cases = draw(STUDY_SEED, STUDY_COUNT, record)[:arguments.count]
        library = read_cells(arguments.library, cells)
        kit = read_cells(liberty_path(), cells)
        thresholds = {cell: read_thresholds(arguments.thresholds, cell, LINE_PINS[cell]) for cell in cells}
        states = read_record(arguments.states, single_states(cells, cache_dir=arguments.cache_dir,
                                                             run_dir=str(out / "run" / "main")))
        header_threshold = delay_threshold(liberty_header(liberty_path()))
        default_report = arguments.count == SAMPLE_COUNT and sorted(cells) == sorted(LINE_PINS)
        report = Path(arguments.report or (STUDY_REPORT if default_report else out / "results.md"))
        text = report.read_text() if report.exists() else "# Driver study\n"
        driver_report.replace_block(text, "")
    except (KitError, RecordError, LibertyError, StateRecordError, SpiceError, ValueError, OSError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 2

    workers = arguments.workers or core_count()
    setup = DriverSetup(record=record, library=library, kit=kit, states=states, thresholds=thresholds,
                        header_threshold=header_threshold, table=default_table(), workers=workers,
                        cache_dir=arguments.cache_dir, run_root=str(out / "run"))
    outcome = run_drivers(cases, cells, setup, sys.stderr)
    write_rows(outcome.delays, out / "delays.csv", DelayRow)
    write_rows(outcome.noise, out / "noise.csv", NoiseRow)
    write_rows(outcome.practice, out / "practice.csv", PracticeRow)
    command = "python3 -m dacrel drivers" + (" " + " ".join(arguments.given) if arguments.given else "")
    run_text = (f"Written by `{command}` at {_commit()} with {version_line().split()[0]}, on the first "
                f"{len(cases)} cases of the study draw (seed {STUDY_SEED}) and the cells {', '.join(cells)}: "
                f"{outcome.decks} net decks ({outcome.decks_run} run, {outcome.decks - outcome.decks_run} from the deck "
                f"cache) and "
                f"{outcome.ladders} ideal-source ladders, {outcome.cpu_s:.0f} s of CPU in ngspice and its "
                f"workers, {outcome.wall_s:.0f} s wall on {workers} workers.")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(driver_report.replace_block(text, driver_report.block_text(run_text, outcome, cells)))
    print(f"drivers_decks = {outcome.decks}")
    print(f"drivers_decks_run = {outcome.decks_run}")
    print(f"drivers_failed = {len(outcome.failed)}")
    print(f"drivers_cpu_s = {outcome.cpu_s:.1f}")
    for name, error in sorted(outcome.failed.items()):
        print(f"drivers: {name} did not run: {error}", file=sys.stderr)
    print(f"drivers: wrote {report} and the rows under {out}", file=sys.stderr)
    return 1 if outcome.failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel")
    commands = parser.add_subparsers(dest="command", required=True)
    study_parser = commands.add_parser("study", help="every method on the same cases, with doc/results.md")
    chosen = study_parser.add_mutually_exclusive_group()
    chosen.add_argument("--cases", default=None, help="a case file, as the study writes to study_cases.csv")
    chosen.add_argument("--seed", type=int, default=STUDY_SEED)
    study_parser.add_argument("--count", type=int, default=STUDY_COUNT)
    study_parser.add_argument("--out", default="build/study")
    study_parser.add_argument("--report", default=None, help=f"default {STUDY_REPORT} for the study draw, "
                                                             "otherwise results.md under --out")
    study_parser.add_argument("--batch", type=int, default=BATCH_SIZE, help="cases between progress lines")
    study_parser.add_argument("--cache-dir", default="build/cache")
    study_parser.add_argument("--workers", type=int, default=None)
    table = commands.add_parser("five-line", help="the five-line check of every geometry, written into "
                                                  f"{GEOMETRY_DOC}")
    table.add_argument("--doc", default=GEOMETRY_DOC)
    table.add_argument("--out", default="build/five_line")
    table.add_argument("--cache-dir", default="build/cache")
    table.add_argument("--workers", type=int, default=None)
    driving = commands.add_parser("drivers", help="the six cells driving and receiving the study's first nets")
    driving.add_argument("--cells", nargs="+", default=None, help="a subset of the six cells")
    driving.add_argument("--count", type=int, default=6, help="the study draw's first COUNT cases")
    driving.add_argument("--out", default="build/drivers")
    driving.add_argument("--report", default=None, help=f"default {STUDY_REPORT} for the whole sample, "
                                                        "otherwise results.md under --out")
    driving.add_argument("--library", default="lib/dacrel_hd__tt_025C_1v80.lib")
    driving.add_argument("--thresholds", default="lib/thresholds_tt.csv")
    driving.add_argument("--states", default="lib/states_tt.csv")
    driving.add_argument("--cache-dir", default="build/cache")
    driving.add_argument("--workers", type=int, default=None)
    tuning = commands.add_parser("tune", help="both readings of equation 3.16 and the reduction rules on the "
                                              "tuning draw")
    tuning.add_argument("--workers", type=int, default=None)
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    arguments.given = argv[1:]
    Path("build").mkdir(exist_ok=True)
    if arguments.command == "study":
        return study(arguments)
    if arguments.command == "five-line":
        return five_line_table(arguments)
    if arguments.command == "drivers":
        return drivers(arguments)
    return tune(arguments)


if __name__ == "__main__":
    sys.exit(main())
