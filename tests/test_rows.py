import csv
from dataclasses import dataclass

import pytest

from dacrel.bench.rows import write_rows


@dataclass
class Row:
    case: str
    ratio: float


def read(path):
    with path.open() as stream:
        return list(csv.reader(stream))


def test_rows_in_order_under_the_field_names(tmp_path):
    path = tmp_path / "deep" / "rows.csv"
    write_rows([Row("b", 0.5), Row("a", 1.25)], path, Row)
    assert read(path) == [["case", "ratio"], ["b", "0.5"], ["a", "1.25"]]


def test_no_rows_still_write_the_header(tmp_path):
    write_rows([], tmp_path / "rows.csv", Row)
    assert read(tmp_path / "rows.csv") == [["case", "ratio"]]


def test_a_row_of_another_kind_fails(tmp_path):
    @dataclass
    class Other:
        case: str

    with pytest.raises(AttributeError):
        write_rows([Other("a")], tmp_path / "rows.csv", Row)
