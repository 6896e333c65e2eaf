"""CSV of a bench's scored edges."""

import csv
from dataclasses import fields
from pathlib import Path


def write_rows(rows, path, row_type):
    """One line per row of dataclass `row_type`, under a header of its field names."""
    names = [field.name for field in fields(row_type)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in rows:
            writer.writerow([getattr(row, name) for name in names])
