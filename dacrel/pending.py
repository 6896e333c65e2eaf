"""python3 -m dacrel.pending FILE: refuse a pending list on which an accuracy gate stands."""

import sys
from fnmatch import fnmatchcase
from pathlib import Path

PROJECT = "dacrel"
ACCURACY_CHECKS = ("spec", "arcs", "reference")


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a KEY with a colon, then its reason: {line!r}")
        rows.append((number, parts[0], parts[1]))
    return rows


def is_accuracy_row(key):
    fields = key.split(":")
    name, check = fields[0], fields[1]
    ours = fnmatchcase(PROJECT, name) or name.startswith(f"{PROJECT}-")
    return ours and any(fnmatchcase(gate, check) for gate in ACCURACY_CHECKS)


def accuracy_rows(path):
    return [(number, key) for number, key, _ in read_rows(path) if is_accuracy_row(key)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dacrel.pending FILE", file=sys.stderr)
        return 2
    try:
        found = accuracy_rows(argv[0])
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for number, key in found:
        print(f"pending: {argv[0]}:{number}: {key} is an accuracy gate, which never stands on the list",
              file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
