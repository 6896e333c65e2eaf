"""python3 -m dacrel.bench NAME: print a bench's figures as `name = number`."""

import argparse
import sys

from . import line

BENCHES = {"line": line.main}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments, rest = parser.parse_known_args(argv)
    return BENCHES[arguments.bench](rest)


if __name__ == "__main__":
    sys.exit(main())
