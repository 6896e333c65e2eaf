"""python3 -m dacrel.bench NAME: print a bench's figures as `name = number`."""

import argparse
import importlib
import sys

BENCHES = ("geometry", "line", "proximity", "playback", "paths")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench")
    parser.add_argument("bench", choices=BENCHES)
    arguments, rest = parser.parse_known_args(argv)
    return importlib.import_module(f"dacrel.bench.{arguments.bench}").main(rest)


if __name__ == "__main__":
    sys.exit(main())
