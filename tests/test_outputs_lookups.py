"""Off-axis lookups: the slews and loads on the victim's paths against inv_4's table axes."""

from pathlib import Path

import pytest

from dacrel.cells.tables import read_cells
from dacrel.geometry.record import load_record
from dacrel.outputs.nets import read_nets
from dacrel.outputs.spef import write_spef
from dacrel.outputs.sta import Paths, PathPoint, StaError, off_axis_lookups, run_sta_paths
from dacrel.outputs.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
NET_LIST = ROOT / "tests" / "cases" / "outputs" / "nets.csv"
RECORD = ROOT / "layouts" / "rc_record.csv"
LIBERTY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
NAME = "inv_4_m1_1mm"
PS = 1e-12
FF = 1e-15
CELLS = {f"{side}{k}": ("inv_4", "A", "Y") for side in ("driver", "receiver") for k in (1, 2, 3)}

# a lookup well inside every inv_4 table
SLEW_S = 100 * PS
LOAD_F = 300 * FF


@pytest.fixture(scope="module")
def library():
    return read_cells(LIBERTY, ["inv_4"])


@pytest.fixture(scope="module")
def axes(library):
    tables = library["inv_4"].arc("A").tables
    assert len({(table.index_1, table.index_2) for table in tables.values()}) == 1
    return tables["cell_rise"].index_1, tables["cell_rise"].index_2


def victim_path(output_edge, driver_slew=SLEW_S, driver_load=LOAD_F, receiver_slew=SLEW_S, receiver_load=LOAD_F):
    """One path a2 to y2 as the report lists it; inv_4 inverts twice, so only the wire takes the other edge."""
    out, wire = ("^", "v") if output_edge == "rise" else ("v", "^")
    return [PathPoint("a2", out, 8 * FF, driver_slew), PathPoint("driver2/A", out, None, driver_slew),
            PathPoint("driver2/Y", wire, driver_load, 300 * PS), PathPoint("receiver2/A", wire, None, receiver_slew),
            PathPoint("receiver2/Y", out, receiver_load, 80 * PS), PathPoint("y2", out, None, 80 * PS)]


def paths(changed=None, **values):
    """Line 2's paths, every lookup inside, save the min path to y2 rising: changed, or one built from values."""
    points = {(2, edge): (victim_path(edge), victim_path(edge)) for edge in ("rise", "fall")}
    points[(2, "rise")] = (changed or victim_path("rise", **values), victim_path("rise"))
    return Paths({}, {}, {}, points)


def test_lookups_inside_the_axes_are_not_listed(library, axes):
    slews, loads = axes
    assert off_axis_lookups(paths(), 2, CELLS, library) == []
    ends = dict(driver_slew=slews[0], receiver_slew=slews[-1], driver_load=loads[-1], receiver_load=loads[0])
    assert off_axis_lookups(paths(**ends), 2, CELLS, library) == []


@pytest.mark.parametrize("where, end, scale, instance, tables, words", [
    ("driver_slew", 0, 1 - 1e-9, "driver2", ("cell_fall", "fall_transition"), "input slew 10.0 ps outside 10 to"),
    ("receiver_slew", -1, 1 + 1e-9, "receiver2", ("cell_rise", "rise_transition"), "input slew 10000.0 ps outside"),
    ("driver_load", -1, 1 + 1e-9, "driver2", ("cell_fall", "fall_transition"), "load 3000.00 fF outside 0.5 to"),
    ("receiver_load", 0, 1 - 1e-9, "receiver2", ("cell_rise", "rise_transition"), "load 0.50 fF outside 0.5 to"),
])
def test_a_lookup_just_past_an_axis_end_is_listed(library, axes, where, end, scale, instance, tables, words):
    axis = axes[0] if where.endswith("slew") else axes[1]
    found = off_axis_lookups(paths(**{where: axis[end] * scale}), 2, CELLS, library)
    assert len(found) == len(tables)
    for line, table in zip(found, tables):
        assert line.startswith(f"{instance} inv_4 {table} (min path, rise at y2): ")
        assert words in line


def test_a_point_without_its_slew_or_load_fails(library):
    for pin, field in (("driver2/A", "slew_s"), ("receiver2/Y", "capacitance_f")):
        points = [PathPoint(p.pin, p.mark, None if field == "capacitance_f" else p.capacitance_f,
                            None if field == "slew_s" else p.slew_s) if p.pin == pin else p
                  for p in victim_path("rise")]
        with pytest.raises(StaError, match="lacks the slew"):
            off_axis_lookups(paths(points), 2, CELLS, library)

    # a report without its input pins
    points = [p for p in victim_path("rise") if not p.pin.endswith("/A")]
    with pytest.raises(StaError, match="lacks the slew at driver2/A"):
        off_axis_lookups(paths(points), 2, CELLS, library)


def test_a_path_through_an_unknown_instance_fails(library):
    points = [PathPoint(p.pin.replace("receiver2", "nokit2"), p.mark, p.capacitance_f, p.slew_s)
              for p in victim_path("rise")]
    with pytest.raises(StaError, match="passes nokit2"):
        off_axis_lookups(paths(points), 2, CELLS, library)


def test_a_sharp_input_on_a_real_run_flags_the_drivers_alone(library, tmp_path):
    """inv_4_m1_1mm with 5 ps inputs, below inv_4's 10 ps first slew: OpenSTA's report must list each cell's
    input pin for its slew to be looked up."""
    net = {net.name: net for net in read_nets(NET_LIST, load_record(RECORD))}[NAME]
    verilog = write_verilog(net, (), tmp_path / f"{NAME}.v")
    spefs = [write_spef(net, 16, tmp_path / f"{NAME}_x{factor}.spef", factor) for factor in (0, 2)]
    run = run_sta_paths(LIBERTY, verilog, None, NAME, tmp_path, 5.0, min_spef=spefs[0], max_spef=spefs[1])

    found = off_axis_lookups(run, 2, CELLS, library)
    assert len(found) == 8
    assert all(line.startswith("driver2 inv_4 ") and "input slew 5.0 ps outside 10 to" in line for line in found)
