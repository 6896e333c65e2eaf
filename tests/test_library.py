import csv
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from dacrel.cells.liberty import bilinear
from dacrel.cells.library import REPORT_COLUMNS, SAMPLE_CELLS, TABLES
from dacrel.cells.thresholds import CELLS

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
SAMPLE = ROOT / "lib" / "sample" / "dacrel_hd_sample__tt_025C_1v80.lib"
REPORT = ROOT / "lib" / "arcs_tt.csv"


@pytest.fixture(scope="module")
def full():
    return parse_liberty(FULL.read_text())


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text())


@pytest.fixture(scope="module")
def report():
    lines = [line for line in REPORT.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    assert rows and tuple(rows[0]) == REPORT_COLUMNS
    return rows


def cell_group(library, cell):
    return select_cell(library, f"sky130_fd_sc_hd__{cell}")


def timing_groups(library, cell):
    output = CELLS[cell].output
    pin = select_pin(cell_group(library, cell), output)
    return {str(group["related_pin"]).strip('"'): group for group in pin.get_groups("timing")}


def table(group, name):
    found = group.get_group(name)
    index_1 = np.array(found.get_array("index_1")[0], dtype=float)
    index_2 = np.array(found.get_array("index_2")[0], dtype=float)
    return index_1, index_2, np.array(found.get_array("values"), dtype=float)


def test_the_library_holds_the_six_cells(full):
    names = sorted(str(group.args[0]).strip('"') for group in full.get_groups("cell"))
    assert names == sorted(f"sky130_fd_sc_hd__{cell}" for cell in CELLS)


# finding 25: the sample is its own library, from the same runs as the full one

def test_the_sample_holds_only_its_cells(sample):
    names = sorted(str(group.args[0]).strip('"') for group in sample.get_groups("cell"))
    assert names == sorted(f"sky130_fd_sc_hd__{cell}" for cell in SAMPLE_CELLS)


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
def test_sample_cells_equal_the_full_library(full, sample, cell):
    ours, theirs = cell_group(sample, cell), cell_group(full, cell)
    for name in ("area", "cell_leakage_power"):
        assert float(ours[name]) == float(theirs[name])
    for pin in CELLS[cell].inputs:
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(select_pin(ours, pin)[name]) == float(select_pin(theirs, pin)[name])
    small, large = timing_groups(sample, cell), timing_groups(full, cell)
    assert sorted(small) == sorted(large) == sorted(CELLS[cell].inputs)
    for pin in small:
        assert str(small[pin]["timing_sense"]) == str(large[pin]["timing_sense"])
        for name in TABLES:
            for mine, other in zip(table(small[pin], name), table(large[pin], name)):
                np.testing.assert_array_equal(mine, other)


# read back against the run's own report

def test_tables_read_back_as_the_run_reported(full, report):
    assert len(report) == sum(len(CELLS[cell].inputs) for cell in CELLS) * len(TABLES)
    for row in report:
        group = timing_groups(full, row["cell"])[row["pin"]]
        assert str(group["timing_sense"]).strip('"') == row["timing_sense"]
        index_1, index_2, values = table(group, row["table"])
        assert (len(index_1), len(index_2)) == (int(row["index_1_points"]), int(row["index_2_points"]))
        # the Liberty keeps six digits in ns, the report six in ps
        assert values[0, 0] * 1e3 == pytest.approx(float(row["first_ps"]), rel=1e-5, abs=0)
        assert values[-1, -1] * 1e3 == pytest.approx(float(row["last_ps"]), rel=1e-5, abs=0)


def test_axes_span_the_specified_range(full):
    for cell in CELLS:
        for group in timing_groups(full, cell).values():
            index_1, index_2, _ = table(group, "cell_rise")
            assert index_1[0] == pytest.approx(0.01, rel=1e-6, abs=0) and index_1[-1] == pytest.approx(10.0, rel=1e-6,
                                                                                                       abs=0)
            assert index_2[0] == pytest.approx(0.0005, rel=1e-6, abs=0) and index_2[-1] == pytest.approx(3.0, rel=1e-6,
                                                                                                         abs=0)
            assert 7 <= len(index_1) <= 15 and 7 <= len(index_2) <= 15


# interpolation on one of our own tables, off the grid in both axes and in the last interval

def test_lookup_off_the_grid_on_our_table(full):
    index_1, index_2, values = table(timing_groups(full, "nand3_2")["A"], "cell_fall")
    last = values[-2:, -2:]
    assert len({float(value) for value in last.ravel()}) == 4, "the cell's corners must all differ"
    x = index_1[-2] + 0.3 * (index_1[-1] - index_1[-2])
    y = index_2[-2] + 0.8 * (index_2[-1] - index_2[-2])
    by_hand = (0.7 * 0.2 * last[0, 0] + 0.7 * 0.8 * last[0, 1] + 0.3 * 0.2 * last[1, 0] + 0.3 * 0.8 * last[1, 1])
    assert bilinear(index_1, index_2, values, x, y, extrapolate=False) == pytest.approx(by_hand, rel=1e-12, abs=0)
    # an interior cell too, whose corners also differ
    i, j = 2, 3
    corner = values[i:i + 2, j:j + 2]
    assert len({float(value) for value in corner.ravel()}) == 4
    x = index_1[i] + 0.25 * (index_1[i + 1] - index_1[i])
    y = index_2[j] + 0.6 * (index_2[j + 1] - index_2[j])
    by_hand = (0.75 * 0.4 * corner[0, 0] + 0.75 * 0.6 * corner[0, 1] + 0.25 * 0.4 * corner[1, 0]
               + 0.25 * 0.6 * corner[1, 1])
    assert bilinear(index_1, index_2, values, x, y, extrapolate=False) == pytest.approx(by_hand, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, index_1[-1] * 1.01, y, extrapolate=False)


def test_every_table_of_the_report_is_scored(report):
    for row in report:
        assert row["worst_midcell_miss_ps"] != "" and row["capped"] in ("True", "False")


# the builder's own arithmetic, on stand-ins

class Tables:
    pin = "A"
    timing_sense = "negative_unate"
    states = ((),)
    index_1 = (1e-11, 1e-10)
    index_2 = (1e-15, 2e-15)
    rise_charge = np.array([[10e-15, 12e-15], [11e-15, 13e-15]])
    fall_charge = np.array([[2e-15, 3e-15], [4e-15, 5e-15]])
    rise_window = np.full((2, 2), 1e-9)
    fall_window = np.full((2, 2), 2e-9)
    misses = {}
    transitions_capped = False
    loads_capped = True
    cell_rise = np.array([[1e-11, 2e-11], [3e-11, 4e-11]])
    rise_transition = cell_rise
    cell_fall = np.array([[-1e-12, 2e-11], [3e-11, 5e-11]])
    fall_transition = cell_rise


class Run:
    cell = "inv_4"
    arcs = (Tables(),)

    class leakage:
        cell_leakage_power = 5e-12


def test_internal_energy_tables_by_hand():
    from dacrel.cells.library import energy_table
    rise = energy_table(Run(), Tables(), "rise", 1.8)
    fall = energy_table(Run(), Tables(), "fall", 1.8)
    # Q V - leakage T - C V^2 for a rising output; the falling one keeps its load
    assert rise[0][1] == pytest.approx(12e-15 * 1.8 - 5e-12 * 1e-9 - 2e-15 * 1.8 ** 2, rel=1e-12, abs=0)
    assert fall[1][0] == pytest.approx(4e-15 * 1.8 - 5e-12 * 2e-9, rel=1e-12, abs=0)


def test_report_rows_leave_a_missing_miss_empty_and_mark_the_cap():
    from dacrel.cells.library import report_rows
    rows = report_rows([Run()])
    assert [row["table"] for row in rows] == list(TABLES)
    assert all(row["worst_midcell_miss_ps"] == "" and row["capped"] for row in rows)
    assert rows[2]["first_ps"] == "-1" and rows[2]["last_ps"] == "50"
