import copy
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from dacrel.cells.liberty import (LIMITS, Arc, Cell, Leakage, Library, LibertyError, Pin, area_from_lef, bilinear,
                                  liberty_number, liberty_text, operating_conditions_name, output_limits,
                                  write_liberty)
from dacrel.cells.kitcells import netlist_path, subckt_ports
from dacrel.kit import HEADER_ATTRIBUTES, KitError, liberty_header, liberty_path

CASES = Path(__file__).parent / "cases" / "cells"
LIBRARY_CASE = CASES / "liberty_library.json"
LEF_CASE = CASES / "liberty_macros.lef"

NS = 1e9
PF = 1e12
NW = 1e9
PJ = 1e12


def load_case(path=LIBRARY_CASE):
    return json.loads(Path(path).read_text())


def build_cell(record):
    return Cell(name=record["name"], area=record["area"], functions=record["functions"],
                pins=tuple(Pin(**pin) for pin in record["pins"]),
                leakage=tuple(Leakage(**state) for state in record["leakage"]),
                cell_leakage_power=record["cell_leakage_power"],
                arcs=tuple(Arc(**arc) for arc in record["arcs"]),
                left_out=tuple(tuple(pair) for pair in record.get("left_out", ())))


def build_library(case, thresholds=None):
    return Library(name=case["name"], corner=case["corner"], vdd=case["vdd"], temp=case["temp"],
                   thresholds=thresholds or liberty_header(liberty_path()),
                   cells=tuple(build_cell(record) for record in case["cells"]))


def cell_record(case, short):
    return next(record for record in case["cells"] if record["name"] == f"sky130_fd_sc_hd__{short}")


def arc_record(case, short, related):
    return next(arc for arc in cell_record(case, short)["arcs"] if arc["related_pin"] == related)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    case = load_case()
    path = write_liberty(build_library(case), tmp_path_factory.mktemp("liberty") / "sample.lib")
    return case, path, parse_liberty(path.read_text())


# bilinear lookup

# Corners of every cell differ, so a wrong interval or a wrong weight shows.
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
TABLE = [[1.0, 3.0, 7.0],
         [2.0, 5.0, 11.0],
         [6.0, 8.0, 19.0]]


@pytest.mark.parametrize("x, y, expected", [
    # last interval in both axes, inside: u = v = 1/2, (5 + 11 + 8 + 19) / 4
    (3.0, 35.0, 10.75),
    # past both last points: u = 3/2, v = 4/3 on the corners 5, 8, 11, 19
    # (1/6) 5 - (1/2) 8 - (2/3) 11 + 2 (19)
    (5.0, 60.0, 27.5),
    # before both first points: u = v = -1/2 on 1, 2, 3, 5
    # (9/4) 1 - (3/4) 2 - (3/4) 3 + (1/4) 5
    (0.5, 5.0, -0.25),
    # inside index_1's last interval, past index_2: u = 1/2, v = 4/3
    # -(1/6) 5 - (1/6) 8 + (2/3) 11 + (2/3) 19
    (3.0, 60.0, 107 / 6),
    # past index_1, inside index_2's first interval: u = 3/2, v = 1/2 on 2, 6, 5, 8
    # -(1/4) 2 + (3/4) 6 - (1/4) 5 + (3/4) 8
    (5.0, 15.0, 8.75),
])
def test_bilinear_matches_hand_values(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_returns_the_entries_on_the_grid():
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == TABLE[row][column]


def test_bilinear_on_the_axis_ends_is_on_the_axes():
    assert bilinear(INDEX_1, INDEX_2, TABLE, 4.0, 50.0, extrapolate=False) == 19.0
    assert bilinear(INDEX_1, INDEX_2, TABLE, 1.0, 10.0, extrapolate=False) == 1.0


@pytest.mark.parametrize("x, y, axis", [
    (4.0 * (1 + 1e-12), 30.0, "index_1"),
    (1.0 * (1 - 1e-12), 30.0, "index_1"),
    (3.0, 50.0 * (1 + 1e-12), "index_2"),
    (3.0, 10.0 * (1 - 1e-12), "index_2"),
])
def test_bilinear_off_the_axes_fails_when_asked(x, y, axis):
    with pytest.raises(LibertyError, match=f"off {axis}"):
        bilinear(INDEX_1, INDEX_2, TABLE, x, y, extrapolate=False)
    assert math.isfinite(bilinear(INDEX_1, INDEX_2, TABLE, x, y))


@pytest.mark.parametrize("index_1, index_2, table, message", [
    (INDEX_1, INDEX_2, TABLE[:2], r"shape \(2, 3\), the axes give \(3, 3\)"),
    (INDEX_1, INDEX_2, [row[:2] for row in TABLE], r"shape \(3, 2\)"),
    ([1.0, 2.0, 2.0], INDEX_2, TABLE, "index_1 does not rise strictly"),
    (INDEX_1, [10.0, 50.0, 20.0], TABLE, "index_2 does not rise strictly"),
    ([1.0], INDEX_2, TABLE[:1], "index_1 has 1 point"),
    (INDEX_1, INDEX_2, [[1.0, 3.0, 7.0], [2.0, math.nan, 11.0], [6.0, 8.0, 19.0]], "row 1, column 1"),
    (INDEX_1, INDEX_2, [[1.0, 3.0], [2.0, 5.0, 11.0], [6.0, 8.0, 19.0]], "not a rectangular table"),
])
def test_bilinear_refuses_a_garbled_table(index_1, index_2, table, message):
    with pytest.raises(LibertyError, match=message):
        bilinear(index_1, index_2, table, 2.5, 25.0)


# area from the kit's LEF

@pytest.mark.parametrize("cell, width, height", [("inv_4", 2.30, 2.72), ("mux2i_2", 5.06, 2.72),
                                                  ("a222oi_1", 3.68, 2.72), ("clkinv_1", 1.38, 2.72)])
def test_area_is_the_lef_size(cell, width, height):
    assert area_from_lef(cell) == pytest.approx(width * height, rel=1e-12)


def test_a_cell_missing_from_the_kit_lef_fails():
    with pytest.raises(KitError, match="no MACRO sky130_fd_sc_hd__nocell_1"):
        area_from_lef("nocell_1")


def test_a_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        area_from_lef("inv_4", kit="nokit")


def test_area_of_a_plain_macro_in_our_lef():
    assert area_from_lef("plain_1", lef=LEF_CASE) == pytest.approx(1.38 * 2.72, rel=1e-12)


@pytest.mark.parametrize("cell, message", [
    ("twosizes_1", "2 SIZE statements"),
    ("nosize_1", "0 SIZE statements"),
    ("garbledsize_1", "unparsed SIZE"),
    ("wordsize_1", "unparsed SIZE"),
    ("zerosize_1", "SIZE 0.0 BY 2.72"),
    ("unended_1", "no END before the next MACRO"),
    ("twice_1", "2 times"),
    ("last_1", "has no END"),
])
def test_a_garbled_lef_macro_fails(cell, message):
    with pytest.raises(KitError, match=message):
        area_from_lef(cell, lef=LEF_CASE)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match="unreadable"):
        area_from_lef("inv_4", lef=tmp_path / "none.lef")


# read-back with a Liberty parser

def test_read_back_header(written):
    case, _, library = written
    assert library.args == [case["name"]]
    assert library["delay_model"] == "table_lookup"
    assert library["time_unit"] == "1ns"
    assert library["leakage_power_unit"] == "1nW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    conditions = library.get_group("operating_conditions", "tt_025C_1v80")
    assert (conditions["voltage"], conditions["temperature"]) == (1.8, 25)

    header = liberty_header(liberty_path())
    for name in HEADER_ATTRIBUTES:
        assert library[name] == header[name]


def test_read_back_takes_nothing_else_from_the_kit(written):
    _, _, library = written
    names = {attribute.name for attribute in library.attributes}
    ours = {"delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
            "capacitive_load_unit", "pulling_resistance_unit", "nom_process", "nom_temperature",
            "default_operating_conditions", "slew_derate_from_library", "voltage_map"}
    assert names == ours | set(HEADER_ATTRIBUTES)


def test_read_back_supplies_are_the_kit_netlist_ports(written):
    case, _, library = written
    maps = {entry[0] for entry in library.get_attributes("voltage_map")}
    for record in case["cells"]:
        signals = {pin["name"] for pin in record["pins"]}
        supplies = set(subckt_ports(netlist_path(), record["name"])) - signals
        cell = select_cell(library, record["name"])
        assert {group.args[0] for group in cell.get_groups("pg_pin")} == supplies
        assert maps == supplies


def test_read_back_cell_values(written):
    case, _, library = written
    record = cell_record(case, "mux2i_2")
    cell = select_cell(library, record["name"])
    assert cell["area"] == pytest.approx(record["area"], rel=1e-6)
    assert cell["cell_leakage_power"] == pytest.approx(record["cell_leakage_power"] * NW, rel=1e-6)
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states["A0&A1&S"] == pytest.approx(6.3e-12 * NW, rel=1e-6)

    select = select_pin(cell, "S")
    assert select["direction"] == "input"
    assert select["capacitance"] == pytest.approx(6.8e-15 * PF, rel=1e-6)
    assert select["rise_capacitance"] == pytest.approx(7.1e-15 * PF, rel=1e-6)
    assert select["fall_capacitance"] == pytest.approx(6.5e-15 * PF, rel=1e-6)

    output = select_pin(cell, "Y")
    assert output["function"].value == record["functions"]["Y"]


def test_read_back_timing(written):
    case, _, library = written
    output = select_pin(select_cell(library, "sky130_fd_sc_hd__mux2i_2"), "Y")
    timings = {group["related_pin"].value: group for group in output.get_groups("timing")}
    assert sorted(timings) == ["A0", "A1", "S"]
    assert all(group.get_attributes("when") == [] for group in timings.values())
    assert timings["S"]["timing_sense"].value == "non_unate"
    assert timings["A0"]["timing_sense"].value == "negative_unate"

    arc = arc_record(case, "mux2i_2", "S")
    table = timings["S"].get_group("cell_fall")
    assert table.get_array("index_1")[0] == pytest.approx([value * NS for value in arc["index_1"]], rel=1e-6)
    assert table.get_array("index_2")[0] == pytest.approx([value * PF for value in arc["index_2"]], rel=1e-6)
    assert table.get_array("values")[2][1] == pytest.approx(arc["cell_fall"][2][1] * NS, rel=1e-6)
    transition = timings["S"].get_group("rise_transition").get_array("values")
    assert transition[1][3] == pytest.approx(arc["rise_transition"][1][3] * NS, rel=1e-6)


def test_read_back_internal_power(written):
    case, _, library = written
    output = select_pin(select_cell(library, "sky130_fd_sc_hd__inv_4"), "Y")
    (power,) = output.get_groups("internal_power")
    assert power["related_pin"].value == "A"
    arc = arc_record(case, "inv_4", "A")
    assert power.get_group("fall_power").get_array("values")[0][2] == pytest.approx(arc["fall_power"][0][2] * PJ,
                                                                                    rel=1e-6)
    assert power.get_group("rise_power").get_array("values")[3][3] == pytest.approx(arc["rise_power"][3][3] * PJ,
                                                                                    rel=1e-6)


def test_read_back_limits_are_the_least_last_indices(written):
    _, _, library = written
    inverter = select_pin(select_cell(library, "sky130_fd_sc_hd__inv_4"), "Y")
    assert (inverter["max_capacitance"], inverter["max_transition"]) == (3, 10)
    # the select arc ends at 2 pF, the data arcs at 3 pF; this case's transitions pass 10 ns before either,
    # so the limit is where they cross it (tests/test_liberty_limits.py takes that rule apart)
    mux = select_pin(select_cell(library, "sky130_fd_sc_hd__mux2i_2"), "Y")
    expected = output_limits(build_cell(cell_record(load_case(), "mux2i_2")), "Y")
    assert mux["max_transition"] == 10
    assert mux["max_capacitance"] == pytest.approx(expected.max_capacitance * 1e12, rel=1e-6)
    assert mux["max_capacitance"] < 2


def test_generator_is_named(written):
    _, path, _ = written
    assert "/* Generated by python3 -m dacrel.cells lib --corner tt */" in path.read_text()


# output limits

def limits_of(loads, transitions):
    case = load_case()
    record = cell_record(case, "mux2i_2")
    for arc, load, transition in zip(record["arcs"], loads, transitions):
        arc["index_2"][-1] = load
        arc["index_1"][-1] = transition
    return output_limits(build_cell(record), "Y")


@pytest.mark.parametrize("loads, transitions", [
    ((3e-12, 2.5e-12, 2.9e-12), (1e-8, 1e-8, 9e-9)),
    ((2.5e-12, 3e-12, 2.9e-12), (9e-9, 1e-8, 1e-8)),
    ((2.9e-12, 3e-12, 2.5e-12), (1e-8, 9e-9, 1e-8)),
])
def test_output_limits_take_the_least_in_any_order(loads, transitions):
    limits = limits_of(loads, transitions)
    assert (limits.max_transition, limits.uneven) == (9e-9, True)
    assert 0 < limits.max_capacitance <= 2.5e-12


def test_output_limits_of_even_arcs():
    limits = limits_of((3e-12,) * 3, (1e-8,) * 3)
    assert (limits.max_transition, limits.uneven) == (1e-8, False)
    assert 0 < limits.max_capacitance <= 3e-12


def test_uneven_limits_are_said_in_the_file():
    text = liberty_text(build_library(load_case()))
    mux = text[text.index("sky130_fd_sc_hd__mux2i_2"):]
    inverter = text[text.index("sky130_fd_sc_hd__inv_4"):text.index("sky130_fd_sc_hd__mux2i_2")]
    assert "different loads or input transitions" in mux
    assert "different loads or input transitions" not in inverter


# garbled models

@pytest.mark.parametrize("name, message", [
    ("liberty_shape_mismatch",
     r"sky130_fd_sc_hd__inv_4 Y from A: cell_rise has shape \(3, 4\), the axes give \(4, 4\)"),
    ("liberty_not_finite", r"sky130_fd_sc_hd__inv_4 Y from A: fall_transition holds nan at row 2, column 1"),
    ("liberty_unknown_sense", r"sky130_fd_sc_hd__inv_4 Y from A: timing_sense 'unate' is not one of"),
])
def test_a_garbled_case_fails_before_writing(name, message, tmp_path):
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyError, match=message):
        write_liberty(build_library(load_case(CASES / f"{name}.json")), path)
    assert list(tmp_path.iterdir()) == []


def test_a_model_garbled_after_it_was_built_fails_before_writing(tmp_path):
    library = build_library(load_case())
    library.cells[0].arcs[0].cell_fall[1][2] = math.inf
    with pytest.raises(LibertyError, match="inv_4 Y from A: cell_fall holds inf at row 1, column 2"):
        write_liberty(library, tmp_path / "garbled.lib")
    assert list(tmp_path.iterdir()) == []


def inverter_arc(case):
    return cell_record(case, "inv_4")["arcs"][0]


def drop_mux_arc(case, related):
    record = cell_record(case, "mux2i_2")
    record["arcs"] = [arc for arc in record["arcs"] if arc["related_pin"] != related]


def set_entry(table, row, column, value):
    return lambda case: inverter_arc(case)[table][row].__setitem__(column, value)


def set_arc(field, value):
    return lambda case: inverter_arc(case).__setitem__(field, value)


def set_cell(field, value):
    return lambda case: cell_record(case, "inv_4").__setitem__(field, value)


def set_input(field, value):
    return lambda case: cell_record(case, "inv_4")["pins"][0].__setitem__(field, value)


GARBLED = {
    "index_1 not rising": (set_arc("index_1", [1e-11, 1e-10, 1e-10, 1e-8]), "index_1 does not rise strictly"),
    "index_2 negative": (set_arc("index_2", [-5e-16, 2e-14, 3e-13, 3e-12]), "index_2 holds a negative value"),
    "one transition point": (lambda case: inverter_arc(case).update(
        index_1=[1e-11], **{table: inverter_arc(case)[table][:1] for table in
                            ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                             "rise_power", "fall_power")}), "index_1 has 1 point"),
    "transition at zero": (set_entry("rise_transition", 0, 0, 0.0), "rise_transition holds a value at or below zero"),
    "index in ns": (set_arc("index_1", [1e-11, 1e-10, 1e-9, 1e-6]), "index_1 is 1e-06, at or above"),
    "delay in ns": (set_entry("cell_rise", 3, 3, -1e-6), "the largest entry of cell_rise is 1e-06"),
    "load in pF": (set_arc("index_2", [5e-16, 2e-14, 3e-13, 1e-9]), "index_2 is 1e-09, at or above"),
    "energy in pJ": (set_entry("fall_power", 0, 0, -1e-9), "the largest entry of fall_power is 1e-09"),
    "energy shape": (lambda case: inverter_arc(case)["rise_power"].pop(), r"rise_power has shape \(3, 4\)"),
    "one energy table": (set_arc("fall_power", None), "rise_power is given without the other"),
    "output not a pin": (set_arc("pin", "X"), "'X' is not an output"),
    "related not an input": (set_arc("related_pin", "B"), "'B' is not an input"),
    "arc twice": (lambda case: cell_record(case, "inv_4")["arcs"].append(copy.deepcopy(inverter_arc(case))),
                  "the arc is given twice"),
    "arc missing": (set_cell("arcs", []), "Y: no arc is written to the output"),
    "arc missing, others written": (lambda case: drop_mux_arc(case, "S"), r"no arc from \['S'\]"),
    "left out and written": (lambda case: cell_record(case, "mux2i_2").__setitem__("left_out", [["Y", "S"]]),
                             "Y from S: the arc is both written and left out"),
    "left out twice": (lambda case: (drop_mux_arc(case, "S"), cell_record(case, "mux2i_2").__setitem__(
        "left_out", [["Y", "S"], ["Y", "S"]])), "Y from S: the arc is left out twice"),
    "left out from a stranger": (lambda case: (drop_mux_arc(case, "S"), cell_record(case, "mux2i_2").__setitem__(
        "left_out", [["Y", "B"]])), r"left-out arc \('Y', 'B'\) is not an \(output, input\) pair"),
    "every arc left out": (lambda case: (cell_record(case, "inv_4").__setitem__("arcs", []),
                                         cell_record(case, "inv_4").__setitem__("left_out", [["Y", "A"]])),
                           "Y: no arc is written to the output"),
    "function names a stranger": (set_cell("functions", {"Y": "!(A&B)"}), "names B, which are not inputs"),
    "function unbalanced": (set_cell("functions", {"Y": "!(A"}), "unbalanced parentheses"),
    "function missing": (set_cell("functions", {}), "functions are given for"),
    "capacitance missing": (set_input("rise_capacitance", None), "A: rise_capacitance is missing"),
    "capacitance zero": (set_input("fall_capacitance", 0.0), "A: fall_capacitance 0.0 is not positive"),
    "capacitance in pF": (set_input("capacitance", 1e-9), "A: capacitance is 1e-09, at or above"),
    "output with capacitance": (lambda case: cell_record(case, "inv_4")["pins"][1].__setitem__("capacitance", 1e-15),
                                "an output carries no capacitance"),
    "supply as a pin": (lambda case: cell_record(case, "inv_4")["pins"].append({"name": "VPWR", "direction": "input"}),
                        "VPWR is a supply"),
    "direction": (set_input("direction", "inout"), "direction 'inout' is not input or output"),
    "area zero": (set_cell("area", 0.0), "area 0.0 is not positive"),
    "area not a number": (set_cell("area", "6.256"), "area is '6.256', not a number"),
    "entry not a number": (set_entry("cell_fall", 1, 1, "2.5e-11"), "cell_fall is not a rectangular table"),
    "index not a number": (set_arc("index_2", [5e-16, 2e-14, 3e-13, None]), "index_2 is not a list of numbers"),
    "leakage negative": (lambda case: cell_record(case, "inv_4")["leakage"][1].__setitem__("value", -1e-15),
                         "leakage when '!A' is negative"),
    "leakage in nW": (lambda case: cell_record(case, "inv_4")["leakage"][0].__setitem__("value", 1e-6),
                      "leakage when 'A' is 1e-06, at or above"),
    "leakage state twice": (lambda case: cell_record(case, "inv_4")["leakage"].append({"when": "A", "value": 7e-12}),
                            "leakage when 'A' is given twice"),
    "leakage names a stranger": (lambda case: cell_record(case, "inv_4")["leakage"][0].__setitem__("when", "B"),
                                 "names B, which are not inputs"),
    # the states are 1.5 and 7.4 pW, the slack 1e-9 of the greater
    "total just below the states": (set_cell("cell_leakage_power", 1.5e-12 - 1e-20), "lies outside its states'"),
    "total just above the states": (set_cell("cell_leakage_power", 7.4e-12 + 1e-20), "lies outside its states'"),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_a_garbled_cell_fails(garble):
    mutate, message = GARBLED[garble]
    case = load_case()
    mutate(case)
    with pytest.raises(LibertyError, match=message):
        build_library(case)


@pytest.mark.parametrize("mutate", [
    set_arc("index_1", [1e-11, 1e-10, 1e-9, 0.99e-6]),
    set_entry("cell_rise", 3, 3, -0.99e-6),
    set_arc("index_2", [5e-16, 2e-14, 3e-13, 0.99e-9]),
    set_entry("fall_power", 0, 0, -0.99e-9),
    set_input("capacitance", 0.99e-9),
    set_cell("cell_leakage_power", 1.5e-12 - 1e-22),
    set_cell("cell_leakage_power", 7.4e-12 + 1e-22),
])
def test_values_just_inside_the_limits_pass(mutate):
    case = load_case()
    mutate(case)
    build_library(case)


def test_a_left_out_arc_is_named_in_its_output_pin(tmp_path):
    case = load_case()
    drop_mux_arc(case, "S")
    cell_record(case, "mux2i_2")["left_out"] = [["Y", "S"]]
    path = write_liberty(build_library(case), tmp_path / "left_out.lib")
    text = path.read_text()
    assert text.count("No timing arc from S: left out") == 1
    assert "arcs_tt.csv" in text
    pin = select_pin(select_cell(parse_liberty(text), "sky130_fd_sc_hd__mux2i_2"), "Y")
    assert sorted(str(timing["related_pin"]).strip('"') for timing in pin.get_groups("timing")) == ["A0", "A1"]


def test_limits_are_the_ones_tested():
    assert LIMITS == {"time": 1e-6, "capacitance": 1e-9, "energy": 1e-9, "power": 1e-6}


def test_a_cell_twice_fails():
    case = load_case()
    case["cells"].append(copy.deepcopy(case["cells"][0]))
    with pytest.raises(LibertyError, match="cell sky130_fd_sc_hd__inv_4 is given twice"):
        build_library(case)


def test_no_cells_fails():
    case = load_case()
    case["cells"] = []
    with pytest.raises(LibertyError, match="has no cells"):
        build_library(case)


def header_with(**changes):
    header = dict(liberty_header(liberty_path()))
    for name, value in changes.items():
        if value is None:
            del header[name]
        else:
            header[name] = value
    return header


@pytest.mark.parametrize("header, message", [
    (header_with(slew_upper_threshold_pct_fall=None), "the threshold attributes are"),
    (header_with(slew_derate_from_library=1.0), "the threshold attributes are"),
    (header_with(input_threshold_pct_rise=100.0), "is not a percentage"),
    (header_with(output_threshold_pct_fall=math.nan), "not finite"),
    (header_with(nom_voltage=1.62), "nom_voltage 1.62 V is not the library's vdd 1.8 V"),
])
def test_a_wrong_header_fails(header, message):
    with pytest.raises(LibertyError, match=message):
        build_library(load_case(), thresholds=header)


# ports against the kit netlist

def test_a_pin_the_kit_netlist_lacks_fails_before_writing(tmp_path):
    case = load_case()
    record = cell_record(case, "inv_4")
    record["pins"][0]["name"] = "B"
    record["functions"] = {"Y": "!B"}
    record["arcs"][0]["related_pin"] = "B"
    record["leakage"] = [{"when": "B", "value": 7.4e-12}, {"when": "!B", "value": 1.5e-12}]
    with pytest.raises(LibertyError, match="the kit netlist's ports are"):
        write_liberty(build_library(case), tmp_path / "wrong.lib")
    assert list(tmp_path.iterdir()) == []


def test_a_cell_the_kit_netlist_lacks_fails_before_writing(tmp_path):
    case = load_case()
    cell_record(case, "inv_4")["name"] = "sky130_fd_sc_hd__nocell_1"
    with pytest.raises(LibertyError, match="no subcircuit sky130_fd_sc_hd__nocell_1"):
        write_liberty(build_library(case), tmp_path / "wrong.lib")
    assert list(tmp_path.iterdir()) == []


# names and numbers

@pytest.mark.parametrize("corner, vdd, temp, name", [
    ("tt", 1.8, 25, "tt_025C_1v80"),
    ("ss", 1.6, -40, "ss_n40C_1v60"),
    ("ff", 1.95, 100, "ff_100C_1v95"),
    ("tt", 1.8, 0, "tt_000C_1v80"),
])
def test_operating_conditions_name(corner, vdd, temp, name):
    assert operating_conditions_name(corner, vdd, temp) == name


@pytest.mark.parametrize("vdd, temp", [(1.8, 25.5), (1.805, 25)])
def test_operating_conditions_without_a_name_fail(vdd, temp):
    with pytest.raises(LibertyError, match="no corner name"):
        operating_conditions_name("tt", vdd, temp)


@pytest.mark.parametrize("value, text", [(1e-11 * 1e9, "0.01"), (0.012345678, "0.0123457"), (-0.0, "0"),
                                         (1e-5, "0.00001"), (2.3 * 2.72, "6.256"), (-3.3596e-3, "-0.0033596")])
def test_liberty_number_keeps_six_significant_digits(value, text):
    assert liberty_number(value) == text


def test_points_that_meet_at_six_digits_fail():
    case = load_case()
    inverter_arc(case)["index_1"] = [1e-11, 1.0000001e-11, 1e-9, 1e-8]
    with pytest.raises(LibertyError, match="inv_4 Y from A: index_1: the points 0.01 and 0.01 are not distinct"):
        liberty_text(build_library(case))
