import csv
import math
from pathlib import Path

import numpy as np
import pytest

from dacrel.cells.liberty import LibertyError
from dacrel.cells.states import (LINE_PINS, COLUMNS, StateRecordError, parse_state, read_record, state_text)
from dacrel.cells.tables import Table, read_cells
from dacrel.kit import liberty_path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
RECORD = ROOT / "lib" / "states_tt.csv"
CASES = ROOT / "tests" / "cases" / "drivers"

# a table whose four corners all differ, and whose values change along both axes
TABLE = Table((10e-12, 100e-12, 1e-9), (1e-15, 10e-15, 100e-15),
              np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 19.0]]) * 1e-12)


def test_lookup_off_the_grid_in_both_axes():
    value, inside = TABLE.lookup(55e-12, 5.5e-15)
    # halfway along both axes in the first cell: the mean of its four corners
    assert value == pytest.approx((1.0 + 2.0 + 3.0 + 5.0) / 4 * 1e-12)
    assert inside


def test_lookup_in_the_last_interval():
    value, inside = TABLE.lookup(0.55e-9, 55e-15)
    assert value == pytest.approx((5.0 + 9.0 + 11.0 + 19.0) / 4 * 1e-12)
    assert inside


@pytest.mark.parametrize("point, expected", [((2e-9, 100e-15), 19.0 + (19.0 - 9.0) * 1.0 / 0.9 * 1.0),
                                              ((1e-9, 190e-15), 19.0 + (19.0 - 11.0) * 1.0)])
def test_lookup_past_an_axis_is_carried_on_and_marked(point, expected):
    value, inside = TABLE.lookup(*point)
    # (2e-9 - 1e-9) / (1e-9 - 100e-12) of the last transition interval past its end, and 90/90 of the last load
    assert not inside
    assert value == pytest.approx(expected * 1e-12)


@pytest.mark.parametrize("point, expected", [((12e-12, 9e-15), (0, 1)), ((40e-12, 2e-15), (1, 0)),
                                              ((5e-9, 50e-15), (2, 2)), ((1e-12, 0.5e-15), (0, 0))])
def test_nearest_grid_point_in_the_logarithm_of_each_axis(point, expected):
    assert TABLE.nearest(*point) == expected


def test_nearest_needs_positive_values():
    with pytest.raises(LibertyError):
        TABLE.nearest(0.0, 1e-15)


def test_our_library_reads_with_its_pins_and_arcs():
    cells = read_cells(LIBRARY, ["inv_4", "a222oi_1"])
    arc = cells["inv_4"].arc("A")
    assert arc.timing_sense == "negative_unate" and arc.output == "Y"
    assert set(arc.tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert 5e-15 < cells["inv_4"].capacitances["A"][0] < 15e-15
    # B1 is left out of our library
    with pytest.raises(LibertyError):
        cells["a222oi_1"].arc("B1")


def test_the_kits_non_unate_pin_is_refused():
    kit = read_cells(liberty_path(), ["mux2i_2"])
    assert len(kit["mux2i_2"].arcs["S"]) == 2
    with pytest.raises(LibertyError, match="2 timing arcs"):
        kit["mux2i_2"].arc("S")


@pytest.mark.parametrize("name", ["liberty_wrong_unit.lib", "liberty_no_cells.lib", "liberty_open_cell.lib",
                                  "liberty_bad_value.lib", "no_such_file.lib"])
def test_a_broken_library_fails(name):
    with pytest.raises(LibertyError):
        read_cells(CASES / name, ["inv_4"])


def test_a_missing_cell_fails():
    assert read_cells(CASES / "liberty_inv_4_only.lib", ["inv_4"])["inv_4"].arc("A").tables["cell_rise"].values[1, 1] \
        == pytest.approx(0.4e-9)
    with pytest.raises(LibertyError, match="no cell"):
        read_cells(CASES / "liberty_inv_4_only.lib", ["buf_8"])


# the state record

def test_state_text_round_trips():
    side = (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 1), ("C2", 0))
    assert parse_state("a222oi_1", "A1", state_text(side), "here") == side
    assert parse_state("inv_4", "A", state_text(()), "here") == ()


@pytest.mark.parametrize("text", ["A2=1 B1=0", "A2=2 B1=0 B2=0 C1=0 C2=0", "A2=1 A2=1 B2=0 C1=0 C2=0",
                                  "A2 B1=0 B2=0 C1=0 C2=0", "A1=1 B1=0 B2=0 C1=0 C2=0"])
def test_a_garbled_state_fails(text):
    with pytest.raises(StateRecordError):
        parse_state("a222oi_1", "A1", text, "here")


@pytest.mark.parametrize("name", ["states_duplicate.csv", "states_bad_edge.csv", "states_bad_number.csv",
                                  "states_no_header.csv", "states_empty.csv", "no_such_file.csv"])
def test_a_broken_record_fails(name):
    with pytest.raises(StateRecordError):
        read_record(CASES / name, {})


def committed_rows():
    lines = [line for line in RECORD.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_the_committed_record_covers_each_multi_state_line_pin_on_its_grid():
    rows = committed_rows()
    assert tuple(rows[0]) == COLUMNS
    library = read_cells(LIBRARY, ["a222oi_1", "mux2i_2"])
    for cell in ("a222oi_1", "mux2i_2"):
        pin = LINE_PINS[cell]
        table = library[cell].arc(pin).tables["cell_rise"]
        for edge in ("rise", "fall"):
            mine = [row for row in rows if (row["cell"], row["pin"], row["edge"]) == (cell, pin, edge)]
            assert len(mine) == len(table.index_1) * len(table.index_2)


@pytest.mark.parametrize("cell, edge", [("a222oi_1", "rise"), ("a222oi_1", "fall"), ("mux2i_2", "rise"),
                                         ("mux2i_2", "fall")])
def test_the_record_gives_the_state_of_the_nearest_grid_point(cell, edge):
    pin = LINE_PINS[cell]
    record = read_record(RECORD, {})
    table = read_cells(LIBRARY, [cell])[cell].arc(pin).tables["cell_" + edge]
    rows = [row for row in committed_rows() if (row["cell"], row["pin"], row["edge"]) == (cell, pin, edge)]
    for transition, load in ((0.1e-9, 300e-15), (3e-9, 40e-15), (20e-12, 2e-12)):
        # the nearest grid point found here from the record's own rows, in the logarithm of each axis
        best_t = min({float(row["transition_ns"]) for row in rows},
                     key=lambda value: abs(math.log(value * 1e-9 / transition)))
        best_c = min({float(row["load_pf"]) for row in rows}, key=lambda value: abs(math.log(value * 1e-12 / load)))
        expected = next(row for row in rows if float(row["transition_ns"]) == best_t and float(row["load_pf"]) == best_c)
        assert state_text(record.state(cell, pin, edge, table, transition, load)) == expected["state"]


def test_a_single_state_arc_needs_no_rows():
    record = read_record(RECORD, {("inv_4", "A"): ()})
    assert record.state("inv_4", "A", "rise", TABLE, 1e-10, 1e-14) == ()
    with pytest.raises(StateRecordError):
        record.state("clkinv_1", "A", "rise", TABLE, 1e-10, 1e-14)
