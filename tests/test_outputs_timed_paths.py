"""The timed-path run around the search: the path list, the noise failures' edges, the figures and the lag decks."""

import math
from types import SimpleNamespace

import pytest

from dacrel.cells.states import LINE_PINS
from dacrel.cells.tables import read_cells
from dacrel.drivers.net import NEGATIVE, NetCase
from dacrel.geometry.record import load_record
from dacrel.outputs.nets import NET_LIST, read_nets
from dacrel.outputs.timed_paths import (PATH_LIST, LagPlan, PathListError, PathRow, PathsOutcome, broken_edges,
                                        figures, read_path_list, select_nets)

RECORD = load_record()
LIBRARY = read_cells("lib/dacrel_hd__tt_025C_1v80.lib", list(LINE_PINS))
NETS = read_nets(NET_LIST, RECORD)


def write(tmp_path, text):
    path = tmp_path / "paths.csv"
    path.write_text(text)
    return path


# the list

def test_the_committed_list_reads_in_order():
    names = read_path_list(PATH_LIST)
    assert names[:3] == ["inv_4_m1_1mm", "clkinv_1_m1_1mm", "inv_4_m1_3mm_bare"]
    chosen = select_nets(NETS, names, first=3)
    assert [net.name for net in chosen] == names[:3]
    assert {net.cell for net in select_nets(NETS, names)} == set(LINE_PINS)


def test_the_ci_part_holds_a_weak_driver_and_a_noise_failure():
    chosen = select_nets(NETS, read_path_list(PATH_LIST), first=3)
    assert any(net.cell in ("clkinv_1", "a222oi_1") for net in chosen)
    assert any("fails" in net.held.values() for net in chosen)


def test_every_listed_path_stays_on_the_tables_with_the_coupling_doubled():
    """OpenSTA's max path reads NET_x2.spef: the victim's total there, with the receiver's larger pin
    capacitance, within its driver's max_capacitance for every net of the path list."""
    for net in select_nets(NETS, read_path_list(PATH_LIST)):
        assert net.timed, net.name
        g = net.geometry
        line = (g.c_ground_ff_per_um[1] + 2 * (g.c12_ff_per_um + g.c23_ff_per_um)) * net.length_um * 1e-15
        loads = (net.load[2] + net.load[3]) * 1e-15 if net.pi else 0.0
        pin = max(LIBRARY[net.cell].capacitances[net.pin])
        assert line + loads + pin <= LIBRARY[net.cell].max_capacitance, net.name


@pytest.mark.parametrize("text, message", [
    ("", "first line must be the header"),
    ("# only a comment\n", "first line must be the header"),
    ("net\ninv_4_m1_1mm\n", "first line must be the header"),
    ("name\n", "lists no net"),
    ("name\ninv_4_m1_1mm\ninv_4_m1_1mm\n", "twice"),
])
def test_a_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(PathListError, match=message):
        read_path_list(write(tmp_path, text))


def test_a_missing_list_or_an_unknown_net_fails(tmp_path):
    with pytest.raises(PathListError, match="cannot be read"):
        read_path_list(tmp_path / "absent.csv")
    with pytest.raises(PathListError, match="lacks: nokit_m1_1mm"):
        select_nets(NETS, ["inv_4_m1_1mm", "nokit_m1_1mm"])


@pytest.mark.parametrize("first", [0, 11, True, 2.5])
def test_a_first_part_outside_the_list_fails(first):
    names = read_path_list(PATH_LIST)
    assert len(names) == 10
    with pytest.raises(PathListError, match="cannot be taken"):
        select_nets(NETS, names, first=first)


def test_the_whole_list_and_its_last_net_are_taken():
    names = read_path_list(PATH_LIST)
    assert [net.name for net in select_nets(NETS, names, first=10)] == names
    assert select_nets(NETS, names)[-1].name == names[-1]


# noise failures

def test_a_failing_hold_leaves_both_edges_without_a_triple():
    """Held high breaks the rising wire's greatest and the falling wire's least, and a triple needs both."""
    row = SimpleNamespace(held_high="fails", held_low="holds")
    assert broken_edges(row) == {"rise", "fall"}
    assert broken_edges(SimpleNamespace(held_high="holds", held_low="fails")) == {"rise", "fall"}
    assert broken_edges(SimpleNamespace(held_high="holds", held_low="holds")) == set()


# figures

def timed_row(net, min_error, max_error):
    return PathRow(net, "inv_4", "rise", "fall", "timed", min_error_pct=min_error, max_error_pct=max_error)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_error_is_the_greatest_of_min_and_max_in_either_order(order):
    rows = [timed_row("a", 3.0, 9.5), timed_row("b", 10.25, 1.0)][::order]
    noise = PathRow("c", "inv_4", "rise", "fall", "noise_failure")
    found = figures(PathsOutcome(rows=rows + [noise], noise_failures=["c"]))
    assert found["worst_error_pct"] == 10.25
    assert found["paths"] == 2 and found["noise_failures"] == 1


def test_undecided_searches_and_off_axis_lookups_are_counted():
    decided = SimpleNamespace(decided=True, decks=3, points=[0] * 13)
    undecided = SimpleNamespace(decided=False, decks=6, points=[0] * 25)
    found = figures(PathsOutcome(searches={1: decided, 2: undecided, 3: decided}, off_axis=["x"]))
    assert (found["undecided"], found["searches"], found["decks"], found["lags"]) == (1, 3, 12, 51)
    assert found["off_axis_lookups"] == 1
    assert math.isnan(found["worst_error_pct"])


# the lag decks

def lag_base():
    met1 = RECORD["met1_s0p14"]
    return NetCase(name="n-playback-greatest-rise", cell="inv_4", pin="A", side=(), sense=NEGATIVE,
                   r_ohm_per_um=met1.r_ohm_per_um, c_ground_ff_per_um=met1.c_ground_ff_per_um,
                   c12_ff_per_um=met1.c12_ff_per_um, c23_ff_per_um=met1.c23_ff_per_um,
                   c13_ff_per_um=met1.c13_ff_per_um, length_um=1000.0, load=("pi", 100.0, 150.0, 150.0), sections=8,
                   scenario="opposite", edge="rise", slews_ps=(100.0, 100.0, 100.0), onsets_s=(0.0, 0.0),
                   stop_s=1e-9, thresholds=(0.5,))


def test_a_lag_deck_stops_when_the_later_of_victim_and_aggressors_has_settled():
    plan = LagPlan(lag_base(), victim_span_s=4e-9, aggressor_span_s=3e-9, kind="playback")
    assert plan.case(0.999e-9, 0).stop_s == 4e-9
    assert plan.case(1.001e-9, 1).stop_s == pytest.approx(4.001e-9, rel=1e-12)
    assert plan.case(-2e-9, 2).stop_s == 4e-9
    case = plan.case(0.5e-9, 3)
    assert case.onsets_s == (0.5e-9, 0.5e-9) and case.name == "n-playback-greatest-rise-lag3"
    assert case.scenario == "opposite"


def test_a_lag_deck_of_an_unknown_kind_fails():
    from dacrel.outputs.timed_paths import run_lags
    plan = LagPlan(lag_base(), victim_span_s=4e-9, aggressor_span_s=3e-9, kind="nokit")
    with pytest.raises(ValueError, match="not 'nokit'"):
        run_lags(plan, [0.0])
