import itertools
import random
import re
from pathlib import Path

import pytest

from dacrel.cells.logic import (NEGATIVE, NON_UNATE, POSITIVE, LogicError, TruthTable, cached_table, function_text,
                                input_vectors, logic_level, read_table, render_table_deck, sense,
                                sensitising_states, table_deck, table_levels, threshold_states, timing_sense,
                                truth_table)
from dacrel.cells.kitcells import CELLS
from dacrel.kit import KitError, liberty_path
from dacrel.spice.errors import SimulationError
from dacrel.spice.pool import Job, run_jobs

CASES = Path(__file__).parent / "cases" / "cells"
NETLIST = str(CASES / "divider_cells.spice")
MODELS = str(CASES / "stand_in_models.lib")

FUNCTIONS = {
    "buf_8": "A",
    "inv_4": "!A",
    "nand3_2": "!(A&B&C)",
    "a222oi_1": "!((A1&A2) | (B1&B2) | (C1&C2))",
    "mux2i_2": "!((A0&!S) | (A1&S))",
    "clkinv_1": "!A",
    "and2_1": "A&B",
}


def evaluate(function, inputs, vector):
    """A Liberty function of !, &, | and parentheses, evaluated as Python."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|() ]+", function):
        raise ValueError(f"operators other than !, & and | in {function!r}")
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(zip(inputs, vector)))))


def table_of(inputs, rule):
    return TruthTable("test", tuple(inputs), "Y", {vector: int(rule(*vector)) for vector in input_vectors(len(inputs))})


def entries(folder):
    return sorted(path.name for path in Path(folder).iterdir()) if Path(folder).exists() else []


# rail check

@pytest.mark.parametrize("voltage, level", [
    (0.0, 0), (0.1799, 0), (0.18, 0), (0.1801, None),
    (1.8, 1), (1.6201, 1), (1.62, 1), (1.6199, None),
    (0.9, None),
])
def test_output_level_at_the_rail_margin(voltage, level):
    # exactly 10% of the supply from a rail still reads as that rail
    assert logic_level(voltage, 1.8) == level


def test_output_between_the_rails_names_the_vector():
    voltages = {(0, 0): 0.0, (0, 1): 0.1801, (1, 0): 1.8, (1, 1): 1.8}
    with pytest.raises(LogicError, match="settles at 0.1801 V with A=0 B=1, more than 10% of 1.8 V"):
        table_levels(voltages, ("A", "B"), 1.8, "test")


# deck output

def test_table_file_reads_back():
    assert read_table(CASES / "truth_table_good.txt", ("A", "B"), 1.8) == \
        {(0, 0): 0.0, (0, 1): 0.18, (1, 0): 1.62, (1, 1): 1.8}


@pytest.mark.parametrize("name, message", [
    ("truth_table_short.txt", "3 lines for 4 input vectors"),
    ("truth_table_long.txt", "5 lines for 4 input vectors"),
    ("truth_table_blank_line.txt", "line 2: unparsed"),
    ("truth_table_garbled.txt", "line 3: unparsed"),
    ("truth_table_nan.txt", "line 2: unparsed"),
    ("truth_table_missing_column.txt", "line 3: unparsed"),
    ("truth_table_out_of_order.txt", "line 2: input A reads 1.8 V where vector A=0 B=1 holds it at 0 V"),
    ("absent.txt", "unreadable"),
])
def test_garbled_table_file_fails(name, message):
    with pytest.raises(LogicError, match=message):
        read_table(CASES / name, ("A", "B"), 1.8)


# decks on resistor cells

def test_exact_rail_margin_in_a_run_is_cached(tmp_path):
    deck = table_deck("divider_follower", ("A", "B"), "Y", NETLIST, MODELS)
    first, first_hit = cached_table(deck, ("A", "B"), 1.8, tmp_path / "run", tmp_path / "cache")
    second, second_hit = cached_table(deck, ("A", "B"), 1.8, tmp_path / "run", tmp_path / "cache")
    assert (first_hit, second_hit) == (False, True)
    assert first == second == pytest.approx({(0, 0): 0.0, (0, 1): 0.18, (1, 0): 1.62, (1, 1): 1.8}, abs=1e-9)
    assert table_levels(first, ("A", "B"), 1.8, "divider_follower") == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}
    assert entries(tmp_path / "run") == ["deck.sp"]


def test_vector_between_the_rails_fails(tmp_path):
    deck = table_deck("divider_average", ("A", "B"), "Y", NETLIST, MODELS)
    voltages, _ = cached_table(deck, ("A", "B"), 1.8, tmp_path / "run", tmp_path / "cache")
    with pytest.raises(LogicError, match="settles at 0.9000 V with A=0 B=1"):
        table_levels(voltages, ("A", "B"), 1.8, "divider_average")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(KitError, match="has no subcircuit sky130_fd_sc_hd__inv_4"):
        table_deck("sky130_fd_sc_hd__inv_4", ("A",), "Y", NETLIST, MODELS)

    # the same at run time, with the instance naming a subcircuit the netlist lacks
    deck = table_deck("divider_average", ("A", "B"), "Y", NETLIST, MODELS).replace(
        "out divider_average", "out divider_missing")
    with pytest.raises(SimulationError):
        cached_table(deck, ("A", "B"), 1.8, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []
    assert entries(tmp_path / "run") == ["deck.sp"]


def test_ports_unlike_the_cell_fail():
    with pytest.raises(KitError, match="ports"):
        table_deck("divider_average", ("A", "C"), "Y", NETLIST, MODELS)


def test_unknown_kit_or_corner_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        truth_table("inv_4", kit="nokit", cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    with pytest.raises(KitError, match="no section 'nocorner'"):
        truth_table("inv_4", corner="nocorner", cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    assert entries(tmp_path) == []


def test_deck_names_the_kit_through_pdk_root():
    deck = render_table_deck("a222oi_1")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck
    assert "Xcell in_a1 in_a2 in_b1 in_b2 in_c1 in_c2 0 0 vdd vdd out sky130_fd_sc_hd__a222oi_1" in deck
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control[1] == "set num_threads=1"
    assert sum(line.strip() == "op" for line in control) == 1
    assert sum(line.strip().startswith("foreach") for line in control) == 6


# function text on made-up tables

def test_every_three_input_function_evaluates_back():
    inputs = ("A", "B", "C")
    vectors = input_vectors(3)
    for outputs in itertools.product((0, 1), repeat=8):
        table = TruthTable("test", inputs, "Y", dict(zip(vectors, outputs)))
        function = function_text(table)
        assert [evaluate(function, inputs, vector) for vector in vectors] == list(outputs), function


def test_sampled_five_input_functions_evaluate_back():
    inputs = ("A", "B", "C", "D", "E")
    vectors = input_vectors(5)
    draw = random.Random(8)
    for _ in range(40):
        table = TruthTable("test", inputs, "Y", {vector: draw.randint(0, 1) for vector in vectors})
        function = function_text(table)
        assert [evaluate(function, inputs, vector) for vector in vectors] == [table.rows[v] for v in vectors]


@pytest.mark.parametrize("rule, function", [
    (lambda a, b: a ^ b, "(A&!B) | (!A&B)"),
    (lambda a, b: 0, "0"),
    (lambda a, b: 1, "1"),
    (lambda a, b: a | b, "A | B"),
    (lambda a, b: not (a | b), "!(A | B)"),
])
def test_small_functions(rule, function):
    assert function_text(table_of(("A", "B"), rule)) == function


@pytest.mark.parametrize("rows, message", [
    ({(0,): 1}, "exactly one row"),
    ({(0,): 1, (1,): 2}, "not 0 or 1"),
    ({(0,): 1, (1,): True}, "not 0 or 1"),
])
def test_bad_table_fails(rows, message):
    with pytest.raises(ValueError, match=message):
        TruthTable("test", ("A",), "Y", rows)


# sensitisation on made-up tables

@pytest.mark.parametrize("states, fewest", [
    ([(0, 1, 1), (1, 0, 0)], {"B": 1, "C": 0, "D": 0}),
    ([(0, 0, 1), (1, 1, 0)], {"B": 0, "C": 0, "D": 1}),
])
def test_fewest_high_state_wins_in_either_order(states, fewest):
    table = table_of(("A", "B", "C", "D"), lambda a, b, c, d: a and (b, c, d) in states)
    assert len(sensitising_states(table, "A")) == 2
    assert threshold_states(table, "A") == [fewest]


def test_both_senses_make_a_pin_non_unate():
    table = table_of(("A", "B"), lambda a, b: a ^ b)
    assert [sense(table, "A", state) for state in sensitising_states(table, "A")] == [POSITIVE, NEGATIVE]
    assert timing_sense(table, "A") == NON_UNATE
    assert threshold_states(table, "A") == [{"B": 0}]


def test_pin_without_effect_fails():
    table = table_of(("A", "B"), lambda a, b: a)
    assert sensitising_states(table, "B") == []
    with pytest.raises(ValueError, match="does not depend on B"):
        timing_sense(table, "B")
    with pytest.raises(ValueError, match="does not depend on B"):
        threshold_states(table, "B")
    with pytest.raises(ValueError, match="A=1 does not sensitise"):
        sense(table, "B", {"A": 1})


@pytest.mark.parametrize("pin, state, message", [
    ("C", {"A": 1}, "no input 'C'"),
    ("B", {}, r"exactly \['A'\]"),
    ("B", {"A": 1, "C": 0}, r"exactly \['A'\]"),
    ("B", {"A": 2}, "must be 0 or 1"),
])
def test_bad_pin_or_state_fails(pin, state, message):
    with pytest.raises(ValueError, match=message):
        sense(table_of(("A", "B"), lambda a, b: a & b), pin, state)


# the six kit cells at tt

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    jobs = [Job(cell, truth_table, {"cell": cell, "cache_dir": folder / "cache"}) for cell in CELLS]
    return {table.cell: table for table in run_jobs(jobs, workers=2, run_root=folder / "run")}


def test_function_text_of_every_cell(tables):
    for cell, table in tables.items():
        assert (table.inputs, table.output) == (CELLS[cell].inputs, CELLS[cell].output)
        assert len(table.rows) == 2 ** len(table.inputs)
        function = function_text(table)
        assert function == FUNCTIONS[cell]
        assert all(evaluate(function, table.inputs, vector) == level for vector, level in table.rows.items())


def test_tables_agree_with_the_kit_liberty_functions(tables):
    # the kit's tt Liberty is read here only as a second opinion on our runs
    text = liberty_path().read_text()
    for cell, table in tables.items():
        start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
        pin = text.index(f'pin ("{table.output}")', start)
        function = re.search(r'function\s*:\s*"([^"]*)"', text[pin:]).group(1)
        assert all(evaluate(function, table.inputs, vector) == level for vector, level in table.rows.items()), cell


def test_a222oi_1_a1(tables):
    table = tables["a222oi_1"]
    states = sensitising_states(table, "A1")
    assert len(states) == 9
    assert all(state["A2"] == 1 and not (state["B1"] and state["B2"]) and not (state["C1"] and state["C2"])
               for state in states)
    assert threshold_states(table, "A1") == [{"A2": 1, "B1": 0, "B2": 0, "C1": 0, "C2": 0}]
    assert {sense(table, "A1", state) for state in states} == {NEGATIVE}
    assert timing_sense(table, "A1") == NEGATIVE


def test_mux2i_2_s(tables):
    table = tables["mux2i_2"]
    assert sensitising_states(table, "S") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert threshold_states(table, "S") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert [sense(table, "S", state) for state in threshold_states(table, "S")] == [NEGATIVE, POSITIVE]
    assert timing_sense(table, "S") == NON_UNATE
    assert threshold_states(table, "A0") == [{"A1": 0, "S": 0}]


def test_nand3_2_a(tables):
    table = tables["nand3_2"]
    assert sensitising_states(table, "A") == [{"B": 1, "C": 1}]
    assert threshold_states(table, "A") == [{"B": 1, "C": 1}]
    assert timing_sense(table, "A") == NEGATIVE


def test_single_input_cells(tables):
    for cell, expected in (("buf_8", POSITIVE), ("inv_4", NEGATIVE), ("clkinv_1", NEGATIVE)):
        assert threshold_states(tables[cell], "A") == [{}]
        assert timing_sense(tables[cell], "A") == expected
