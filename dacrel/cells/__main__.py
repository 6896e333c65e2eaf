"""python3 -m dacrel.cells: unity-gain thresholds, and our own Liberty of the cells."""

import argparse
import csv
import sys
from pathlib import Path

from ..kit import KitError
from ..spice.errors import SpiceError
from ..spice.pool import Job, run_jobs
from .kitcells import CELLS
from .library import SAMPLE_CELLS, make_library
from .logic import describe_state, threshold_states, truth_table
from .thresholds import describe_side, unity_gain_thresholds

DEFAULT_CELL = "inv_4"
CSV_COLUMNS = ["cell", "pin", "side_state", "v_il", "v_ih", "peak_gain"]


def side_argument(text):
    name, separator, level = text.partition("=")
    if not separator or level not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"a side input is PIN=0 or PIN=1, got {text!r}")
    return name, int(level)


# thresholds

def every_threshold(corner, cache_dir, run_root, workers, log=None):
    """Thresholds of every input of every cell, at each of the pin's threshold states from the cell's truth table."""
    tables = run_jobs([Job(f"{cell} truth table", truth_table, {"cell": cell, "corner": corner, "cache_dir": cache_dir})
                       for cell in CELLS], workers, run_root, label="thresholds: truth tables", log=log)
    sweeps = [Job(f"{table.cell} {pin} {describe_state(state)}", unity_gain_thresholds,
                  {"cell": table.cell, "pin": pin, "side_state": state, "corner": corner, "cache_dir": cache_dir})
              for table in tables for pin in table.inputs for state in threshold_states(table, pin)]
    return run_jobs(sweeps, workers, run_root, label="thresholds: sweeps", log=log)


def threshold_line(result):
    line = f"{result.cell} {result.pin} {result.v_il:.4f} {result.v_ih:.4f}"
    return line + (f" {describe_side(result.side_state)}" if result.side_state else "")


def write_thresholds(path, results, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# written by python3 -m dacrel.cells thresholds --all --corner {corner} --csv FILE\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for result in results:
            side = describe_side(result.side_state) if result.side_state else ""
            writer.writerow([result.cell, result.pin, side, f"{result.v_il:.4f}", f"{result.v_ih:.4f}",
                             f"{result.peak_gain:.3f}"])


def thresholds(arguments):
    if arguments.all:
        if arguments.cell or arguments.pin or arguments.side:
            print("--all takes every input of every cell at its threshold states, so it goes without "
                  "--cell, --pin and --side", file=sys.stderr)
            return 2
        try:
            results = every_threshold(arguments.corner, arguments.cache_dir, arguments.run_dir, arguments.workers,
                                      sys.stderr)
        except (SpiceError, KitError, ValueError) as error:
            print(error, file=sys.stderr)
            return 1
        for result in results:
            print(threshold_line(result))
        if arguments.csv:
            write_thresholds(arguments.csv, results, arguments.corner)
        return 0

    if arguments.csv:
        print("--csv is written by --all only", file=sys.stderr)
        return 2
    cell = arguments.cell or DEFAULT_CELL
    inputs = CELLS[cell].inputs
    pins = [arguments.pin] if arguments.pin else list(inputs)
    named = [name for name, _ in arguments.side]
    if len(set(named)) != len(named):
        print(f"--side names an input twice: {', '.join(named)}", file=sys.stderr)
        return 2
    if len(pins) > 1 and arguments.side:
        print(f"{cell} has inputs {', '.join(inputs)}; name the swept one with --pin "
              "when giving --side", file=sys.stderr)
        return 2
    for pin in pins:
        try:
            result = unity_gain_thresholds(cell, pin, dict(arguments.side), arguments.corner,
                                           cache_dir=arguments.cache_dir, run_dir=arguments.run_dir)
        except (SpiceError, KitError, ValueError) as error:
            print(f"{cell} {pin}: {error}", file=sys.stderr)
            return 1
        print(threshold_line(result))
    return 0


def lib(arguments):
    from ..spice.pool import Stopped, install_handler, raise_stopped, restore_handlers
    cells = arguments.cells or (list(SAMPLE_CELLS) if arguments.sample else list(CELLS))
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        print(f"no such cell: {', '.join(unknown)}; the cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    if arguments.axes and not arguments.sample:
        print("--axes simulates the committed axes once and writes the sample only, so it needs --sample",
              file=sys.stderr)
        return 2

    # the pool takes the signals over while it runs; this covers the decks the owner runs itself
    handlers = install_handler(raise_stopped)
    try:
        _, written = make_library(cells, arguments.out, arguments.corner, cache_dir=arguments.cache_dir,
                                  run_root=arguments.run_root, workers=arguments.workers, sample=arguments.sample,
                                  axes=arguments.axes, log=sys.stderr)
    except (SpiceError, KitError, ValueError) as error:
        print(f"lib: {error}", file=sys.stderr)
        return 1
    except Stopped as stop:
        print(f"lib: stopped by {stop.signal_name}; the decks finished so far stay in {arguments.cache_dir}",
              file=sys.stderr)
        return stop.code
    finally:
        restore_handlers(handlers)

    for path in written:
        print(f"lib: wrote {path}")
    return 0


def states(arguments):
    from .states import LINE_PINS, StateRecordError, write_record
    from .nldm import NldmError
    arcs = []
    for item in arguments.arcs or [f"{cell}:{pin}" for cell, pin in LINE_PINS.items() if cell in MULTI_STATE]:
        cell, separator, pin = item.partition(":")
        if not separator or cell not in CELLS or pin not in CELLS[cell].inputs:
            print(f"states: {item!r} is not CELL:PIN of our cells", file=sys.stderr)
            return 2
        arcs.append((cell, pin))
    try:
        path = write_record(arcs, arguments.library, arguments.report, arguments.out, arguments.corner,
                            arguments.cache_dir, arguments.run_root, arguments.workers, sys.stderr)
    except (SpiceError, KitError, NldmError, StateRecordError, ValueError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    print(f"states: wrote {path}")
    return 0


# the line pins with more than one sensitising state, the only ones whose record needs simulations
MULTI_STATE = ("a222oi_1", "mux2i_2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.cells")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("thresholds", help="V_il and V_ih of cell inputs from ngspice DC sweeps")
    command.add_argument("--cell", choices=sorted(CELLS), default=None, help=f"{DEFAULT_CELL} when left out")
    command.add_argument("--pin", default=None, help="the swept input; every input when left out")
    command.add_argument("--side", type=side_argument, action="append", default=[], metavar="PIN=LEVEL",
                         help="a side input's level, once for each side input")
    command.add_argument("--all", action="store_true",
                         help="every input of every cell, at the side states its truth table gives")
    command.add_argument("--csv", default=None, help="with --all, also write the results to this CSV file")
    command.add_argument("--workers", type=int, default=None, help="ngspice runs at once with --all")
    command.add_argument("--corner", default="tt")
    command.add_argument("--cache-dir", default="build/cache")
    command.add_argument("--run-dir", default="build/run/cells")
    command.set_defaults(run=thresholds)

    command = commands.add_parser("lib", help="characterise the cells and write our Liberty and its sample")
    command.add_argument("--corner", choices=("tt",), default="tt")
    command.add_argument("--sample", action="store_true", help=f"only the sample library ({', '.join(SAMPLE_CELLS)})")
    command.add_argument("--cells", nargs="+", default=None, help="a subset of the cells, for trying out")
    command.add_argument("--axes", default=None, metavar="REPORT",
                         help="simulate once on the axes of this committed arc report instead of refining")
    command.add_argument("--out", default="lib")
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--cache-dir", default="build/cache")
    command.add_argument("--run-root", default="build/run/cells")
    command.set_defaults(run=lib)

    command = commands.add_parser("states", help="record the side state that each grid point of the library holds")
    command.add_argument("--corner", choices=("tt",), default="tt")
    command.add_argument("--arcs", nargs="+", default=None, metavar="CELL:PIN",
                         help="the arcs to record; the line pins with more than one side state when left out")
    command.add_argument("--library", default="lib/dacrel_hd__tt_025C_1v80.lib")
    command.add_argument("--report", default="lib/arcs_tt.csv")
    command.add_argument("--out", default="lib/states_tt.csv")
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--cache-dir", default="build/cache")
    command.add_argument("--run-root", default="build/run/cells")
    command.set_defaults(run=states)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
