import re
from pathlib import Path

import pytest

from dacrel.cells.power import (LEAKAGE_GMIN, PIN_RESULTS, PowerError, StateCapacitance, cached_rows,
                                capacitance_unit_value, edge_capacitance, energy_unit_value, input_vectors,
                                internal_energy, leakage, leakage_by_op, leakage_state, leakage_unit_value,
                                mean_leakage, parse_printed, pick_pin_capacitance, pin_capacitances,
                                quasi_static_capacitance, read_rows, render_leakage_deck, render_pin_deck, when_text)
from dacrel.kit import KitError
from dacrel.spice.errors import SimulationError

CASES = Path(__file__).parent / "cases" / "cells"
ROOT = Path(__file__).parent.parent
FF = 1e-15
RC_LABELS = ["A:0:rise", "A:0:fall"]
COLUMNS = ("charge", "output")
NAND3_SIDES = {"A": [{"B": 1, "C": 1}], "B": [{"A": 1, "C": 1}], "C": [{"A": 1, "B": 1}]}


def entries(folder):
    return sorted(path.name for path in Path(folder).iterdir()) if Path(folder).exists() else []


# vectors and when text

def test_a222oi_1_vectors_and_when_text():
    vectors = input_vectors("a222oi_1")
    assert len(vectors) == 64
    assert when_text(vectors[0]) == "!A1&!A2&!B1&!B2&!C1&!C2"
    assert when_text(vectors[0b100101]) == "A1&!A2&!B1&B2&!C1&C2"
    assert when_text(vectors[0b011010]) == "!A1&A2&B1&!B2&C1&!C2"
    assert when_text(vectors[63]) == "A1&A2&B1&B2&C1&C2"
    assert len({when_text(vector) for vector in vectors}) == 64


def test_single_input_when_text():
    assert [when_text(vector) for vector in input_vectors("inv_4")] == ["!A", "A"]


# internal energy and units

def test_internal_energy_by_hand():
    # 30 fC at 1.8 V is 54 fJ, 2 nW over 5 ns is 0.01 fJ, 10 fF at 1.8 V takes 32.4 fJ
    rise = internal_energy(30e-15, 1.8, 10 * FF, "rise", 2e-9, 5e-9)
    fall = internal_energy(30e-15, 1.8, 10 * FF, "fall", 2e-9, 5e-9)
    assert rise == pytest.approx(21.59e-15, rel=1e-12, abs=0)
    assert fall == pytest.approx(53.99e-15, rel=1e-12, abs=0)


def test_internal_energy_with_unequal_edges():
    # rising output: 4 fC, 3 fF; falling output: 9 fC, 7 fF; 1 nW over 2 ns
    rise = internal_energy(4e-15, 1.8, 3 * FF, "rise", 1e-9, 2e-9)
    fall = internal_energy(9e-15, 1.8, 7 * FF, "fall", 1e-9, 2e-9)
    assert rise == pytest.approx(7.2e-15 - 0.002e-15 - 9.72e-15, rel=1e-12, abs=0)
    assert fall == pytest.approx(16.2e-15 - 0.002e-15, rel=1e-12, abs=0)
    swapped = internal_energy(9e-15, 1.8, 7 * FF, "rise", 1e-9, 2e-9)
    assert swapped != pytest.approx(fall, rel=0.1, abs=0)


@pytest.mark.parametrize("arguments, message", [
    ((1e-15, 0.0, 1 * FF, "rise", 0.0, 1e-9), "vdd must be positive"),
    ((1e-15, 1.8, -1e-21, "rise", 0.0, 1e-9), "load must not be negative"),
    ((1e-15, 1.8, 1 * FF, "rise", -1e-21, 1e-9), "leakage must not be negative"),
    ((1e-15, 1.8, 1 * FF, "rise", 0.0, 0.0), "window must be positive"),
    ((1e-15, 1.8, 1 * FF, "up", 0.0, 1e-9), "rise or fall"),
    ((float("nan"), 1.8, 1 * FF, "rise", 0.0, 1e-9), "finite"),
])
def test_internal_energy_past_its_limits_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        internal_energy(*arguments)


def test_internal_energy_at_its_limits():
    assert internal_energy(1e-15, 1e-9, 0.0, "rise", 0.0, 1e-21) == pytest.approx(1e-24, rel=1e-12, abs=0)


def test_liberty_units():
    assert energy_unit_value(21.59e-15) == pytest.approx(0.02159, rel=1e-12, abs=0)
    assert capacitance_unit_value(8.23e-15) == pytest.approx(0.00823, rel=1e-12, abs=0)
    assert leakage_unit_value(10.9e-12) == pytest.approx(0.0109, rel=1e-12, abs=0)
    # pF times V^2 is the energy unit
    assert capacitance_unit_value(10 * FF) * 1.8 ** 2 == pytest.approx(energy_unit_value(10 * FF * 1.8 ** 2))


# picking rise, fall and capacitance

@pytest.mark.parametrize("order", [1, -1])
def test_each_edge_keeps_its_largest_state(order):
    states = [StateCapacitance((("B", 0),), 5 * FF, 4 * FF), StateCapacitance((("B", 1),), 4 * FF, 6 * FF)][::order]
    result = pick_pin_capacitance("mux2i_2", "S", states, 100e-12, 10 * FF)
    assert (result.rise_capacitance, result.fall_capacitance, result.capacitance) == (5 * FF, 6 * FF, 6 * FF)


@pytest.mark.parametrize("rise, fall", [(5 * FF, 4 * FF), (4 * FF, 5 * FF)])
def test_capacitance_is_the_larger_edge(rise, fall):
    result = pick_pin_capacitance("inv_4", "A", [StateCapacitance((), rise, fall)], 100e-12, 10 * FF)
    assert (result.rise_capacitance, result.fall_capacitance, result.capacitance) == (rise, fall, 5 * FF)


@pytest.mark.parametrize("edge, charge, output, expected", [
    ("rise", -1.8e-14, 0.018, 10 * FF),
    ("rise", -1.8e-14, 1.7821, 10 * FF),
    ("fall", 0.9e-14, 1.8, 5 * FF),
])
def test_edge_capacitance_at_its_limits(edge, charge, output, expected):
    capacitance = edge_capacitance("inv_4", "A", (), edge, charge, output, 1.8)
    assert capacitance == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("edge, charge, output, message", [
    ("rise", -1.8e-14, 0.0181, "not within 1% of vdd of a rail"),
    ("rise", -1.8e-14, 1.7819, "not within 1% of vdd of a rail"),
    ("rise", 1e-18, 0.0, "gave -1e-18 C, not a positive charge"),
    ("rise", 0.0, 0.0, "not a positive charge"),
    ("fall", -1e-18, 1.8, "took back -1e-18 C, not a positive charge"),
])
def test_edge_capacitance_past_its_limits_fails(edge, charge, output, message):
    with pytest.raises(PowerError, match=message):
        edge_capacitance("inv_4", "A", (), edge, charge, output, 1.8)


# leakage states

@pytest.mark.parametrize("output", [0.18, 1.6201])
def test_leakage_output_at_its_limits(output):
    state = leakage_state("inv_4", (("A", 1),), (-2e-12, -1e-12, output, -1e-13), 1.8)
    assert state.power == pytest.approx(5.4e-12, rel=1e-12, abs=0)
    assert state.input_power == pytest.approx(1.8e-13, rel=1e-12, abs=0)
    assert state.when == "A"


@pytest.mark.parametrize("values, message", [
    ((-2e-12, -1e-12, 0.1801, 0.0), "settles at 0.1801 V, not within 10% of a rail"),
    ((-2e-12, -1e-12, 1.6199, 0.0), "settles at 1.62 V, not within 10% of a rail"),
    ((-1e-12, 1.000001e-12, 0.0, 0.0), "not a positive power"),
    ((0.0, 0.0, 0.0, 0.0), "not a positive power"),
])
def test_leakage_past_its_limits_fails(values, message):
    with pytest.raises(PowerError, match=message):
        leakage_state("inv_4", (("A", 1),), values, 1.8)


def test_input_at_ground_delivers_no_power():
    state = leakage_state("inv_4", (("A", 0),), (-2e-12, 0.0, 1.8, 5e-13), 1.8)
    assert state.input_power == 0


def test_cell_leakage_is_the_mean_of_the_states():
    states = [leakage_state("inv_4", (("A", level),), (current, 0.0, 1.8 * (1 - level), 0.0), 1.8)
              for level, current in ((0, -1e-12), (1, -4e-12))]
    assert mean_leakage(states) == pytest.approx(4.5e-12, rel=1e-12, abs=0)
    with pytest.raises(PowerError, match="no leakage states"):
        mean_leakage([])


# results files

def test_results_file_is_read_in_order():
    rows = read_rows(CASES / "power_results_good.txt", RC_LABELS, 2)
    assert rows == {"A:0:rise": (-1.8e-14, 1.8), "A:0:fall": (1.8e-14, 0.0)}


@pytest.mark.parametrize("name, message", [
    ("power_results_garbled.txt", "line 2: unparsed row"),
    ("power_results_nan.txt", "line 2: unparsed row"),
    ("power_results_swapped.txt", "line 1: unparsed row .* expected A:0:rise"),
    ("power_results_extra.txt", "line 3: more rows"),
    ("power_results_short_row.txt", "line 2: unparsed row"),
    ("power_results_empty.txt", "has 0 rows, the deck has 2 runs"),
    ("absent.txt", "unreadable"),
])
def test_bad_results_file_fails(name, message):
    with pytest.raises(PowerError, match=message):
        read_rows(CASES / name, RC_LABELS, 2)


@pytest.mark.parametrize("stdout, message", [
    ("i(vpwr) = -1.0e-12\n", "no value for i\\(vpb\\)"),
    ("i(vpwr) = -1.0e-12\ni(vpb) = n/a\n", "unparsed"),
    ("i(vpwr) = -1.0e-12\ni(vpb) = -1e-13\ni(vpb) = -1e-13\n", "twice"),
])
def test_bad_print_output_fails(stdout, message):
    with pytest.raises(PowerError, match=message):
        parse_printed(stdout, ["i(vpwr)", "i(vpb)"])


def test_rc_charge_is_cached_and_its_file_removed(tmp_path):
    deck = (CASES / "power_rc_charge.sp").read_text()
    first, first_hit = cached_rows(deck, PIN_RESULTS, RC_LABELS, COLUMNS, tmp_path / "run", tmp_path / "cache")
    second, second_hit = cached_rows(deck, PIN_RESULTS, RC_LABELS, COLUMNS, tmp_path / "run", tmp_path / "cache")
    assert (first_hit, second_hit) == (False, True)
    assert first == second
    # 10 fF through 1 kohm, settled 90 time constants after the edge
    for edge in ("rise", "fall"):
        capacitance = edge_capacitance("rc", "A", (), edge, *first[f"A:0:{edge}"], 1.8)
        assert capacitance == pytest.approx(10 * FF, rel=1e-3, abs=0)
    assert entries(tmp_path / "run") == ["deck.sp"]


@pytest.mark.parametrize("name, error, message", [
    ("power_rc_failed_measure.sp", SimulationError, "output_1 when v\\(out\\)=5 failed"),
    ("power_rc_no_results.sp", PowerError, "unreadable"),
    ("power_rc_short_results.sp", PowerError, "has 1 rows, the deck has 2 runs"),
])
def test_failed_run_caches_nothing(tmp_path, name, error, message):
    deck = (CASES / name).read_text()
    with pytest.raises(error, match=message):
        cached_rows(deck, PIN_RESULTS, RC_LABELS, COLUMNS, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []
    assert not (tmp_path / "run" / PIN_RESULTS).exists()


# decks

def test_pin_deck_sweeps_every_pin_and_edge():
    deck = render_pin_deck("nand3_2", NAND3_SIDES)
    assert deck.splitlines()[0].startswith("dacrel input charge of sky130_fd_sc_hd__nand3_2")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck
    assert "/opt/" not in deck and str(ROOT.resolve()) not in deck
    assert "Xcell in_a in_b in_c 0 0 vpwr vpwr out sky130_fd_sc_hd__nand3_2" in deck
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control[1] == "set num_threads=1"
    assert sum(line.startswith("tran ") for line in control) == 6
    integrals = re.findall(r"integ i\((\w+)\)", deck)
    labels = re.findall(r'echo "(\S+) ', deck)
    assert integrals == ["vin_a", "vin_a", "vin_b", "vin_b", "vin_c", "vin_c"]
    assert labels == ["A:0:rise", "A:0:fall", "B:0:rise", "B:0:fall", "C:0:rise", "C:0:fall"]


def test_pin_deck_holds_every_side_state():
    sides = {"A0": [{"A1": 1, "S": 0}], "A1": [{"A0": 1, "S": 1}], "S": [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]}
    labels = re.findall(r'echo "(\S+) ', render_pin_deck("mux2i_2", sides))
    assert labels[-4:] == ["S:0:rise", "S:0:fall", "S:1:rise", "S:1:fall"]


@pytest.mark.parametrize("transition, load", [(10e-12, 10 * FF), (10e-9, 10 * FF), (100e-12, 0.5 * FF),
                                              (100e-12, 3e-12)])
def test_pin_deck_at_the_axis_ends(transition, load):
    assert "tran " in render_pin_deck("inv_4", {"A": [{}]}, transition=transition, load=load)


@pytest.mark.parametrize("transition, load, message", [
    (9.99e-12, 10 * FF, "input transition 9.99e-12 is outside"),
    (10.01e-9, 10 * FF, "input transition 1.001e-08 is outside"),
    (100e-12, 0.499 * FF, "output load 4.99e-16 is outside"),
    (100e-12, 3.001e-12, "output load 3.001e-12 is outside"),
])
def test_pin_deck_past_the_axes_fails(transition, load, message):
    with pytest.raises(ValueError, match=message):
        render_pin_deck("inv_4", {"A": [{}]}, transition=transition, load=load)


@pytest.mark.parametrize("sides, message", [
    ({"A": [{"B": 1, "C": 1}], "B": [{"A": 1, "C": 1}]}, r"missing \['C'\]"),
    ({**NAND3_SIDES, "D": [{}]}, r"unknown \['D'\]"),
    ({**NAND3_SIDES, "A": {"B": 1, "C": 1}}, "give a list"),
    ({**NAND3_SIDES, "A": []}, "give a list"),
    ({**NAND3_SIDES, "A": [{"B": 1}]}, r"exactly \['B', 'C'\]"),
    ({**NAND3_SIDES, "A": [{"B": 1, "C": 2}]}, "must be 0 or 1"),
])
def test_bad_side_states_fail(sides, message):
    with pytest.raises(ValueError, match=message):
        render_pin_deck("nand3_2", sides)


def test_leakage_deck_runs_every_vector_with_a_small_gmin():
    deck = render_leakage_deck("a222oi_1")
    assert f".option gmin={LEAKAGE_GMIN:.12g}" in deck
    assert "Xcell in_a1 in_a2 in_b1 in_b2 in_c1 in_c2 0 0 vpb vpwr out sky130_fd_sc_hd__a222oi_1" in deck
    labels = re.findall(r'echo "(\d+) ', deck)
    assert labels == [format(k, "06b") for k in range(64)]
    assert deck.count("\nop\n") == 64


def test_unknown_kit_and_corner_fail(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        leakage("inv_4", kit="nokit", cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    with pytest.raises(KitError, match="no section 'nocorner'"):
        pin_capacitances("inv_4", {"A": [{}]}, corner="nocorner", cache_dir=tmp_path / "cache",
                         run_dir=tmp_path / "run")
    assert entries(tmp_path) == []


# inv_4 at tt

@pytest.fixture(scope="module")
def inv_4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_4")
    pins = pin_capacitances("inv_4", {"A": [{}]}, cache_dir=folder / "cache", run_dir=folder / "run")
    states = leakage("inv_4", cache_dir=folder / "cache", run_dir=folder / "run")
    return pins["A"], states, folder


def test_inv_4_pin_capacitance_against_small_signal(inv_4):
    # The 1 MHz input capacitance along the DC transfer curve, integrated over
    # the swing, is the charge of a slow swing. Both figures are the change of
    # the gate charge between the same two DC states, so only the transient's
    # steps and the 1 mV trapezoids part them.
    pin, _, folder = inv_4
    reference = quasi_static_capacitance("inv_4", "A", cache_dir=folder / "cache", run_dir=folder / "ac")
    assert pin.rise_capacitance == pytest.approx(reference, rel=0.02, abs=0)
    assert pin.fall_capacitance == pytest.approx(reference, rel=0.02, abs=0)
    assert pin.capacitance == max(pin.rise_capacitance, pin.fall_capacitance)


def test_inv_4_leakage_against_a_plain_operating_point(inv_4):
    _, states, folder = inv_4
    assert [state.when for state in states.states] == ["!A", "A"]
    high = states.states[1]
    direct = leakage_by_op("inv_4", {"A": 1}, cache_dir=folder / "cache", run_dir=folder / "op")
    assert high.power == pytest.approx(direct, rel=0.01, abs=0)
    mean = sum(state.power for state in states.states) / 2
    assert states.cell_leakage_power == pytest.approx(mean, rel=1e-12, abs=0)


def test_inv_4_leakage_no_longer_moves_with_gmin(inv_4):
    # with A low the off devices leak least, so gmin weighs most there
    _, states, folder = inv_4
    smaller = leakage_by_op("inv_4", {"A": 0}, gmin=LEAKAGE_GMIN / 1000, cache_dir=folder / "cache",
                            run_dir=folder / "op")
    assert states.states[0].power == pytest.approx(smaller, rel=0.01, abs=0)


def test_inv_4_rerun_comes_from_the_cache(inv_4):
    pin, states, folder = inv_4
    again = pin_capacitances("inv_4", {"A": [{}]}, cache_dir=folder / "cache", run_dir=folder / "again")
    assert again["A"] == pin
    assert leakage("inv_4", cache_dir=folder / "cache", run_dir=folder / "again") == states
    assert not (folder / "again").exists()
