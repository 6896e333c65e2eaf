import math
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from dacrel.cells.kitcells import CELLS
from dacrel.cells.library import committed_axes
from dacrel.cells.liberty import (Arc, Cell, Leakage, Library, LibertyError, Limits, Pin, area_from_lef, bilinear,
                                  check_limits, floor_number, input_limits, kit_cell_name, liberty_number,
                                  liberty_text, load_limit, output_limits, write_liberty)
from dacrel.cells.tables import read_cells
from dacrel.kit import liberty_header, liberty_path
from test_cell_axes import worst_net
from test_liberty import build_cell, build_library, cell_record, load_case
from watched import run_watched

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases" / "cells"
RC_NETLIST = CASES / "limits_rc_net.v"
RC_PARASITICS = CASES / "limits_rc_net.spef.txt"
GATE_NETLIST = CASES / "limits_a222oi.v"
REPORT = ROOT / "lib" / "arcs_tt.csv"

# the ends of every committed axis, in the file's units
TRANSITION_END_NS = 10.0
LOAD_END_PF = 3.0


# a failure detector for a hung sta, not a limit on any computation
WATCHDOG_SECONDS = 120

NS = 1e-9
PF = 1e-12


# the committed tables rebuilt as a model

def committed_library(path=COMMITTED):
    """The library as a model, from the tables and pin charges of a written Liberty read back, with each cell's
    function and leakage from the same file and its area from the kit's LEF. An input with no arc is left out."""
    tables = read_cells(path, list(CELLS))
    parsed = parse_liberty(Path(path).read_text())
    cells = []
    for short, spec in CELLS.items():
        read = tables[short]
        group = select_cell(parsed, kit_cell_name(short))
        pins = [Pin(pin, "input", capacitance=max(read.capacitances[pin]), rise_capacitance=read.capacitances[pin][0],
                    fall_capacitance=read.capacitances[pin][1]) for pin in spec.inputs]
        pins.append(Pin(spec.output, "output"))
        arcs = []
        for related, (arc,) in read.arcs.items():
            first = arc.tables["cell_rise"]
            arcs.append(Arc(related_pin=related, pin=spec.output, timing_sense=arc.timing_sense,
                            index_1=first.index_1, index_2=first.index_2,
                            **{name: tuple(tuple(float(value) for value in row) for row in table.values)
                               for name, table in arc.tables.items()}))
        leakage = tuple(Leakage(str(state["when"]).strip('"'), float(state["value"]) * 1e-9)
                        for state in group.get_groups("leakage_power"))
        cells.append(Cell(name=kit_cell_name(short), area=area_from_lef(short),
                          functions={spec.output: str(select_pin(group, spec.output)["function"]).strip('"')},
                          pins=tuple(pins), leakage=leakage,
                          cell_leakage_power=float(group["cell_leakage_power"]) * 1e-9, arcs=tuple(arcs),
                          left_out=tuple((spec.output, pin) for pin in spec.inputs if pin not in read.arcs)))
    return Library(name="dacrel_hd__tt_025C_1v80", corner="tt", vdd=1.8, temp=25,
                   thresholds=liberty_header(liberty_path()), cells=tuple(cells))


@pytest.fixture(scope="module")
def committed():
    return parse_liberty(COMMITTED.read_text())


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    path = write_liberty(committed_library(), tmp_path_factory.mktemp("limits") / "dacrel_hd__tt_025C_1v80.lib")
    return path, parse_liberty(path.read_text())


def output_pin(parsed, cell):
    return select_pin(select_cell(parsed, kit_cell_name(cell)), CELLS[cell].output)


# max_capacitance by hand from the committed tables

def hand_crossing(pin):
    """The least load (pF) at which a row of any transition table of the pin passes the table's last input
    transition, interpolated between the two loads around it; inf when no row does."""
    least = math.inf
    for timing in pin.get_groups("timing"):
        for name in ("rise_transition", "fall_transition"):
            table = timing.get_group(name)
            end = float(table.get_array("index_1")[0][-1])
            loads = [float(value) for value in table.get_array("index_2")[0]]
            for row in table.get_array("values"):
                row = [float(value) for value in row]
                assert row[0] <= end
                for column in range(1, len(loads)):
                    if row[column] > end:
                        fraction = (end - row[column - 1]) / (row[column] - row[column - 1])
                        least = min(least, loads[column - 1] + fraction * (loads[column] - loads[column - 1]))
                        break
    return least


@pytest.mark.parametrize("cell, about_pf", [("a222oi_1", 0.312), ("clkinv_1", 1.444)])
def test_max_capacitance_by_hand_from_the_committed_tables(committed, rebuilt, cell, about_pf):
    _, parsed = rebuilt
    crossing = hand_crossing(output_pin(committed, cell))
    written = float(output_pin(parsed, cell)["max_capacitance"])
    # rounded down in the sixth significant digit
    assert written <= crossing < written + 10 ** (math.floor(math.log10(crossing)) - 5)
    assert crossing == pytest.approx(about_pf, abs=0.001)


@pytest.mark.parametrize("cell", list(CELLS))
def test_every_output_stays_within_the_transition_axis_at_its_limit(rebuilt, cell):
    _, parsed = rebuilt
    pin = output_pin(parsed, cell)
    crossing = hand_crossing(pin)
    written = float(pin["max_capacitance"])
    if math.isinf(crossing):
        assert written == LOAD_END_PF
    else:
        assert written <= crossing < written + 10 ** (math.floor(math.log10(crossing)) - 5)


@pytest.mark.parametrize("cell", ["buf_8", "inv_4"])
def test_outputs_that_never_reach_the_transition_end_keep_the_load_end(rebuilt, cell):
    _, parsed = rebuilt
    assert math.isinf(hand_crossing(output_pin(parsed, cell)))
    assert float(output_pin(parsed, cell)["max_capacitance"]) == LOAD_END_PF


def test_every_pin_carries_max_transition_at_the_axis_end(rebuilt):
    _, parsed = rebuilt
    for cell, spec in CELLS.items():
        group = select_cell(parsed, kit_cell_name(cell))
        for pin in spec.inputs + (spec.output,):
            assert float(select_pin(group, pin)["max_transition"]) == TRANSITION_END_NS, f"{cell} {pin}"
    assert all(attribute.name != "default_max_transition" for attribute in parsed.attributes)


def test_cells_with_a_left_out_arc_are_dont_use(rebuilt):
    _, parsed = rebuilt
    left_out = {arc.cell for arc in committed_axes(REPORT).values() if not arc.written}
    assert left_out == {"a222oi_1", "mux2i_2"}
    for cell in CELLS:
        group = select_cell(parsed, kit_cell_name(cell))
        flagged = [str(value).strip('"') for value in group.get_attributes("dont_use")]
        assert flagged == (["true"] if cell in left_out else []), cell


def test_dont_use_follows_the_left_out_arcs():
    case = load_case()
    assert "dont_use" not in liberty_text(build_library(case))
    record = cell_record(case, "mux2i_2")
    record["arcs"] = [arc for arc in record["arcs"] if arc["related_pin"] != "S"]
    record["left_out"] = [["Y", "S"]]
    parsed = parse_liberty(liberty_text(build_library(case)))
    assert select_cell(parsed, "sky130_fd_sc_hd__mux2i_2")["dont_use"] == "true"
    assert select_cell(parsed, "sky130_fd_sc_hd__inv_4").get_attributes("dont_use") == []


# the study's nets against the new limits

def test_the_study_worst_net_stays_within_inv_4s_limits(rebuilt):
    _, parsed = rebuilt
    load, slew = worst_net()
    inverter = select_cell(parsed, kit_cell_name("inv_4"))
    assert load <= float(select_pin(inverter, "Y")["max_capacitance"]) * PF
    assert slew <= float(select_pin(inverter, "A")["max_transition"]) * NS


# the load limit on tables written for the test

# Corners of every cell differ; only the last row passes 10, in the last load interval.
INDEX_1 = [0.01, 1.0, 10.0]
INDEX_2 = [0.001, 0.1, 0.5, 3.0]
TABLE = [[0.02, 0.9, 4.1, 8.7],
         [0.5, 1.4, 4.8, 9.6],
         [6.0, 7.2, 8.1, 12.5]]
# 0.5 + (10 - 8.1) / (12.5 - 8.1) * 2.5
CROSSING = 0.5 + 1.9 / 4.4 * 2.5


def test_a_crossing_in_the_last_load_interval():
    assert load_limit(INDEX_1, INDEX_2, TABLE, 10.0) == pytest.approx(CROSSING, rel=1e-12)


def test_the_crossing_is_where_bilinear_lookup_reaches_the_end():
    # on the last row the lookup meets the end; off the grid in both axes it stays below, past the load it passes
    assert bilinear(INDEX_1, INDEX_2, TABLE, 10.0, CROSSING) == pytest.approx(10.0, rel=1e-12)
    for transition in (0.3, 4.0, 9.9):
        assert bilinear(INDEX_1, INDEX_2, TABLE, transition, CROSSING) < 10.0
    assert bilinear(INDEX_1, INDEX_2, TABLE, 10.0, CROSSING * 1.001) > 10.0 > \
        bilinear(INDEX_1, INDEX_2, TABLE, 10.0, CROSSING * 0.999)


def test_the_least_row_crossing_wins():
    # the middle row now crosses first, in the second load interval: 0.1 + (10 - 1.4) / (30 - 1.4) * 0.4
    table = [TABLE[0], [0.5, 1.4, 30.0, 40.0], TABLE[2]]
    assert load_limit(INDEX_1, INDEX_2, table, 10.0) == pytest.approx(0.1 + 8.6 / 28.6 * 0.4, rel=1e-12)
    assert load_limit(INDEX_1, INDEX_2, table[::-1], 10.0) == pytest.approx(0.1 + 8.6 / 28.6 * 0.4, rel=1e-12)


def test_a_table_that_never_reaches_the_end():
    assert load_limit(INDEX_1, INDEX_2, TABLE[:2] + [[6.0, 7.2, 8.1, 9.9]], 10.0) is None


def test_reaching_the_end_exactly_stays_within_and_just_past_it_crosses():
    assert load_limit(INDEX_1, INDEX_2, TABLE[:2] + [[6.0, 7.2, 8.1, 10.0]], 10.0) is None
    just_past = load_limit(INDEX_1, INDEX_2, TABLE[:2] + [[6.0, 7.2, 8.1, 10.000001]], 10.0)
    assert 3.0 - 2e-6 < just_past < 3.0


def test_a_table_past_the_end_at_its_least_load_fails():
    with pytest.raises(LibertyError, match="row 2 holds 10.1 at the least load"):
        load_limit(INDEX_1, INDEX_2, TABLE[:2] + [[10.1, 10.2, 10.3, 10.4]], 10.0)


@pytest.mark.parametrize("index_1, index_2, table, end, message", [
    (INDEX_1, INDEX_2, None, 10.0, "not a rectangular table"),
    (INDEX_1, INDEX_2, TABLE[:2], 10.0, r"shape \(2, 4\), the axes give \(3, 4\)"),
    (INDEX_1, INDEX_2, [row[:3] for row in TABLE], 10.0, r"shape \(3, 3\)"),
    (INDEX_1, INDEX_2, [TABLE[0], [0.5, 1.4], TABLE[2]], 10.0, "not a rectangular table"),
    (INDEX_1, INDEX_2, [TABLE[0], [0.5, math.nan, 4.8, 9.6], TABLE[2]], 10.0, "row 1, column 1"),
    (INDEX_1, INDEX_2, [TABLE[0], [0.5, "1.4", 4.8, 9.6], TABLE[2]], 10.0, "not a rectangular table"),
    (INDEX_1, [0.001, 0.5, 0.1, 3.0], TABLE, 10.0, "index_2 does not rise strictly"),
    (INDEX_1, None, TABLE, 10.0, "index_2 is not a list of numbers"),
    (INDEX_1, INDEX_2, TABLE, 0.0, "not positive"),
    (INDEX_1, INDEX_2, TABLE, math.inf, "not finite"),
])
def test_a_garbled_or_missing_table_fails(index_1, index_2, table, end, message):
    with pytest.raises(LibertyError, match=message):
        load_limit(index_1, index_2, table, end)


# output limits of cells built for the test

# On the JSON case's inv_4 axes (s, F): the last row passes 10 ns at 1.65 pF in EARLY and at 2.28 pF in LATE,
# 0.3 + (10 - 4) / (16 - 4) * 2.7 and 0.3 + (10 - 4.5) / (12 - 4.5) * 2.7.
EARLY = [[1.1e-11, 2.3e-11, 1.3e-10, 1.2e-09],
         [2.5e-11, 4.1e-11, 1.6e-10, 1.3e-09],
         [1.3e-10, 1.9e-10, 4.9e-10, 2.6e-09],
         [1.1e-09, 1.5e-09, 4.0e-09, 1.6e-08]]
LATE = [[1.2e-11, 2.4e-11, 1.4e-10, 1.1e-09],
        [2.6e-11, 4.2e-11, 1.7e-10, 1.2e-09],
        [1.4e-10, 2.0e-10, 5.0e-10, 2.5e-09],
        [1.2e-09, 1.7e-09, 4.5e-09, 1.2e-08]]
EARLY_PF = 0.3 + 6 / 12 * 2.7
LATE_PF = 0.3 + 5.5 / 7.5 * 2.7
# below 10 ns everywhere
QUIET = [[value / 4 for value in row] for row in EARLY]


def inverter_with(rise, fall):
    record = cell_record(load_case(), "inv_4")
    record["arcs"][0].update(rise_transition=rise, fall_transition=fall)
    return build_cell(record)


def written_pf(limits):
    return float(liberty_number(limits.max_capacitance / PF))


@pytest.mark.parametrize("rise, fall", [(EARLY, LATE), (LATE, EARLY), (EARLY, QUIET), (QUIET, EARLY)])
def test_the_earlier_of_rise_and_fall_wins(rise, fall):
    limits = output_limits(inverter_with(rise, fall), "Y")
    assert written_pf(limits) == float(floor_number(EARLY_PF))
    assert written_pf(limits) <= EARLY_PF
    assert (limits.max_transition, limits.uneven) == (1e-8, False)


@pytest.mark.parametrize("rise, fall", [(LATE, QUIET), (QUIET, LATE)])
def test_one_crossing_table_sets_the_limit(rise, fall):
    assert written_pf(output_limits(inverter_with(rise, fall), "Y")) == float(floor_number(LATE_PF))


def test_a_quiet_output_keeps_the_load_end():
    assert output_limits(inverter_with(QUIET, QUIET), "Y").max_capacitance == 3e-12


def mux_with(tables, transition_ends=(1e-8, 1e-8, 1e-8)):
    """The JSON case's mux2i_2 with the transition tables of A0, A1 and S replaced, on inv_4's axes."""
    record = cell_record(load_case(), "mux2i_2")
    assert [arc["related_pin"] for arc in record["arcs"]] == ["A0", "A1", "S"]
    for arc, table, end in zip(record["arcs"], tables, transition_ends):
        arc.update(index_1=[1e-11, 1e-10, 1e-9, end], index_2=[5e-16, 2e-14, 3e-13, 3e-12], cell_rise=EARLY,
                   cell_fall=EARLY, rise_transition=table, fall_transition=table, rise_power=None, fall_power=None)
    return build_cell(record)


@pytest.mark.parametrize("tables", [(EARLY, LATE, QUIET), (LATE, EARLY, QUIET), (QUIET, LATE, EARLY)])
def test_the_earlier_of_the_arcs_wins(tables):
    limits = output_limits(mux_with(tables), "Y")
    assert written_pf(limits) == float(floor_number(EARLY_PF))


@pytest.mark.parametrize("ends", [(9e-9, 1e-8, 1e-8), (1e-8, 9e-9, 1e-8), (1e-8, 1e-8, 9e-9)])
def test_the_least_transition_end_is_the_limit_in_any_order(ends):
    # LATE's last row passes 9 ns at 0.3 + (9 - 4.5) / (12 - 4.5) * 2.7 pF
    limits = output_limits(mux_with((LATE, LATE, LATE), ends), "Y")
    assert (limits.max_transition, limits.uneven) == (9e-9, True)
    assert written_pf(limits) == float(floor_number(0.3 + 4.5 / 7.5 * 2.7))


@pytest.mark.parametrize("ends", [(9e-9, 1e-8), (1e-8, 9e-9)])
def test_an_input_whose_arcs_are_left_out_takes_the_least_end_of_the_cell(ends):
    record = cell_record(load_case(), "mux2i_2")
    record["arcs"] = [arc for arc in record["arcs"] if arc["related_pin"] != "S"]
    record["left_out"] = [["Y", "S"]]
    for arc, end in zip(record["arcs"], ends):
        arc["index_1"][-1] = end
    cell = build_cell(record)
    assert input_limits(cell, "S") == Limits(None, 9e-9, True)
    assert input_limits(cell, "A0") == Limits(None, ends[0], False)
    assert input_limits(cell, "A1") == Limits(None, ends[1], False)


def test_an_output_past_the_end_at_its_least_load_fails_the_cell():
    case = load_case()
    record = cell_record(case, "inv_4")
    record["arcs"][0]["fall_transition"][3][0] = 1.001e-8
    with pytest.raises(LibertyError, match="inv_4 Y from A: fall_transition: row 3 holds 10.01 at the least load"):
        build_library(case)


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_a_missing_or_garbled_transition_table_fails_the_cell(table):
    for value in (None, [[1e-9, 2e-9]], [[math.nan] * 4] * 4):
        case = load_case()
        cell_record(case, "inv_4")["arcs"][0][table] = value
        with pytest.raises(LibertyError, match=f"inv_4 Y from A: {table}"):
            build_library(case)


# rounding down

@pytest.mark.parametrize("value, text", [
    (0.3121160359121072, "0.312116"),
    (1.4442750310490586, "1.44427"),
    (1.9999999999, "1.99999"),
    (2.0, "2"),
    (0.94003, "0.94003"),
    (0.9400299999999999, "0.940029"),
    (1234.5678, "1234.56"),
    (3.0e-7, "0.0000003"),
])
def test_floor_number_keeps_six_digits_and_never_rounds_up(value, text):
    floored = floor_number(value)
    assert floored <= Decimal(repr(value)) and float(floored) <= value
    assert liberty_number(float(floored)) == text


@pytest.mark.parametrize("value", [0.0, -0.5, math.nan, "0.3"])
def test_floor_number_refuses_what_is_not_a_positive_number(value):
    with pytest.raises(LibertyError):
        floor_number(value)


# the writer's own check of the limits

@pytest.mark.parametrize("limits, load_end, message", [
    (Limits(3e-12 * (1 + 1e-12), 1e-8, False), 3e-12, "max_capacitance .* lies past the load axis"),
    (Limits(0.0, 1e-8, False), 3e-12, "max_capacitance 0 F is not positive"),
    (Limits(-1e-13, 1e-8, False), 3e-12, "is not positive"),
    (Limits(None, 1e-8, False), 3e-12, "max_capacitance is None, not a number"),
    (Limits(math.nan, 1e-8, False), 3e-12, "not finite"),
    (Limits(3e-12, 0.0, False), 3e-12, "max_transition 0 s is not positive"),
    (Limits(3e-12, 1e-8 * (1 + 1e-12), False), 3e-12, "max_transition .* lies past the input transition axis"),
    (Limits(3e-13, 1e-8, False), None, "an input carries no max_capacitance"),
    (Limits(None, -1e-9, False), None, "is not positive"),
    ((3e-12, 1e-8), 3e-12, "is not a Limits"),
])
def test_limits_just_past_their_bounds_fail(limits, load_end, message):
    with pytest.raises(LibertyError, match=message):
        check_limits("cell Y", limits, 1e-8, load_end)


@pytest.mark.parametrize("limits, load_end", [(Limits(3e-12, 1e-8, False), 3e-12),
                                              (Limits(1e-18, 1e-15, False), 3e-12),
                                              (Limits(None, 1e-8, False), None)])
def test_limits_at_their_bounds_pass(limits, load_end):
    check_limits("cell Y", limits, 1e-8, load_end)


# OpenSTA against the written limits

class StaError(RuntimeError):
    pass


CHECK = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((VIOLATED|MET)\)$")
HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
SECTIONS = ("max slew", "max capacitance")


def run_sta(commands, folder, name):
    """OpenSTA's output of a script; a missing sta, an error, a warning or a hang fails."""
    program = shutil.which("sta")
    if program is None:
        raise StaError("no sta on PATH")
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(commands) + "\n")
    found = run_watched([program, "-no_init", "-no_splash", "-exit", str(script)], folder, WATCHDOG_SECONDS)
    if found is None:
        raise StaError(f"sta ran {name}.tcl for {WATCHDOG_SECONDS} s without ending and was killed")
    returncode, stdout, stderr = found
    text = stdout + stderr
    if returncode != 0 or re.search(r"^(Error|Warning)", text, re.MULTILINE):
        raise StaError(f"sta exited with {returncode} on {name}.tcl:\n{text[-2000:]}")
    return text


def checks(text, marker):
    """{section: {pin: (limit, value, slack, status)}} of the report between `marker begin` and `marker end`;
    a line that is none of a section name, a header, a rule, a check or blank fails."""
    lines = text.splitlines()
    try:
        body = lines[lines.index(f"{marker} begin") + 1:lines.index(f"{marker} end")]
    except ValueError:
        raise StaError(f"sta printed no {marker} report:\n{text[-2000:]}") from None
    found, section = {}, None
    for line in body:
        line = line.strip()
        if not line or HEADER.match(line) or re.fullmatch(r"-+", line):
            continue
        if line in SECTIONS:
            section = found.setdefault(line, {})
            continue
        match = CHECK.match(line)
        if match is None or section is None:
            raise StaError(f"an unparsed line in sta's {marker} report: {line!r}")
        section[match.group(1)] = (float(match.group(2)), float(match.group(3)), float(match.group(4)),
                                   match.group(5))
    return found


def report(marker, options):
    return [f'puts "{marker} begin"', f"report_check_types -max_capacitance -max_slew {options} -digits 4",
            f'puts "{marker} end"']


def test_opensta_reports_a222oi_1_past_its_max_capacitance(rebuilt, tmp_path):
    path, parsed = rebuilt
    limit = float(output_pin(parsed, "a222oi_1")["max_capacitance"])
    commands = [f"read_liberty {{{path}}}", f"read_verilog {{{GATE_NETLIST}}}", "link_design limits_a222oi",
                f"set_load {limit * 1.01:.6g} [get_ports y]", *report("past", "-violators"),
                f"set_load {limit * 0.99:.6g} [get_ports y]", *report("inside", "")]
    text = run_sta(commands, tmp_path, "a222oi")

    past = checks(text, "past")["max capacitance"]["gate/Y"]
    assert past[3] == "VIOLATED"
    assert past[0] == pytest.approx(limit, abs=1e-4) and past[1] == pytest.approx(limit * 1.01, abs=1e-4)
    inside = checks(text, "inside")["max capacitance"]["gate/Y"]
    assert inside[3] == "MET" and inside[1] == pytest.approx(limit * 0.99, abs=1e-4)


def test_opensta_reports_the_receiver_behind_a_resistive_net(rebuilt, tmp_path):
    path, parsed = rebuilt
    commands = [f"read_liberty {{{path}}}", f"read_verilog {{{RC_NETLIST}}}", "link_design limits_rc_net",
                f"read_spef {{{RC_PARASITICS}}}", f"set_input_transition {TRANSITION_END_NS} [get_ports in]",
                *report("violators", "-violators"), *report("worst", "")]
    text = run_sta(commands, tmp_path, "rc_net")

    violators = checks(text, "violators")
    limit, slew, slack, status = violators["max slew"]["receiver/A"]
    assert (limit, status) == (TRANSITION_END_NS, "VIOLATED") and slew > TRANSITION_END_NS and slack < 0
    # the driver stays within its own limits
    assert "driver/Y" not in violators.get("max capacitance", {})
    assert "driver/Y" not in violators["max slew"]
    limit, capacitance, _, status = checks(text, "worst")["max capacitance"]["driver/Y"]
    assert status == "MET"
    assert limit == pytest.approx(float(output_pin(parsed, "clkinv_1")["max_capacitance"]), abs=1e-4)
    # 1.3 pF of wire and inv_4 A
    assert 1.3 < capacitance < 1.32


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="no sta on PATH"):
        run_sta(["puts hello"], tmp_path, "none")


def test_an_sta_error_fails(tmp_path):
    with pytest.raises(StaError, match="exited with"):
        run_sta([f"read_liberty {{{tmp_path / 'absent.lib'}}}"], tmp_path, "absent")


def test_an_unparsed_or_missing_report_fails():
    with pytest.raises(StaError, match="unparsed line"):
        checks("past begin\nmax slew\nreceiver/A  10.0 11.3 -1.3 VIOLATED\npast end\n", "past")
    with pytest.raises(StaError, match="unparsed line"):
        checks("past begin\nreceiver/A  10.0000 11.3186 -1.3186 (VIOLATED)\npast end\n", "past")
    with pytest.raises(StaError, match="no past report"):
        checks("past begin\nmax slew\n", "past")
    assert checks("past begin\n\npast end\n", "past") == {}
