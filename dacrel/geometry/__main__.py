"""Command line of the geometry step."""

import argparse
import sys
import time
from pathlib import Path

from dacrel.geometry import draw, extract, magic, record, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacrel.geometry")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("draw", help="redraw the layouts in layouts/")
    drawing.add_argument("--out", default=str(draw.LAYOUT_DIR), help="folder to write the layouts in")
    extraction = commands.add_parser("extract", help="extract the layouts and write the RC record")
    extraction.add_argument("--out", default=str(record.RECORD_PATH), help="record to write")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.command == "draw":
            for path in draw.draw(layout_dir=Path(arguments.out)):
                print(f"wrote {path}")
        else:
            geometries = extract.extract(out=arguments.out)
            print(f"wrote {arguments.out} ({len(geometries)} geometries)")
    except (magic.MagicError, extract.ExtractionError, tech.TechError) as error:
        print(f"dacrel.geometry: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.command} took {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
