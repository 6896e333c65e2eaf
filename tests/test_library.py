import csv
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from dacrel.cells.kitcells import CELLS
from dacrel.cells.liberty import bilinear
from dacrel.cells.library import (REPORT_COLUMNS, SAMPLE_CELLS, TABLES, ReportError, committed_axes, left_out,
                                  met_bound, read_report, report_faults, report_rows, write_report)
from dacrel.cells.nldm import RuleMisses, TableAccuracy
from dacrel.pending import read_rows

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
SAMPLE = ROOT / "lib" / "sample" / "dacrel_hd_sample__tt_025C_1v80.lib"
REPORT = ROOT / "lib" / "arcs_tt.csv"
PENDING = ROOT / "signoff" / "pending"
CONFIGURATION = ROOT / "signoff" / "dacrel.toml"
HAND_DECK = ROOT / "tests" / "cases" / "cells" / "mux2i_2_S_hand.sp"


@pytest.fixture(scope="module")
def full():
    return parse_liberty(FULL.read_text())


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text())


@pytest.fixture(scope="module")
def report():
    return read_report(REPORT)


def written_arcs(report):
    return {(row["cell"], row["pin"]) for row in report if row["written"] == "True"}


def written_cells(report):
    return sorted({cell for cell, _ in written_arcs(report)}, key=list(CELLS).index)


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


def test_the_library_holds_every_cell_with_a_written_arc(full, report):
    names = sorted(str(group.args[0]).strip('"') for group in full.get_groups("cell"))
    assert names == sorted(f"sky130_fd_sc_hd__{cell}" for cell in written_cells(report))


def test_signoff_judges_the_cells_of_the_library(report):
    configuration = tomllib.loads(CONFIGURATION.read_text())
    assert configuration["library"]["cells"] == [f"sky130_fd_sc_hd__{cell}" for cell in written_cells(report)]


# finding 25: the sample is its own library, from the same runs as the full one

def test_the_sample_holds_only_its_cells(sample):
    names = sorted(str(group.args[0]).strip('"') for group in sample.get_groups("cell"))
    assert names == sorted(f"sky130_fd_sc_hd__{cell}" for cell in SAMPLE_CELLS)


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
def test_sample_cells_equal_the_full_library(full, sample, report, cell):
    ours, theirs = cell_group(sample, cell), cell_group(full, cell)
    for name in ("area", "cell_leakage_power"):
        assert float(ours[name]) == float(theirs[name])
    for pin in CELLS[cell].inputs:
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(select_pin(ours, pin)[name]) == float(select_pin(theirs, pin)[name])
    small, large = timing_groups(sample, cell), timing_groups(full, cell)
    assert sorted(small) == sorted(large) == sorted(pin for name, pin in written_arcs(report) if name == cell)
    for pin in small:
        assert str(small[pin]["timing_sense"]) == str(large[pin]["timing_sense"])
        for name in TABLES:
            for mine, other in zip(table(small[pin], name), table(large[pin], name)):
                np.testing.assert_array_equal(mine, other)


# read back against the run's own report

def test_tables_read_back_as_the_run_reported(full, report):
    assert len(report) == sum(len(CELLS[cell].inputs) for cell in CELLS) * len(TABLES)
    for row in report:
        cell_written = row["cell"] in written_cells(report)
        groups = timing_groups(full, row["cell"]) if cell_written else {}
        if row["written"] == "False":
            assert row["pin"] not in groups
            continue
        group = groups[row["pin"]]
        assert str(group["timing_sense"]).strip('"') == row["timing_sense"]
        index_1, index_2, values = table(group, row["table"])
        assert (len(index_1), len(index_2)) == (int(row["index_1_points"]), int(row["index_2_points"]))
        # the Liberty keeps six digits in ns, the report six in ps
        assert values[0, 0] * 1e3 == pytest.approx(float(row["first_ps"]), rel=1e-5, abs=0)
        assert values[-1, -1] * 1e3 == pytest.approx(float(row["last_ps"]), rel=1e-5, abs=0)
        committed = committed_axes(REPORT)[(row["cell"], row["pin"])]
        np.testing.assert_allclose(index_1, np.array(committed.index_1) * 1e9, rtol=1e-5, atol=0)
        np.testing.assert_allclose(index_2, np.array(committed.index_2) * 1e12, rtol=1e-5, atol=0)


def test_axes_span_the_specified_range(full, report):
    for cell in written_cells(report):
        for group in timing_groups(full, cell).values():
            index_1, index_2, _ = table(group, "cell_rise")
            assert index_1[0] == pytest.approx(0.01, rel=1e-6, abs=0) and index_1[-1] == pytest.approx(10.0, rel=1e-6,
                                                                                                       abs=0)
            assert index_2[0] == pytest.approx(0.0005, rel=1e-6, abs=0) and index_2[-1] == pytest.approx(3.0, rel=1e-6,
                                                                                                         abs=0)
            assert 7 <= len(index_1) <= 25 and 7 <= len(index_2) <= 25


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


# the accuracy gate between grid points: the committed report against the library and the pending list

def test_every_written_table_meets_the_bound_off_its_grid(report):
    keys = {key for _, key, _ in read_rows(PENDING)}
    assert report_faults(report, keys) == []
    for row in report:
        cells = (int(row["index_1_points"]) - 1) * (int(row["index_2_points"]) - 1)
        assert int(row["check_points"]) == 2 * cells
        assert int(row["off_grid_points"]) > int(row["check_points"])


def report_row(cell="inv_4", pin="A", table="cell_rise", ratio="0.5", written="True", **others):
    row = {"cell": cell, "pin": pin, "timing_sense": "negative_unate", "states": "1", "kept_rise": "1",
           "kept_fall": "1", "index_1_points": "2", "index_2_points": "2", "rounds": "1", "transients": "34",
           "capped": "False", "table": table, "off_grid_points": "7", "check_points": "2", "points_over": "0",
           "worst_ratio": ratio, "worst_kind": "check", "worst_transition_ps": "20", "worst_load_ff": "10",
           "worst_ngspice_ps": "30", "worst_table_ps": "31", "written": written, "first_ps": "10", "last_ps": "90",
           "index_1_ns": "0.01 0.1", "index_2_pf": "0.001 0.1", "probe_points": "0", "rule_misses": "0",
           "rule_excess_ps": "0"}
    row.update(others)
    return row


def arc_rows(ratios, written, cell="inv_4", pin="A"):
    return [report_row(cell, pin, table, ratio, written) for table, ratio in zip(TABLES, ratios)]


@pytest.mark.parametrize("ratio, faults", [("1.001", 1), ("1", 0), ("0.2", 0)])
def test_a_written_table_just_past_the_bound_is_a_fault(ratio, faults):
    assert len(report_faults(arc_rows(["0.5", ratio, "0.5", "0.5"], "True"), set())) == faults


def test_a_left_out_arc_needs_a_row_for_each_table_past_the_bound():
    rows = arc_rows(["1.2", "0.5", "3", "0.5"], "False")
    assert len(report_faults(rows, set())) == 2
    assert report_faults(rows, {"arc:inv_4:A:cell_rise"}) == \
        ["inv_4 A is left out and arc:inv_4:A:cell_fall is not on the pending list"]
    assert report_faults(rows, {"arc:inv_4:A:cell_rise", "arc:inv_4:A:cell_fall"}) == []


def test_a_pending_row_for_a_written_or_unknown_table_is_a_fault():
    rows = arc_rows(["0.5", "0.5", "3", "0.5"], "False")
    keys = {"arc:*", "arc:inv_4:A:cell_fall"}
    assert report_faults(rows, keys) == []
    assert report_faults(rows, keys | {"arc:inv_4:A:cell_rise"}) == \
        ["arc:inv_4:A:cell_rise is on the pending list, but the report has no such table left out past the bound"]
    assert report_faults(arc_rows(["0.5"] * 4, "True"), {"arc:inv_4:A:cell_rise"}) == \
        ["arc:inv_4:A:cell_rise is on the pending list, but the report has no such table left out past the bound"]
    assert len(report_faults(rows, keys | {"arc:nand3_2:A:cell_fall"})) == 1


def test_the_library_names_each_left_out_arc_in_its_output_pin(report):
    text = FULL.read_text()
    cells = {}
    for row in report:
        if row["written"] == "False":
            cells.setdefault(row["cell"], set()).add(row["pin"])
    for cell in written_cells(report):
        start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
        end = text.find("\n  cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        notes = [line for line in body.splitlines() if "No timing arc from" in line]
        if cell not in cells:
            assert notes == []
            continue
        assert len(notes) == 1
        assert notes[0].split("No timing arc from ")[1].split(":")[0] == ", ".join(sorted(cells[cell]))


def run_hand_deck(folder, a0, a1, s_rises, transition_ps, load_ff):
    """Delay and slew (s) of a falling Y from the separate deck, at one side state and S edge."""
    low, high = "0", "1.8"
    text = HAND_DECK.read_text().format(end_ns=f"{1 + transition_ps / 0.6 / 1000:.6g}", load_ff=f"{load_ff:.6g}",
                                        a0_level=high if a0 else low, a1_level=high if a1 else low,
                                        s_from=low if s_rises else high, s_to=high if s_rises else low)
    deck = folder / f"hand_{a0}{a1}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = {name: float(value) for name, value in
             re.findall(r"^(tin|tout|t20|t80)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert done.returncode == 0 and sorted(found) == ["t20", "t80", "tin", "tout"], done.stdout + done.stderr
    return found["tout"] - found["tin"], found["t20"] - found["t80"]


def test_the_worst_point_of_mux2i_2_s_by_a_separate_deck(report, tmp_path):
    """The report's ngspice figure at the worst point of mux2i_2 S fall_transition, and its cause: two side states
    whose falling delays lie within 1 ps while their slews differ more than twice."""
    row = next(row for row in report if (row["cell"], row["pin"], row["table"]) == ("mux2i_2", "S", "fall_transition"))
    assert row["written"] == "False" and float(row["worst_ratio"]) > 1
    point = float(row["worst_transition_ps"]), float(row["worst_load_ff"])
    # Y = !(A0 & !S | A1 & S) falls for A0/A1 = 0/1 with S rising and for 1/0 with S falling
    first = run_hand_deck(tmp_path, 0, 1, True, *point)
    second = run_hand_deck(tmp_path, 1, 0, False, *point)
    slowest = max(first, second, key=lambda found: found[0])
    assert slowest[1] * 1e12 == pytest.approx(float(row["worst_ngspice_ps"]), rel=0.005)
    assert abs(first[0] - second[0]) < 1e-12
    assert max(first[1], second[1]) > 2 * min(first[1], second[1])


def test_a_left_out_arc_that_met_the_bound_is_a_fault():
    assert report_faults(arc_rows(["0.5", "1", "0.5", "0.5"], "False"), set()) == \
        ["inv_4 A is left out, yet each of its tables met the bound"]


def write_rows(path, rows, header=REPORT_COLUMNS):
    with path.open("w", newline="") as stream:
        stream.write("# written by a test\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([row[name] for name in REPORT_COLUMNS])
    return path


def test_a_well_formed_report_reads_back(tmp_path):
    path = write_rows(tmp_path / "arcs.csv", arc_rows(["0.5"] * 4, "True"))
    assert len(read_report(path)) == 4
    arc = committed_axes(path)[("inv_4", "A")]
    assert (arc.index_1, arc.index_2, arc.written) == ((1e-11, 1e-10), (1e-15, 1e-13), True)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:3], "has the tables"),
    (lambda rows: [dict(rows[0], worst_ratio="many")] + rows[1:], "not a number|could not convert"),
    (lambda rows: [dict(rows[0], worst_ratio="nan")] + rows[1:], "not a number"),
    (lambda rows: [dict(rows[0], written="yes")] + rows[1:], "True or False"),
    (lambda rows: [dict(rows[0], written="False")] + rows[1:], "differ"),
    (lambda rows: [dict(rows[0], index_1_ns="0.01")] + rows[1:], "rising positive"),
    (lambda rows: [dict(rows[0], index_2_pf="0.1 0.001")] + rows[1:], "rising positive"),
    (lambda rows: [dict(rows[0], cell="nokit_1")] + rows[1:], "no arc"),
    (lambda rows: [dict(rows[0], table="cell_rose")] + rows[1:], "no table"),
    (lambda rows: [dict(rows[0], check_points="-1")] + rows[1:], "out of range"),
    (lambda rows: [dict(rows[0], worst_kind="centre")] + rows[1:], "worst_kind"),
    (lambda rows: [dict(rows[0], rule_misses="-1")] + rows[1:], "out of range"),
    (lambda rows: [dict(rows[0], rule_excess_ps="")] + rows[1:], "not a number|could not convert"),
    (lambda rows: [], "no rows"),
])
def test_a_garbled_report_fails(tmp_path, change, message):
    path = write_rows(tmp_path / "arcs.csv", change(arc_rows(["0.5"] * 4, "True")))
    with pytest.raises(ReportError, match=message):
        read_report(path)


def test_a_report_with_another_header_fails(tmp_path):
    path = write_rows(tmp_path / "arcs.csv", arc_rows(["0.5"] * 4, "True"), header=REPORT_COLUMNS[:-1] + ("axes",))
    with pytest.raises(ReportError, match="header"):
        read_report(path)


def test_a_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no arc report"):
        read_report(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text("# written by a test\n")
    with pytest.raises(ReportError, match="no rows"):
        read_report(tmp_path / "empty.csv")


def test_a_cut_row_fails(tmp_path):
    path = write_rows(tmp_path / "arcs.csv", arc_rows(["0.5"] * 4, "True"))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 3)[0]]) + "\n")
    with pytest.raises(ReportError, match="fields"):
        read_report(path)


# the builder's own arithmetic, on stand-ins

def accuracy(ratio):
    return TableAccuracy(points=40, checks=8, probes=0, over=int(ratio > 1), ratio=ratio, simulated=20e-12,
                         interpolated=21e-12, transition=2e-11, load=1.5e-15, kind="check")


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
    accuracy = {name: accuracy(0.5) for name in TABLES}
    kept = {"rise": (0,), "fall": (0,)}
    rule_misses = {"rise": RuleMisses(0, 0.0), "fall": RuleMisses(0, 0.0)}
    rounds = 3
    transients = 120
    transitions_capped = False
    loads_capped = True
    cell_rise = np.array([[1e-11, 2e-11], [3e-11, 4e-11]])
    rise_transition = cell_rise
    cell_fall = np.array([[-1e-12, 2e-11], [3e-11, 5e-11]])
    fall_transition = cell_rise
    failed_tables = ()


class Missed(Tables):
    pin = "B"
    accuracy = dict(Tables.accuracy, cell_fall=accuracy(1.4))
    failed_tables = ("cell_fall",)


class Run:
    cell = "nand3_2"
    arcs = (Tables(), Missed())

    class leakage:
        cell_leakage_power = 5e-12


def test_internal_energy_tables_by_hand():
    from dacrel.cells.library import energy_table
    rise = energy_table(Run(), Tables(), "rise", 1.8)
    fall = energy_table(Run(), Tables(), "fall", 1.8)
    # Q V - leakage T - C V^2 for a rising output; the falling one keeps its load
    assert rise[0][1] == pytest.approx(12e-15 * 1.8 - 5e-12 * 1e-9 - 2e-15 * 1.8 ** 2, rel=1e-12, abs=0)
    assert fall[1][0] == pytest.approx(4e-15 * 1.8 - 5e-12 * 2e-9, rel=1e-12, abs=0)


def test_arcs_past_the_bound_are_left_out_and_named():
    written = met_bound([Run()])
    assert written == {("nand3_2", "A")}
    assert left_out([Run()], written) == (["arc:nand3_2:B:cell_fall"], [])
    assert left_out([Run()], set()) == (["arc:nand3_2:B:cell_fall"], ["nand3_2"])


def test_report_rows_read_back(tmp_path):
    path = tmp_path / "arcs.csv"
    write_report([Run()], met_bound([Run()]), path, "a test")
    rows = read_report(path)
    assert [(row["pin"], row["table"]) for row in rows] == [(pin, name) for pin in "AB" for name in TABLES]
    assert [row["written"] for row in rows] == ["True"] * 4 + ["False"] * 4
    missed = rows[6]
    assert (missed["worst_ratio"], missed["points_over"], missed["off_grid_points"], missed["check_points"]) == \
        ("1.4", "1", "40", "8")
    assert (missed["worst_transition_ps"], missed["worst_load_ff"], missed["worst_ngspice_ps"],
            missed["worst_table_ps"]) == ("20", "1.5", "20", "21")
    assert rows[2]["first_ps"] == "-1" and rows[2]["last_ps"] == "50" and rows[0]["capped"] == "True"
    assert committed_axes(path)[("nand3_2", "A")].index_1 == Tables.index_1
    assert committed_axes(path)[("nand3_2", "A")].index_2 == Tables.index_2
    assert report_faults(rows, set()) == \
        ["nand3_2 B is left out and arc:nand3_2:B:cell_fall is not on the pending list"]


def test_an_arc_not_held_to_its_points_is_not_reported():
    class Unheld(Tables):
        accuracy = None
        failed_tables = None

    class Once(Run):
        arcs = (Unheld(),)

    with pytest.raises(ReportError, match="not held"):
        met_bound([Once()])
    with pytest.raises(ReportError, match="not held"):
        report_rows([Once()], set())


# the command

def test_committed_axes_go_with_the_sample_only(capsys):
    from dacrel.cells.__main__ import main
    assert main(["lib", "--axes", str(REPORT)]) == 2
    assert "needs --sample" in capsys.readouterr().err


def test_a_sample_on_a_missing_report_fails_before_any_run(tmp_path, capsys):
    from dacrel.cells.__main__ import main
    assert main(["lib", "--sample", "--axes", str(tmp_path / "absent.csv"), "--out", str(tmp_path / "out"),
                 "--cache-dir", str(tmp_path / "cache"), "--run-root", str(tmp_path / "run")]) == 1
    assert "no arc report" in capsys.readouterr().err
    assert not (tmp_path / "cache").exists() and not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
def test_the_sample_runs_each_committed_grid_point_once(report, cell):
    # the decks that `make sample` renders for the cell, counted without running them
    from dacrel.cells.logic import sense, sensitising_states, truth_table
    from dacrel.cells.nldm import ArcSimulator, grid_points
    from dacrel.kit import liberty_header, liberty_path
    table = truth_table(cell)
    thresholds = liberty_header(liberty_path())
    for pin in CELLS[cell].inputs:
        committed = committed_axes(REPORT)[(cell, pin)]
        states = [(state, sense(table, pin, state)) for state in sensitising_states(table, pin)]
        simulator = ArcSimulator(cell, pin, states, thresholds)
        specs = simulator.specs(grid_points(committed.index_1, committed.index_2))
        rows = [row for row in report if (row["cell"], row["pin"]) == (cell, pin)]
        assert sum(len(spec.plans) for spec in specs) == \
            int(rows[0]["index_1_points"]) * int(rows[0]["index_2_points"]) * int(rows[0]["states"]) * 2


def pause(seconds, run_dir):
    time.sleep(seconds)
    return seconds


def test_a_failed_arc_stops_the_others_soon(tmp_path, monkeypatch):
    from dacrel.cells import library
    from dacrel.cells.nldm import NldmError
    from dacrel.spice.pool import Job

    def characterise_arc(cell, pin, states, *arguments, pool=None, **others):
        if pin == "A":
            time.sleep(0.5)
            raise NldmError("nand3_2 A: a planted failure")
        if pin == "B":
            return pool.run([Job(f"pause {k}", pause, {"seconds": 1.0}) for k in range(20)])
        return pin

    monkeypatch.setattr(library, "characterise_arc", characterise_arc)
    started = time.monotonic()
    with pytest.raises(NldmError, match="planted failure"):
        library.characterise_cells(["nand3_2"], workers=1, run_root=tmp_path / "run")
    assert time.monotonic() - started < 10
