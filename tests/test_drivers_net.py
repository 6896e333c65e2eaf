import csv
import re
from dataclasses import replace
from pathlib import Path

import pytest

from dacrel.cells.kitcells import kit_reference, models_path, netlist_path, subckt_ports
from dacrel.cells.tables import read_cells
from dacrel.drivers import run as driver_run
from dacrel.drivers.chain import bare_load, held_glitch, line_load, read_thresholds
from dacrel.drivers.net import (NEGATIVE, RAMP_SPAN, NetCase, final_levels, net_result, noise_failure, read_result,
                                render_net_deck, run_net_cases, time_origin)
from dacrel.geometry.record import load_record
from dacrel.spice.cache import cached_run
from dacrel.spice.coupled import CoupledCase, glitch_peak
from dacrel.spice.errors import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drivers"
LIBRARY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
THRESHOLDS = ROOT / "lib" / "thresholds_tt.csv"
VDD = 1.8


@pytest.fixture(scope="module")
def record():
    return load_record()


@pytest.fixture(scope="module")
def library():
    return read_cells(LIBRARY, ["inv_4"])


def inv_4_net(geometry, scenario, edge, load=("cap", 0.0), onsets=(0.0, 0.0), length=3000.0, sections=32,
              slew_ps=100.0, stop_s=20e-9, thresholds=(0.5,)):
    return NetCase(name=f"inv_4-{scenario}-{edge}", cell="inv_4", pin="A", side=(), sense=NEGATIVE,
                   r_ohm_per_um=geometry.r_ohm_per_um, c_ground_ff_per_um=geometry.c_ground_ff_per_um,
                   c12_ff_per_um=geometry.c12_ff_per_um, c23_ff_per_um=geometry.c23_ff_per_um,
                   c13_ff_per_um=geometry.c13_ff_per_um, length_um=length, load=load, sections=sections,
                   scenario=scenario, edge=edge, slews_ps=(slew_ps,) * 3, onsets_s=onsets, stop_s=stop_s,
                   thresholds=thresholds)


# the deck

def test_ramps_cross_half_at_their_onsets(record):
    case = inv_4_net(record["met1_s0p14"], "opposite", "rise", onsets=(-200e-12, 300e-12), slew_ps=120.0)
    text = render_net_deck(case)
    origin = time_origin(case)
    for line, onset in ((1, -200e-12), (2, 0.0), (3, 300e-12)):
        found = re.search(rf"^Va{line} a{line} 0 PWL\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", text, re.MULTILINE)
        start, end = float(found.group(2)), float(found.group(4))
        assert end - start == pytest.approx(120e-12 / RAMP_SPAN, rel=1e-9)
        assert (start + end) / 2 - origin == pytest.approx(onset, abs=1e-18)
    # inv_4 inverts: a rising victim wire has a falling input, and opposite aggressors rising inputs
    assert re.search(r"^Va2 a2 0 PWL\(0 1\.8 ", text, re.MULTILINE)
    assert re.search(r"^Va1 a1 0 PWL\(0 0 ", text, re.MULTILINE)
    assert text.count("sky130_fd_sc_hd__inv_4") >= 6
    assert "set num_threads=1" in text


def test_side_inputs_hold_their_levels_in_drivers_and_receivers(record):
    geometry = record["met1_s0p42"]
    case = replace(inv_4_net(geometry, "quiet", "rise", load=("pi", 50.0, 50.0, 50.0)), cell="a222oi_1", pin="A1",
                   side=(("A2", 1), ("B1", 1), ("B2", 0), ("C1", 1), ("C2", 0)))
    text = render_net_deck(case)
    ports = subckt_ports(netlist_path(), "sky130_fd_sc_hd__a222oi_1")
    for name, node in (("Xd2", "a2"), ("Xr2", "far2")):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        nodes = dict(zip(ports, line.split()[1:-1]))
        assert nodes["A1"] == node
        assert (nodes["A2"], nodes["B1"], nodes["B2"], nodes["C1"], nodes["C2"]) == ("vdd", "vdd", "0", "vdd", "0")


@pytest.mark.parametrize("change", [{"sections": 0}, {"stop_s": 0.0}, {"scenario": "glitch"}, {"edge": "up"},
                                    {"sense": "non_unate"}, {"slews_ps": (100.0, 100.0)},
                                    {"onsets_s": (0.0, float("nan"))}, {"scenario": "held_high", "edge": "fall"},
                                    {"side": (("B", 1),)}, {"thresholds": (1.0,)}, {"load": ("pi", 50.0)}])
def test_a_net_case_past_a_limit_fails(record, change):
    with pytest.raises(ValueError):
        replace(inv_4_net(record["met1_s0p14"], "quiet", "rise"), **change)


def good_measures(case):
    origin = time_origin(case)
    measures = {"tdin": origin, "tdo_50": origin + 1e-10, "trx_50": origin + 4e-10, "try": origin + 5e-10}
    for line in (1, 2, 3):
        measures[f"vrx{line}_end"] = VDD if line == 2 else 0.0
        measures[f"vry{line}_end"] = 0.0 if line == 2 else VDD
    return measures


def test_a_settled_result_reads_back(record):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    result = read_result(case, good_measures(case))
    assert result.wire_s[0.5] == pytest.approx(3e-10)
    assert result.stage_s[0.5] == pytest.approx(4e-10)
    assert result.path_s == pytest.approx(5e-10)


@pytest.mark.parametrize("name, value", [("vrx2_end", VDD - 0.004), ("vry2_end", 0.004), ("vrx1_end", 0.004)])
def test_a_node_not_at_rest_by_the_stop_fails(record, name, value):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    measures = good_measures(case)
    measures[name] = value
    with pytest.raises(SimulationError, match="had not settled"):
        read_result(case, measures)


def test_a_node_just_inside_the_rest_band_passes(record):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    measures = good_measures(case)
    measures["vrx2_end"] = VDD - 0.0035
    read_result(case, measures)


def test_a_victim_input_off_its_place_fails(record):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    measures = good_measures(case)
    measures["tdin"] += 1e-9
    with pytest.raises(SimulationError, match="crosses 50%"):
        read_result(case, measures)


def test_a_missing_measure_fails(record):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    measures = good_measures(case)
    del measures["trx_50"]
    with pytest.raises(KeyError):
        read_result(case, measures)


@pytest.mark.parametrize("scenario, edge, extreme, fails", [
    ("held_high", "rise", 0.91, True), ("held_high", "rise", 0.89, False),
    ("held_low", "fall", 0.89, True), ("held_low", "fall", 0.91, False)])
def test_the_class_is_the_receivers_output_across_half(record, scenario, edge, extreme, fails):
    """inv_4 inverts: held high, its receiver's output rests low and fails where a glitch lifts it past 0.9 V."""
    case = inv_4_net(record["met1_s0p14"], scenario, edge)
    result = read_result(case, final_levels(case) | {"vrx_ext": 0.5, "vry_ext": extreme})
    assert noise_failure(case, result) is fails


def test_a_positive_cell_fails_downwards(record):
    case = replace(inv_4_net(record["met1_s0p14"], "held_high", "rise"), cell="buf_8", sense="positive_unate")
    finals = final_levels(case)
    assert finals["vry2_end"] == VDD and finals["vry1_end"] == 0.0
    assert noise_failure(case, read_result(case, finals | {"vrx_ext": 0.5, "vry_ext": 0.89}))
    assert not noise_failure(case, read_result(case, finals | {"vrx_ext": 0.5, "vry_ext": 0.91}))


def test_the_stop_doubles_at_most_twice(record, monkeypatch):
    case = inv_4_net(record["met1_s0p14"], "quiet", "rise")
    stops = []

    def unsettled(deck, cache_dir, run_dir):
        stops.append(deck.stop_s)
        raise SimulationError(f"{deck.name}: vrx2_end reads 1.2 V at the stop time, not 1.8 V, so the net had not "
                              "settled")

    monkeypatch.setattr(driver_run, "net_result", unsettled)
    with pytest.raises(SimulationError):
        driver_run.settled_net_result(case)
    assert stops == [20e-9, 40e-9, 80e-9]


def test_a_failure_other_than_settling_is_not_retried(record, monkeypatch):
    stops = []

    def broken(deck, cache_dir, run_dir):
        stops.append(deck.stop_s)
        raise SimulationError("ngspice exited with 1")

    monkeypatch.setattr(driver_run, "net_result", broken)
    with pytest.raises(SimulationError):
        driver_run.settled_net_result(inv_4_net(record["met1_s0p14"], "quiet", "rise"))
    assert len(stops) == 1


def test_the_study_holds_both_aggressors_together(record):
    assert driver_run.onsets_by_line.__name__
    setup = driver_run.DriverSetup(record=record, library=read_cells(LIBRARY, ["inv_4"]), kit=None, states=None,
                                   thresholds={"inv_4": read_thresholds(THRESHOLDS, "inv_4", "A")},
                                   header_threshold=0.5, table=None)
    from dacrel.study.cases import aligned, study_draw
    case = aligned(study_draw(record)[0], 1e-9)
    ladder = CoupledCase(name="x", r_ohm_per_um=(0.9,) * 3, c_ground_ff_per_um=(0.04, 0.01, 0.04),
                         c12_ff_per_um=0.1, c23_ff_per_um=0.1, c13_ff_per_um=0.0, length_um=case.length_um,
                         load=("pi", 50.0, 50.0, 50.0), victim_transition_ps=100.0,
                         aggressor_transition_ps=(100.0, 100.0), scenario="quiet", onsets_s=(0.0, 0.0), edge="rise")
    deck = driver_run.net_case(setup, "inv_4", case, "held_high", "rise", 16, (), (0.5,), ladder)
    assert deck.onsets_s == (0.0, 0.0)
    assert case.onsets_s != (0.0, 0.0)


# the noise anchor

def anchor_rows():
    lines = [line for line in (CASES / "noise_anchor.csv").read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def anchor_load(text):
    words = text.split()
    if words == ["none"]:
        return ("cap", 0.0)
    if len(words) == 4 and words[0] == "pi":
        return ("pi", *(float(word) for word in words[1:]))
    raise ValueError(f"load {text!r}")


@pytest.fixture(scope="module")
def anchor(record, library):
    """{name: (far-end extreme in V, the class found)} of every anchor row, the transistor decks on one pool."""
    geometry = record["met1_s0p14"]
    thresholds = read_thresholds(THRESHOLDS, "inv_4", "A")
    rows = anchor_rows()
    nets = [(row, inv_4_net(geometry, f"held_{row['hold']}", "rise" if row["hold"] == "high" else "fall",
                            load=anchor_load(row["load"]), onsets=(0.0, float(row["spacing_ps"]) * 1e-12)))
            for row in rows if row["setup"] == "transistor"]
    results = run_net_cases([net for _, net in nets], cache_dir=str(ROOT / "build" / "cache"),
                            run_root=str(ROOT / "build" / "run" / "tests"))
    found = {row["name"]: (result.input_extreme_v, noise_failure(net, result))
             for (row, net), result in zip(nets, results)}
    for row in rows:
        load = anchor_load(row["load"])
        pin = library["inv_4"].capacitances["A"][0 if row["hold"] == "high" else 1]
        if row["setup"] == "study_edges":
            # the ideal ladder carries the receiver's pin capacitance where the receiver would sit
            load = ("cap", pin * 1e15) if load[0] == "cap" else (*load[:3], load[3] + pin * 1e15)
            case = CoupledCase(name=row["name"], r_ohm_per_um=geometry.r_ohm_per_um,
                               c_ground_ff_per_um=geometry.c_ground_ff_per_um, c12_ff_per_um=geometry.c12_ff_per_um,
                               c23_ff_per_um=geometry.c23_ff_per_um, c13_ff_per_um=geometry.c13_ff_per_um,
                               length_um=3000.0, load=load, victim_transition_ps=100.0,
                               aggressor_transition_ps=(100.0, 100.0), scenario="glitch", onsets_s=(0.0, 0.0),
                               edge="fall" if row["hold"] == "high" else "rise")
            peak = glitch_peak(case, cache_dir=str(ROOT / "build" / "cache"),
                               run_dir=str(ROOT / "build" / "run" / "tests" / "main")).peak_v
        elif row["setup"] == "chain":
            net_load = bare_load(pin) if load[0] == "cap" else line_load(*load[1:], pin)
            peak = held_glitch(library["inv_4"].arc("A"), geometry, 3000.0, net_load, row["hold"],
                               {1: 100e-12, 2: 100e-12, 3: 100e-12})[0] * VDD
        else:
            continue
        fails = peak <= thresholds.v_ih if row["hold"] == "high" else peak >= thresholds.v_il
        found[row["name"]] = (peak, fails)
    return found


@pytest.mark.parametrize("row", anchor_rows(), ids=lambda row: row["name"])
def test_anchor_class(anchor, row):
    peak, fails = anchor[row["name"]]
    assert fails is (row["expected"] == "fails"), f"far end {peak:.3f} V"
    if row["reported_v"]:
        # the review's own decks differ in time step and stop, so a loose band: a swapped polarity or a
        # glitch lost to a wrong node moves the figure by far more
        assert peak == pytest.approx(float(row["reported_v"]), abs=0.03)


# a second deck, written here apart from the renderer

def independent_deck(geometry, length, sections, load, slew_s, stop, levels):
    """inv_4 quiet net, rising wire: the victim's line listed from its far end, PULSE sources, other node names."""
    ports = subckt_ports(netlist_path(), "sky130_fd_sc_hd__inv_4")
    r = geometry.r_ohm_per_um[1] * length / sections
    lines = [f"second deck: inv_4 quiet net", f".lib {kit_reference(models_path())} tt",
             f".include {kit_reference(netlist_path())}", ".temp 25", "vsupply supply 0 1.8"]

    def cell(name, a, y):
        nodes = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply"}
        return f"{name} {' '.join(nodes[port] for port in ports)} sky130_fd_sc_hd__inv_4"

    # the victim's input falls through 50% at 1 ns
    span = slew_s / 0.6
    lines.append(f"vdrive g2 0 PULSE(1.8 0 {1e-9 - span / 2:.12g} {span:.12g} {span:.12g} 1 2)")
    lines += ["vquiet1 g1 0 1.8", "vquiet3 g3 0 1.8"]
    for k in (1, 2, 3):
        lines.append(cell(f"xdrv{k}", f"g{k}", f"w{k}_0"))
        lines.append(cell(f"xrcv{k}", f"p{k}", f"q{k}"))
        lines.append(f"cq{k} q{k} 0 5f")
    c = {1: geometry.c_ground_ff_per_um[0], 2: geometry.c_ground_ff_per_um[1], 3: geometry.c_ground_ff_per_um[2]}
    for k in (2, 1, 3):
        for n in range(sections, 0, -1):
            lines.append(f"rw{k}_{n} w{k}_{n} w{k}_{n - 1} {r:.12g}")
        for n in range(sections, -1, -1):
            share = 0.5 if n in (0, sections) else 1.0
            lines.append(f"cg{k}_{n} w{k}_{n} 0 {share * c[k] * length / sections * 1e-15:.12g}")
    for a, b, value in ((1, 2, geometry.c12_ff_per_um), (2, 3, geometry.c23_ff_per_um)):
        for n in range(sections + 1):
            share = 0.5 if n in (0, sections) else 1.0
            lines.append(f"cx{a}{b}_{n} w{b}_{n} w{a}_{n} {share * value * length / sections * 1e-15:.12g}")
    near, resistance, far = load
    for k in (1, 2, 3):
        lines += [f"cn{k} w{k}_{sections} 0 {near}f", f"rl{k} w{k}_{sections} p{k} {resistance}",
                  f"cf{k} p{k} 0 {far}f"]
    lines += [".options reltol=1e-5", f".tran {stop / 40000:.12g} {stop:.12g} 0 {stop / 40000:.12g}"]
    lines.append(".meas tran gate_half when v(g2)=0.9 cross=last")
    for label, level in levels:
        lines.append(f".meas tran near_{label} when v(w2_0)={level * 1.8:.12g} cross=last")
        lines.append(f".meas tran pin_{label} when v(p2)={level * 1.8:.12g} cross=last")
    lines += [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_wire_delay_by_a_second_deck(record):
    geometry = record["met1_s0p42"]
    own = round(0.6959 / VDD, 6)
    case = inv_4_net(geometry, "quiet", "rise", load=("pi", 100.0, 150.0, 150.0), length=1000.0, sections=16,
                     stop_s=8e-9, thresholds=(own, 0.5))
    result = net_result(case, cache_dir=str(ROOT / "build" / "cache"), run_dir=str(ROOT / "build" / "run" / "tests"))
    deck = independent_deck(geometry, 1000.0, 16, (150.0, 100.0, 150.0), 100e-12, 10e-9,
                            (("own", own), ("half", 0.5)))
    measures = cached_run(deck, str(ROOT / "build" / "run" / "tests"), str(ROOT / "build" / "cache")).measures
    for label, x in (("own", own), ("half", 0.5)):
        second = measures[f"pin_{label}"] - measures[f"near_{label}"]
        assert result.wire_s[x] == pytest.approx(second, rel=0.01, abs=0.5e-12)
        assert result.wire_s[x] > 50e-12
        stage = measures[f"pin_{label}"] - measures["gate_half"]
        assert result.stage_s[x] == pytest.approx(stage, rel=0.01, abs=0.5e-12)
