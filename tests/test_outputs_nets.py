"""The step-6 net list: its reader, and the design-rule check against our Liberty's max_capacitance."""

from dataclasses import replace

import pytest

from dacrel.cells.states import LINE_PINS
from dacrel.cells.tables import read_cells
from dacrel.geometry.record import load_record
from dacrel.outputs.nets import (COLUMNS, LEAD_LIST, NET_LIST, NetListError, design_rule_violation, read_leads,
                                 read_nets, receiver_pin_capacitance)

RECORD = load_record()
LIBRARY = read_cells("lib/dacrel_hd__tt_025C_1v80.lib", list(LINE_PINS))
HEADER = ",".join(COLUMNS)
GOOD = "inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0,holds,holds,timed"


def write(tmp_path, *rows, header=HEADER):
    path = tmp_path / "nets.csv"
    path.write_text("# a comment line\n" + "\n".join((header,) + rows) + "\n")
    return path


def test_the_committed_list_reads():
    nets = read_nets(NET_LIST, RECORD)
    assert {net.cell for net in nets} == set(LINE_PINS)
    assert sum(not net.timed for net in nets) == 1
    bare = [net for net in nets if not net.pi]
    assert [net.name for net in bare] == ["inv_4_m1_3mm_bare"]
    assert bare[0].held == {"high": "fails", "low": "holds"}


def test_every_cell_has_a_timed_net():
    assert {net.cell for net in read_nets(NET_LIST, RECORD) if net.timed} == set(LINE_PINS)


def test_one_row_is_read_field_by_field(tmp_path):
    net, = read_nets(write(tmp_path, "n1,nand3_2,met2_s0p42,2500,pi,75,60,90,120,-1,0.5,0.25,-0.75,holds,fails,timed"),
                     RECORD)
    assert (net.name, net.cell, net.pin, net.output) == ("n1", "nand3_2", "A", "Y")
    assert net.geometry is RECORD["met2_s0p42"]
    assert net.load == ("pi", 75.0, 60.0, 90.0)
    assert net.separation == {"same": (-1.0, 0.5), "opposite": (0.25, -0.75)}
    assert net.held == {"high": "holds", "low": "fails"}


@pytest.mark.parametrize("row, message", [
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,-1.01,0,0,0,holds,holds,timed", "same_st1 -1.01"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0.51,holds,holds,timed", "opposite_st3 0.51"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,499,pi,100,150,150,100,0,0,0,0,holds,holds,timed", "length_um 499"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,49,150,150,100,0,0,0,0,holds,holds,timed", "load_ohm 49"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,251,100,0,0,0,0,holds,holds,timed", "far_load_ff 251"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,bare,0,0,1,100,0,0,0,0,holds,holds,timed", "three load fields must be 0"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,0,0,0,0,0,holds,holds,timed", "input_slew_ps must be positive"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,x,100,0,0,0,0,holds,holds,timed", "'x' is not a number"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,nan,100,0,0,0,0,holds,holds,timed", "is not finite"),
    ("inv_4_m1_1mm,nokit_inv,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0,holds,holds,timed", "cell 'nokit_inv'"),
    ("inv_4_m1_1mm,inv_4,met3_s0p14,1000,pi,100,150,150,100,0,0,0,0,holds,holds,timed", "geometry 'met3_s0p14'"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0,maybe,holds,timed", "held_high 'maybe'"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0,holds,holds,skipped", "expect 'skipped'"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,open,100,150,150,100,0,0,0,0,holds,holds,timed", "load 'open'"),
    ("Inv-4,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,0,holds,holds,timed", "net name 'Inv-4'"),
    ("inv_4_m1_1mm,inv_4,met1_s0p14,1000,pi,100,150,150,100,0,0,0,holds,holds,timed", "15 fields"),
])
def test_a_garbled_row_fails(tmp_path, row, message):
    with pytest.raises(NetListError, match=message.replace("(", r"\(").replace(".", r"\.")):
        read_nets(write(tmp_path, row), RECORD)


def test_edges_of_the_ranges_are_read(tmp_path):
    net, = read_nets(write(tmp_path, "n1,inv_4,met1_s0p14,5000,pi,150,50,250,100,-1,0.5,0.5,-1,holds,holds,timed"),
                     RECORD)
    assert net.length_um == 5000.0 and net.separation["same"] == (-1.0, 0.5)


def test_a_file_that_is_missing_empty_or_misheaded_fails(tmp_path):
    with pytest.raises(NetListError, match="cannot be read"):
        read_nets(tmp_path / "absent.csv", RECORD)
    with pytest.raises(NetListError, match="holds no net"):
        read_nets(write(tmp_path), RECORD)
    with pytest.raises(NetListError, match="the header must be"):
        read_nets(write(tmp_path, GOOD, header=HEADER.replace("held_low", "held_lo")), RECORD)
    with pytest.raises(NetListError, match="used twice"):
        read_nets(write(tmp_path, GOOD, GOOD), RECORD)
    empty = tmp_path / "empty.csv"
    empty.write_text("# only a comment\n")
    with pytest.raises(NetListError, match="holds no header"):
        read_nets(empty, RECORD)


def test_total_capacitance_by_hand():
    net, = [net for net in read_nets(NET_LIST, RECORD) if net.name == "a222oi_1_m1r_1mm"]
    g = RECORD["met1_s0p42"]
    line = (g.c_ground_ff_per_um[1] + 2 * g.c12_ff_per_um) * 1000.0
    pin = max(LIBRARY["a222oi_1"].capacitances["A1"])
    violates, total, limit = design_rule_violation(net, LIBRARY)
    assert total == pytest.approx((line + 50.0 + 50.0) * 1e-15 + pin, rel=1e-12)
    assert limit == pytest.approx(0.312113e-12, rel=1e-9)
    assert not violates


def test_the_design_rule_check_on_both_sides_of_the_limit():
    net, = [net for net in read_nets(NET_LIST, RECORD) if net.name == "a222oi_1_m1r_1mm"]
    _, total, limit = design_rule_violation(net, LIBRARY)
    gap_ff = (limit - total) * 1e15
    just_past = replace(net, load=("pi", 50.0, 50.0, 50.0 + gap_ff + 0.01))
    just_within = replace(net, load=("pi", 50.0, 50.0, 50.0 + gap_ff - 0.01))
    assert design_rule_violation(just_past, LIBRARY)[0]
    assert not design_rule_violation(just_within, LIBRARY)[0]


def test_the_design_rule_check_needs_max_capacitance():
    net = read_nets(NET_LIST, RECORD)[0]
    library = dict(LIBRARY)
    library[net.cell] = replace(LIBRARY[net.cell], max_capacitance=None)
    with pytest.raises(NetListError, match="no max_capacitance"):
        design_rule_violation(net, library)


def test_the_list_marks_exactly_its_design_rule_violations():
    for net in read_nets(NET_LIST, RECORD):
        assert design_rule_violation(net, LIBRARY)[0] == (net.expect == "design_rule_violation"), net.name


def test_receiver_pin_capacitance_is_the_mean_of_rise_and_fall():
    net = read_nets(NET_LIST, RECORD)[0]
    rise, fall = LIBRARY[net.cell].capacitances[net.pin]
    assert receiver_pin_capacitance(LIBRARY, net) == pytest.approx(0.5 * (rise + fall))


X2_PAST_LIMIT = {"a222oi_1_m1r_1mm": "379 fF against a222oi_1's 312 fF",
                 "clkinv_1_m1_5mm": "2395 fF against clkinv_1's 1444 fF"}


@pytest.mark.parametrize("net", [
    pytest.param(net, id=net.name, marks=[pytest.mark.xfail(
        strict=True, reason=f"miss:x2_past_max_capacitance: {X2_PAST_LIMIT[net.name]} with the coupling grounded "
                            "at twice its value")] if net.name in X2_PAST_LIMIT else [])
    for net in read_nets(NET_LIST, RECORD) if net.timed])
def test_timed_nets_stay_within_max_capacitance_with_the_coupling_doubled(net):
    """OpenSTA reads NET_x2.spef for the max path; a net past its driver's limit there pushes the next lookup off
    the transition axis."""
    g = net.geometry
    line = (g.c_ground_ff_per_um[1] + 2 * (g.c12_ff_per_um + g.c23_ff_per_um)) * net.length_um * 1e-15
    loads = (net.load[2] + net.load[3]) * 1e-15 if net.pi else 0.0
    pin = max(LIBRARY[net.cell].capacitances[net.pin])
    assert line + loads + pin <= LIBRARY[net.cell].max_capacitance


# the lead list

NETS = read_nets(NET_LIST, RECORD)


def write_leads(tmp_path, *rows, header="net,wire_edge,lead_ps"):
    path = tmp_path / "leads.csv"
    path.write_text("# a comment line\n" + "\n".join((header,) + rows) + "\n")
    return path


def test_the_committed_lead_list_reads():
    leads = read_leads(LEAD_LIST, NETS)
    assert leads[("inv_4_m1_3mm_bare", "fall")] == pytest.approx((283e-12, 377e-12, 471e-12), rel=1e-12)
    assert leads[("inv_4_m1_3mm", "fall")] == pytest.approx((796e-12, 929e-12), rel=1e-12)
    assert sum(len(values) for values in leads.values()) == 6


@pytest.mark.parametrize("row, message", [
    ("a222oi_1_m1_1mm,fall,100", "not a timed net"),
    ("nokit_net,fall,100", "not a timed net"),
    ("inv_4_m1_1mm,down,100", "wire_edge 'down'"),
    ("inv_4_m1_1mm,fall,0", "must be positive"),
    ("inv_4_m1_1mm,fall,-5", "must be positive"),
    ("inv_4_m1_1mm,fall,soon", "not a number"),
    ("inv_4_m1_1mm,fall", "2 fields"),
])
def test_a_garbled_lead_row_fails(tmp_path, row, message):
    with pytest.raises(NetListError, match=message):
        read_leads(write_leads(tmp_path, row), NETS)


def test_a_lead_listed_twice_fails(tmp_path):
    with pytest.raises(NetListError, match="listed twice"):
        read_leads(write_leads(tmp_path, "inv_4_m1_1mm,fall,100", "inv_4_m1_1mm,fall,100.0"), NETS)
    leads = read_leads(write_leads(tmp_path, "inv_4_m1_1mm,fall,100", "inv_4_m1_1mm,rise,100"), NETS)
    assert set(leads) == {("inv_4_m1_1mm", "fall"), ("inv_4_m1_1mm", "rise")}


def test_a_lead_file_that_is_missing_empty_or_misheaded_fails(tmp_path):
    with pytest.raises(NetListError, match="cannot be read"):
        read_leads(tmp_path / "absent.csv", NETS)
    with pytest.raises(NetListError, match="holds no header"):
        read_leads(write_leads(tmp_path, header="# only"), NETS)
    with pytest.raises(NetListError, match="the header must be"):
        read_leads(write_leads(tmp_path, "inv_4_m1_1mm,fall,100", header="net,edge,lead_ps"), NETS)
    with pytest.raises(NetListError, match="holds no lead"):
        read_leads(write_leads(tmp_path), NETS)
