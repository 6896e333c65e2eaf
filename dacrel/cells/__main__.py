"""python3 -m dacrel.cells thresholds: unity-gain thresholds as `cell pin V_il V_ih` lines."""

import argparse
import sys

from ..kit import KitError
from ..spice.errors import SpiceError
from .thresholds import CELLS, describe_side, unity_gain_thresholds


def side_argument(text):
    name, separator, level = text.partition("=")
    if not separator or level not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"a side input is PIN=0 or PIN=1, got {text!r}")
    return name, int(level)


def thresholds(arguments):
    inputs = CELLS[arguments.cell].inputs
    pins = [arguments.pin] if arguments.pin else list(inputs)
    named = [name for name, _ in arguments.side]
    if len(set(named)) != len(named):
        print(f"--side names an input twice: {', '.join(named)}", file=sys.stderr)
        return 2
    if len(pins) > 1 and arguments.side:
        print(f"{arguments.cell} has inputs {', '.join(inputs)}; name the swept one with --pin "
              "when giving --side", file=sys.stderr)
        return 2
    for pin in pins:
        try:
            result = unity_gain_thresholds(arguments.cell, pin, dict(arguments.side), arguments.corner,
                                           cache_dir=arguments.cache_dir, run_dir=arguments.run_dir)
        except (SpiceError, KitError, ValueError) as error:
            print(f"{arguments.cell} {pin}: {error}", file=sys.stderr)
            return 1
        line = f"{result.cell} {result.pin} {result.v_il:.4f} {result.v_ih:.4f}"
        print(line + (f" {describe_side(result.side_state)}" if result.side_state else ""))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.cells")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("thresholds", help="V_il and V_ih of a cell input from an ngspice DC sweep")
    command.add_argument("--cell", choices=sorted(CELLS), default="inv_4")
    command.add_argument("--pin", default=None, help="the swept input; every input when left out")
    command.add_argument("--side", type=side_argument, action="append", default=[], metavar="PIN=LEVEL",
                         help="a side input's level, once for each side input")
    command.add_argument("--corner", default="tt")
    command.add_argument("--cache-dir", default="build/cache")
    command.add_argument("--run-dir", default="build/run/cells")
    arguments = parser.parse_args(argv)
    return thresholds(arguments)


if __name__ == "__main__":
    sys.exit(main())
