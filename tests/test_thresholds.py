import math
from pathlib import Path

import pytest

from dacrel.cells.__main__ import main
from dacrel.cells.thresholds import (CELLS, ThresholdError, cached_sweep, instance_ports, netlist_path,
                                     parse_transfer_functions, read_sweep, render_sweep_deck, side_levels,
                                     small_signal_gains, subckt_ports, sweep_inputs, unity_gain_crossings,
                                     unity_gain_thresholds)
from dacrel.kit import KitError
from dacrel.spice.errors import SimulationError

CASES = Path(__file__).parent / "cases" / "cells"
ROOT = Path(__file__).parent.parent
MV = 1e-3

# inv_4 A at tt, from the plan's section on drivers and receivers
INV_4_V_IL = 0.695
INV_4_V_IH = 0.875


def tanh_curve(steepness, middle, vdd=1.8, inverting=True):
    """A tanh transfer curve and its exact thresholds (sech^2 = 2 / (vdd k)), None when its peak gain is below one."""
    inputs = sweep_inputs(vdd)
    sign = -1 if inverting else 1
    outputs = [vdd / 2 * (1 + sign * math.tanh(steepness * (x - middle))) for x in inputs]
    if vdd * steepness / 2 < 1:
        return inputs, outputs, None
    half_width = math.acosh(math.sqrt(vdd * steepness / 2)) / steepness
    return inputs, outputs, (middle - half_width, middle + half_width)


def entries(folder):
    return sorted(path.name for path in Path(folder).iterdir()) if Path(folder).exists() else []


# unity-gain search on synthetic curves

@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("steepness, middle", [(20.0, 0.7813), (60.0, 0.3307), (6.0, 1.1004)])
def test_tanh_thresholds_match_the_exact_ones(steepness, middle, inverting):
    # middles off the 1 mV grid; central difference and interpolation move them by under 0.035 mV
    inputs, outputs, exact = tanh_curve(steepness, middle, inverting=inverting)
    assert unity_gain_crossings(inputs, outputs) == pytest.approx(exact, abs=0.05 * MV)


@pytest.mark.parametrize("low_steepness, high_steepness", [(12.0, 40.0), (40.0, 12.0)])
def test_unequal_sides_keep_their_own_threshold(low_steepness, high_steepness):
    inputs = sweep_inputs(1.8)
    middle = 0.9003
    outputs = [0.9 * (1 - math.tanh((low_steepness if x < middle else high_steepness) * (x - middle)))
               for x in inputs]
    exact = (middle - math.acosh(math.sqrt(0.9 * low_steepness)) / low_steepness,
             middle + math.acosh(math.sqrt(0.9 * high_steepness)) / high_steepness)
    assert unity_gain_crossings(inputs, outputs) == pytest.approx(exact, abs=0.05 * MV)


def test_hand_table_crossings_in_first_and_last_intervals():
    # central differences at 0.1 to 0.5 V: |gain| = 0.5, 2.15, 6.25, 4.95, 0.75
    # V_il = 0.1 + 0.1 (1 - 0.5) / (2.15 - 0.5), V_ih = 0.4 + 0.1 (4.95 - 1) / (4.95 - 0.75)
    outputs = read_sweep(CASES / "hand_table.txt", vdd=0.6, step=0.1)
    v_il, v_ih = unity_gain_crossings(sweep_inputs(0.6, 0.1), outputs)
    assert v_il == pytest.approx(0.1 + 0.1 * 0.5 / 1.65, abs=1e-12)
    assert v_ih == pytest.approx(0.4 + 0.1 * 3.95 / 4.2, abs=1e-12)


def test_peak_gain_just_above_one_gives_both_thresholds():
    inputs, outputs, exact = tanh_curve(2 * 1.001 / 1.8, 0.9037)
    v_il, v_ih = unity_gain_crossings(inputs, outputs)
    assert v_il < v_ih
    assert (v_il, v_ih) == pytest.approx(exact, abs=0.05 * MV)


def test_peak_gain_just_below_one_fails():
    inputs, outputs, _ = tanh_curve(2 * 0.999 / 1.8, 0.9037)
    with pytest.raises(ThresholdError, match="never reaches one; its largest is 0.999"):
        unity_gain_crossings(inputs, outputs)


def test_flat_curve_fails():
    inputs = sweep_inputs(1.8)
    with pytest.raises(ThresholdError, match="never reaches one"):
        unity_gain_crossings(inputs, [1.8] * len(inputs))


def test_four_crossings_fail():
    inputs = sweep_inputs(1.8)
    outputs = [0.9 - 0.45 * math.tanh(20 * (x - 0.5)) - 0.45 * math.tanh(20 * (x - 1.3)) for x in inputs]
    with pytest.raises(ThresholdError, match="crosses one 4 times .* more than twice"):
        unity_gain_crossings(inputs, outputs)


def test_three_crossings_fail():
    inputs = sweep_inputs(1.8)
    outputs = [0.9 - 0.45 * math.tanh(20 * (x - 0.5)) - 0.45 * math.tanh(20 * (x - 1.8)) for x in inputs]
    with pytest.raises(ThresholdError, match="crosses one 3 times .* more than twice"):
        unity_gain_crossings(inputs, outputs)


def test_gain_above_one_at_either_end_fails():
    inputs, outputs, _ = tanh_curve(20.0, 0.05)
    with pytest.raises(ThresholdError, match="start of the sweep"):
        unity_gain_crossings(inputs, outputs)
    inputs, outputs, _ = tanh_curve(20.0, 1.75)
    with pytest.raises(ThresholdError, match="end of the sweep"):
        unity_gain_crossings(inputs, outputs)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([0.0, 0.1], [1.8, 0.0], "at least three points"),
    ([0.0, 0.1, 0.2], [1.8, 0.0], "against"),
    ([0.0, 0.2, 0.1, 0.3], [1.8, 1.0, 0.5, 0.0], "does not rise"),
    ([0.0, 0.1, 0.2, 0.3], [1.8, math.nan, 0.5, 0.0], "not finite"),
])
def test_malformed_curve_fails(inputs, outputs, message):
    with pytest.raises(ThresholdError, match=message):
        unity_gain_crossings(inputs, outputs)


# sweep files

@pytest.mark.parametrize("name, message", [
    ("sweep_short.txt", "has 4 rows, the sweep has 6 points"),
    ("sweep_long.txt", "more rows"),
    ("sweep_garbled.txt", "line 5: unparsed row"),
    ("sweep_nan.txt", "line 4: unparsed row"),
    ("sweep_missing_column.txt", "line 6: unparsed row"),
    ("sweep_no_header.txt", "header"),
    ("sweep_empty.txt", "header"),
    ("sweep_off_grid.txt", "where the sweep has 0.001 V"),
    ("absent.txt", "unreadable"),
])
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(ThresholdError, match=message):
        read_sweep(CASES / name, vdd=0.005)


def test_sweep_is_cached_and_its_file_removed(tmp_path):
    deck = (CASES / "divider_sweep.sp").read_text()
    first, first_hit = cached_sweep(deck, 0.005, tmp_path / "run", tmp_path / "cache")
    second, second_hit = cached_sweep(deck, 0.005, tmp_path / "run", tmp_path / "cache")
    assert (first_hit, second_hit) == (False, True)
    assert first == second == pytest.approx([0.75 * x for x in sweep_inputs(0.005)], abs=1e-9)
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["deck.sp"]


@pytest.mark.parametrize("name, error, message", [
    ("divider_short_sweep.sp", ThresholdError, "has 4 rows"),
    ("divider_no_sweep_file.sp", ThresholdError, "unreadable"),
    ("divider_broken.sp", SimulationError, "not a valid resistor"),
])
def test_failed_sweep_caches_nothing(tmp_path, name, error, message):
    deck = (CASES / name).read_text()
    with pytest.raises(error, match=message):
        cached_sweep(deck, 0.005, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []
    assert not (tmp_path / "run" / "dc_sweep.txt").exists()


# cells, pins and kit

def test_cell_table_matches_the_kit_ports():
    netlist = netlist_path()
    for cell, spec in CELLS.items():
        ports = subckt_ports(netlist, f"sky130_fd_sc_hd__{cell}")
        assert sorted(ports) == sorted([*spec.inputs, spec.output, "VGND", "VNB", "VPB", "VPWR"])


def test_side_inputs_are_tied_to_their_levels():
    side = side_levels("a222oi_1", "A1", {"A2": 1, "B1": 0, "B2": 0, "C1": 0, "C2": 0})
    ports = ["A1", "A2", "B1", "B2", "C1", "C2", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert instance_ports("a222oi_1", "A1", side, ports) == \
        ["in", "vdd", "0", "0", "0", "0", "0", "0", "vdd", "vdd", "out"]


@pytest.mark.parametrize("cell, pin, side_state, message", [
    ("nocell", "A", None, "not one of the cells"),
    ("inv_4", "B", None, "no input 'B'"),
    ("nand3_2", "A", None, r"exactly \['B', 'C'\]"),
    ("nand3_2", "A", {"B": 1}, r"exactly \['B', 'C'\]"),
    ("inv_4", "A", {"B": 1}, "no other input"),
    ("nand3_2", "A", {"B": 1, "C": 2}, "must be 0 or 1"),
])
def test_bad_cell_pin_or_side_state_fails(cell, pin, side_state, message):
    with pytest.raises(ValueError, match=message):
        side_levels(cell, pin, side_state)


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(KitError, match="no subcircuit sky130_fd_sc_hd__nocell_1"):
        subckt_ports(netlist_path(), "sky130_fd_sc_hd__nocell_1")


def test_kit_ports_unlike_the_table_fail():
    with pytest.raises(KitError, match="ports"):
        instance_ports("inv_4", "A", (), ["A", "VGND", "VNB", "VPB", "VPWR", "Z"])


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        unity_gain_thresholds("inv_4", "A", kit="nokit", cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    assert entries(tmp_path) == []


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KitError, match="no section 'nocorner'"):
        unity_gain_thresholds("inv_4", "A", corner="nocorner", cache_dir=tmp_path / "cache",
                              run_dir=tmp_path / "run")


def test_deck_names_no_project_path():
    # a fault copy elsewhere must render the same deck text, hence the same cache key
    deck = render_sweep_deck("inv_4", "A")
    assert str(ROOT.resolve()) not in deck
    assert "Xcell in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4" in deck
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control.index("set num_threads=1") < control.index("dc Vin 0 1.8 0.001")


# second simulation parsing

@pytest.mark.parametrize("stdout, message", [
    ("transfer_function = -1.0e+00\n", "printed 1 transfer functions for 2"),
    ("transfer_function = -1.0e+00\ntransfer_function = n/a\n", "unparsed"),
])
def test_bad_transfer_function_output_fails(stdout, message):
    with pytest.raises(ThresholdError, match=message):
        parse_transfer_functions(stdout, 2)


# inv_4 at tt

@pytest.fixture(scope="module")
def inv_4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_4")
    result = unity_gain_thresholds("inv_4", "A", cache_dir=folder / "cache", run_dir=folder / "run")
    return result, folder


def test_inv_4_matches_the_plan(inv_4):
    result, _ = inv_4
    assert result.v_il < result.v_ih
    assert result.v_il == pytest.approx(INV_4_V_IL, abs=5 * MV)
    assert result.v_ih == pytest.approx(INV_4_V_IH, abs=5 * MV)
    assert (result.cell, result.pin, result.side_state, result.corner) == ("inv_4", "A", (), "tt")


def test_inv_4_against_small_signal_gain(inv_4):
    # ngspice's .tf gives dV(out)/dV(in) from the device Jacobian at each
    # operating point, with no finite difference. It is run at 1 mV steps over
    # 4 mV either side of each swept threshold, and the point where its
    # magnitude passes one is interpolated here.
    result, folder = inv_4
    offsets = [k * MV for k in range(-4, 5)]
    voltages = [result.v_il + offset for offset in offsets] + [result.v_ih + offset for offset in offsets]
    gains = small_signal_gains("inv_4", "A", voltages, run_dir=folder / "gain")
    assert all(gain < 0 for gain in gains)

    for threshold, window, rising in ((result.v_il, gains[:9], True), (result.v_ih, gains[9:], False)):
        magnitudes = [abs(gain) for gain in window]
        assert (magnitudes == sorted(magnitudes)) if rising else (magnitudes == sorted(magnitudes, reverse=True))
        above = [magnitude >= 1 for magnitude in magnitudes]
        k = [index for index in range(8) if above[index] != above[index + 1]]
        assert len(k) == 1
        k = k[0]
        crossing = threshold + offsets[k] + MV * (1 - magnitudes[k]) / (magnitudes[k + 1] - magnitudes[k])
        assert crossing == pytest.approx(threshold, abs=1 * MV)


def test_inv_4_cached_rerun_and_command(inv_4, capsys):
    result, folder = inv_4
    again = unity_gain_thresholds("inv_4", "A", cache_dir=folder / "cache", run_dir=folder / "again")
    assert again == result
    assert not (folder / "again").exists()

    assert main(["thresholds", "--cache-dir", str(folder / "cache"), "--run-dir", str(folder / "again")]) == 0
    assert capsys.readouterr().out == f"inv_4 A {result.v_il:.4f} {result.v_ih:.4f}\n"
    assert not (folder / "again").exists()


def test_command_fails_without_a_side_state(tmp_path, capsys):
    assert main(["thresholds", "--cell", "nand3_2", "--cache-dir", str(tmp_path / "cache"),
                 "--run-dir", str(tmp_path / "run")]) == 1
    assert "nand3_2 A needs a level on exactly ['B', 'C']" in capsys.readouterr().err
    assert entries(tmp_path) == []
