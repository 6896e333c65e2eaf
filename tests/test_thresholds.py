import math
from pathlib import Path

import pytest

from dacrel.cells.__main__ import main, write_thresholds
from dacrel.cells.kitcells import (CELLS, instance_ports, kit_reference, models_path, netlist_path, side_levels,
                                   subckt_ports)
from dacrel.cells.thresholds import (Thresholds, ThresholdError, cached_sweep, parse_transfer_functions, peak_gain,
                                     ramp_thresholds, read_ramp, read_sweep, render_ramp_deck, render_sweep_deck,
                                     small_signal_gains, sweep_inputs, unity_gain_crossings, unity_gain_thresholds)
from dacrel.kit import KitError
from dacrel.spice.cache import included_files
from dacrel.spice.errors import SimulationError

CASES = Path(__file__).parent / "cases" / "cells"
ROOT = Path(__file__).parent.parent
MV = 1e-3

# inv_4 A at tt, from the plan's section on drivers and receivers
INV_4_V_IL = 0.695
INV_4_V_IH = 0.875

# inv_4 A at tt from python3 -m dacrel.cells thresholds, the DC sweep in 1 mV steps
INV_4_DC_V_IL = 0.6959
INV_4_DC_V_IH = 0.8757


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


# inputs 0 to 1 V in 0.125 V steps, so every central difference below is exact
def test_peak_gain_of_exactly_one_at_one_point_fails():
    inputs = sweep_inputs(1.0, 0.125)
    outputs = [1.0, 0.9375, 0.875, 0.75, 0.625, 0.5625, 0.5, 0.5, 0.5]
    assert peak_gain(inputs, outputs) == 1.0
    with pytest.raises(ThresholdError, match=r"touches one at a single point \(0.3750 V\)"):
        unity_gain_crossings(inputs, outputs)


def test_gain_of_exactly_one_over_two_points_gives_both_thresholds():
    # |gain| 0.5, 0.75, 1, 1, 0.75, 0.5, 0.25 at 0.125 to 0.875 V
    inputs = sweep_inputs(1.0, 0.125)
    outputs = [1.0, 0.9375, 0.875, 0.75, 0.625, 0.5, 0.4375, 0.375, 0.375]
    assert peak_gain(inputs, outputs) == 1.0
    assert unity_gain_crossings(inputs, outputs) == (0.375, 0.5)


def test_peak_gain_of_the_hand_table():
    outputs = read_sweep(CASES / "hand_table.txt", vdd=0.6, step=0.1)
    assert peak_gain(sweep_inputs(0.6, 0.1), outputs) == pytest.approx(6.25, abs=1e-12)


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


def test_ramp_file_reads_back():
    inputs, outputs = read_ramp(CASES / "ramp_good.txt", vdd=0.005)
    assert inputs == sweep_inputs(0.005)
    assert outputs == [1.8, 1.8, 1.7, 0.1, 0.0, 0.0]


@pytest.mark.parametrize("name, message", [
    ("ramp_garbled.txt", "line 5: unparsed row"),
    ("ramp_off_grid.txt", "line 3: input 0.0012 V, where the ramp has 0.001 V"),
    ("ramp_no_input.txt", "header"),
    ("sweep_short.txt", "header"),
    ("absent.txt", "unreadable"),
])
def test_bad_ramp_file_fails(name, message):
    with pytest.raises(ThresholdError, match=message):
        read_ramp(CASES / name, vdd=0.005)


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
    # a deck that drives held-high inputs from their own source moves only those, never the supplies
    assert instance_ports("a222oi_1", "A1", side, ports, high="high") == \
        ["in", "high", "0", "0", "0", "0", "0", "0", "vdd", "vdd", "out"]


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
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck
    assert {models_path().resolve(), netlist_path().resolve()} <= set(included_files(deck))
    assert "Xcell in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4" in deck
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control.index("set num_threads=1") < control.index("dc Vin 0 1.8 0.001")


def test_kit_reference_outside_the_kit_fails():
    with pytest.raises(KitError, match="not under PDK_ROOT"):
        kit_reference(CASES / "divider_cells.spice")


def test_ramp_deck_steps_one_millivolt():
    deck = render_ramp_deck("inv_4", "A", ramp_time=18e-6)
    assert "Vin in 0 pwl(0 0 1.8e-05 1.8)" in deck
    assert "tran 1e-08 1.8e-05 0 1e-08" in deck


def test_gain_that_never_reaches_one_names_pin_and_state(tmp_path):
    # B1 = B2 = 1 holds Y low whatever A1 does
    side = {"A2": 1, "B1": 1, "B2": 1, "C1": 0, "C2": 0}
    with pytest.raises(ThresholdError, match=r"a222oi_1 A1 A2=1 B1=1 B2=1 C1=0 C2=0 at tt: \|gain\| never reaches one"):
        unity_gain_thresholds("a222oi_1", "A1", side, cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")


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


def test_inv_4_slow_ramp_agrees_with_the_sweep(inv_4):
    result, folder = inv_4
    ramp = ramp_thresholds("inv_4", "A", cache_dir=folder / "cache", run_dir=folder / "ramp")
    assert (ramp.v_il, ramp.v_ih) == pytest.approx((result.v_il, result.v_ih), abs=5 * MV)
    assert (ramp.v_il, ramp.v_ih) == pytest.approx((INV_4_DC_V_IL, INV_4_DC_V_IH), abs=5 * MV)


def test_inv_4_against_small_signal_gain(inv_4):
    # ngspice's .tf gives dV(out)/dV(in) from the device Jacobian at each
    # operating point, with no finite difference. It is run at 1 mV steps over
    # 4 mV either side of each swept threshold, and the point where its
    # magnitude passes one is interpolated here.
    result, folder = inv_4
    offsets = [k * MV for k in range(-4, 5)]
    voltages = [result.v_il + offset for offset in offsets] + [result.v_ih + offset for offset in offsets]
    gains = small_signal_gains("inv_4", "A", voltages, cache_dir=folder / "cache", run_dir=folder / "gain")
    again = small_signal_gains("inv_4", "A", voltages, cache_dir=folder / "cache", run_dir=folder / "gain_again")
    assert again == gains
    assert not (folder / "gain_again").exists()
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


@pytest.mark.parametrize("arguments, message", [
    (["--all", "--cell", "nand3_2"], "goes without --cell, --pin and --side"),
    (["--all", "--pin", "A"], "goes without --cell, --pin and --side"),
    (["--all", "--side", "B=1"], "goes without --cell, --pin and --side"),
    (["--csv", "out.csv"], "--csv is written by --all only"),
])
def test_command_refuses_mixed_options(tmp_path, capsys, arguments, message):
    assert main(["thresholds", *arguments, "--cache-dir", str(tmp_path / "cache"),
                 "--run-dir", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err
    assert entries(tmp_path) == []


def test_all_at_an_unknown_corner_writes_no_file(tmp_path, capsys):
    csv = tmp_path / "thresholds.csv"
    assert main(["thresholds", "--all", "--corner", "nocorner", "--csv", str(csv), "--workers", "1",
                 "--cache-dir", str(tmp_path / "cache"), "--run-dir", str(tmp_path / "run")]) == 1
    assert "no section 'nocorner'" in capsys.readouterr().err
    assert not csv.exists()


def test_threshold_file_layout(tmp_path):
    results = [Thresholds(0.69594, 0.87566, "inv_4", "A", (), "tt", 18.4864),
               Thresholds(0.7116, 0.8542, "mux2i_2", "S", (("A0", 0), ("A1", 1)), "tt", 77.2441)]
    path = tmp_path / "thresholds.csv"
    write_thresholds(path, results, "tt")
    assert path.read_text().splitlines() == [
        f"# written by python3 -m dacrel.cells thresholds --all --corner tt --csv FILE",
        "cell,pin,side_state,v_il,v_ih,peak_gain",
        "inv_4,A,,0.6959,0.8757,18.486",
        "mux2i_2,S,A0=0 A1=1,0.7116,0.8542,77.244",
    ]
