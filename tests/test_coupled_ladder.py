import dataclasses
import math
import re

import numpy
import pytest

from dacrel.geometry.record import load_record
from dacrel.spice import coupled
from dacrel.spice.coupled import (CoupledCase, GlitchResult, check_final_values, coupled_delays, glitch_peak,
                                  lead_time, line_time, render_coupled_deck, run_coupled_cases, run_glitch_cases,
                                  stop_time, time_origin)
from dacrel.spice.errors import ConvergenceError, SimulationError
from dacrel.spice.ladder import LineCase, line_delays
from dacrel.spice.ngspice import run_deck

PS = 1e-12
VDD = 1.8


def close(expected, rel=1e-11):
    return pytest.approx(expected, rel=rel, abs=0)


def met1_min():
    return load_record()["met1_s0p14"]


def case(name="coupled", r=(0.9, 0.9, 0.9), ground=(0.046, 0.0073, 0.046), c12=0.113, c23=0.113,
         c13=0.0, length_um=1000.0, load=("pi", 100.0, 100.0, 100.0), victim_ps=100.0,
         aggressor_ps=(50.0, 80.0), scenario="same", onsets_s=(-60 * PS, 40 * PS), edge="rise",
         shape="exp", thresholds=(0.5,)):
    return CoupledCase(name, r, ground, c12, c23, c13, length_um, load, victim_ps, aggressor_ps,
                       scenario, onsets_s, edge, shape, VDD, thresholds)


def from_record(name, geometry, **changes):
    return case(name, r=geometry.r_ohm_per_um, ground=geometry.c_ground_ff_per_um,
                c12=geometry.c12_ff_per_um, c23=geometry.c23_ff_per_um, c13=geometry.c13_ff_per_um,
                **changes)


def elements(deck):
    """Instance lines of a deck by name, title, comments and dot lines left out."""
    found = {}
    for line in deck.splitlines()[1:]:
        words = line.split()
        if words and words[0] == ".control":
            break
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0] in found:
            raise AssertionError(f"element {words[0]} written twice")
        found[words[0]] = words[1:]
    return found


def input_crossing(shape, edge, transition_ps, x):
    """Time from the start of an input edge to its crossing of x vdd."""
    reached = x if edge == "rise" else 1 - x
    if shape == "ramp":
        return reached * transition_ps * PS / 0.8
    return -transition_ps * PS / math.log(9) * math.log(1 - reached)


def source(deck, line):
    text = re.search(rf"^V{line} in{line} 0 (.*)$", deck, re.MULTILINE).group(1)
    form = re.fullmatch(r"(EXP|PWL)\((.*)\)|DC (\S+)", text)
    if form.group(1):
        return form.group(1), [float(value) for value in form.group(2).split()]
    return "DC", [float(form.group(3))]


def deck_stop(deck):
    return float(re.search(r"^\.meas tran vin2_end find v\(in2\) at=(\S+)$", deck, re.MULTILINE).group(1))


# deck text

@pytest.mark.parametrize("c13, coupling_count", [(0.0, 2), (0.011, 3)])
def test_deck_elements_and_coupling_between_matching_nodes(c13, coupling_count):
    sections = 4
    item = case(c13=c13, length_um=800.0)
    found = elements(render_coupled_deck(item, sections))

    resistors = [name for name in found if name.startswith("R")]
    capacitors = [name for name in found if name.startswith("C")]
    coupling = [name for name in capacitors if name.startswith("Cc")]
    assert len(resistors) == 3 * sections + 3
    assert len(coupling) == coupling_count * (sections + 1)
    assert len(capacitors) == 3 * (sections + 1) + coupling_count * (sections + 1) + 6
    assert sorted(name for name in found if name.startswith("V")) == ["V1", "V2", "V3"]
    assert len(found) == len(resistors) + len(capacitors) + 3
    assert any(name.startswith("Cc13") for name in found) is (c13 > 0)

    nodes = ["in{}"] + [f"n{{}}_{k}" for k in range(1, sections)] + ["out{}"]
    for pair, per_um in (("12", 0.113), ("23", 0.113), ("13", c13)):
        if per_um == 0:
            continue
        first, second = int(pair[0]), int(pair[1])
        total = 0.0
        for k in range(sections + 1):
            a, b, value = found[f"Cc{pair}_{k}"]
            assert (a, b) == (nodes[k].format(first), nodes[k].format(second))
            full = per_um * 1e-15 * 800.0 / sections
            assert float(value) == close(full * (0.5 if k in (0, sections) else 1.0))
            total += float(value)
        assert total == close(per_um * 1e-15 * 800.0)

    for line, per_um in zip((1, 2, 3), (0.046, 0.0073, 0.046)):
        values = [float(found[f"C{line}_{k}"][2]) for k in range(sections + 1)]
        assert [found[f"C{line}_{k}"][:2] for k in range(sections + 1)] == \
            [[nodes[k].format(line), "0"] for k in range(sections + 1)]
        assert values[0] == values[-1] == close(values[1] / 2)
        assert sum(values) == close(per_um * 1e-15 * 800.0)
        assert float(found[f"R{line}_1"][2]) == close(0.9 * 800.0 / sections)
        assert found[f"CLa{line}"][:2] == [f"out{line}", "0"]
        assert found[f"RL{line}"][:2] == [f"out{line}", f"far{line}"]
        assert found[f"CLb{line}"][:2] == [f"far{line}", "0"]


def test_cap_load_sits_on_every_line_end():
    found = elements(render_coupled_deck(case(load=("cap", 30.0)), 2))
    for line in (1, 2, 3):
        assert found[f"CL{line}"] == [f"out{line}", "0", "3e-14"]
    assert not any(name.startswith(("CLa", "RL")) for name in found)


def test_far_end_is_measured_at_the_line_end():
    deck = render_coupled_deck(case(thresholds=(0.5, 0.3)), 2)
    assert ".meas tran tin_50 when v(in2)=0.9 cross=last" in deck
    assert ".meas tran tout_50 when v(out2)=0.9 cross=last" in deck
    assert ".meas tran tout_30 when v(out2)=0.54 cross=last" in deck


def test_quiet_aggressors_are_held_at_zero():
    item = case(scenario="quiet", onsets_s=(-300 * PS, 20 * PS))
    deck = render_coupled_deck(item, 2)
    assert source(deck, 1) == ("DC", [0.0]) and source(deck, 3) == ("DC", [0.0])
    kind, values = source(deck, 2)
    assert kind == "EXP" and values[2] == close(lead_time(item)) and values[2] > 0
    assert "vin1_end" not in deck and "vin3_end" not in deck

    # unused onsets and aggressor edges leave the quiet deck and its cache key alone
    other = dataclasses.replace(item, onsets_s=(0.0, -1e-9), aggressor_transition_ps=(10.0, 900.0))
    assert render_coupled_deck(other, 2) == deck


@pytest.mark.parametrize("onsets_s", [(-60 * PS, 40 * PS), (40 * PS, -60 * PS), (-2.5e-9, -2.5e-9),
                                      (0.0, 0.0), (30 * PS, 70 * PS)])
def test_exp_delays_carry_the_case_onsets(onsets_s):
    item = case(onsets_s=onsets_s)
    deck = render_coupled_deck(item, 2)
    stop = deck_stop(deck)
    delays = {}
    for line in (1, 2, 3):
        kind, values = source(deck, line)
        assert kind == "EXP" and len(values) == 6
        delays[line] = values[2]
        assert values[4] > stop and values[5] > stop
    assert delays[2] == close(lead_time(item) + max(0.0, -min(onsets_s)), rel=1e-11)
    assert min(delays.values()) == close(lead_time(item)) and lead_time(item) > 0
    assert delays[1] - delays[2] == pytest.approx(item.onsets_s[0], rel=1e-9, abs=1e-24)
    assert delays[3] - delays[2] == pytest.approx(item.onsets_s[1], rel=1e-9, abs=1e-24)


def test_exp_time_constants_follow_each_transition():
    deck = render_coupled_deck(case(victim_ps=300.0, aggressor_ps=(50.0, 80.0)), 2)
    taus = {line: source(deck, line)[1][3] for line in (1, 2, 3)}
    assert taus == close({1: 50 * PS / math.log(9), 2: 300 * PS / math.log(9), 3: 80 * PS / math.log(9)})


def test_ramps_start_at_their_onsets():
    item = case(shape="ramp", victim_ps=400.0, aggressor_ps=(80.0, 160.0), onsets_s=(-100 * PS, 50 * PS))
    deck = render_coupled_deck(item, 2)
    lead = lead_time(item)
    assert source(deck, 1) == ("PWL", close([0, 0, lead, 0, lead + 100 * PS, 1.8]))
    assert source(deck, 2) == ("PWL", close([0, 0, lead + 100 * PS, 0, lead + 600 * PS, 1.8]))
    assert source(deck, 3) == ("PWL", close([0, 0, lead + 150 * PS, 0, lead + 350 * PS, 1.8]))


@pytest.mark.parametrize("edge, scenario, victim, aggressors", [
    ("rise", "same", (0.0, 1.8), (0.0, 1.8)),
    ("rise", "opposite", (0.0, 1.8), (1.8, 0.0)),
    ("fall", "same", (1.8, 0.0), (1.8, 0.0)),
    ("fall", "opposite", (1.8, 0.0), (0.0, 1.8)),
])
@pytest.mark.parametrize("shape", ["exp", "ramp"])
def test_edge_senses(edge, scenario, victim, aggressors, shape):
    deck = render_coupled_deck(case(edge=edge, scenario=scenario, shape=shape), 2)
    for line, expected in ((1, aggressors), (2, victim), (3, aggressors)):
        kind, values = source(deck, line)
        levels = (values[0], values[1]) if kind == "EXP" else (values[1], values[-1])
        assert levels == expected, line


def test_small_deck_keeps_the_single_line_accuracy_settings():
    deck = render_coupled_deck(case(), 2)
    stop = stop_time(case())
    assert ".options reltol=1e-6" in deck
    tran = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    step, simulated, start, max_step = tran.groups()
    assert float(step) == float(max_step) == close(stop / 10000)
    assert start == "0"
    assert float(simulated) == close(stop * (1 + 1e-6))
    assert deck_stop(deck) == close(stop)
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control.index("set num_threads=1") < control.index("run")


@pytest.mark.parametrize("onsets_s", [(-300 * PS, -300 * PS), (-100 * PS, 40 * PS), (40 * PS, -100 * PS),
                                      (0.0, 0.0)])
@pytest.mark.parametrize("shape", ["exp", "ramp"])
def test_simulated_sources_keep_the_case_onsets(tmp_path, onsets_s, shape):
    # ngspice runs an EXP delay of zero as one print step, so the deck text
    # alone does not prove the alignment
    item = case(onsets_s=onsets_s, shape=shape, length_um=2000.0, victim_ps=300.0, aggressor_ps=(50.0, 120.0))
    measures = run_deck(render_coupled_deck(item, 8), tmp_path)
    victim = measures["tsrc2"] - input_crossing(shape, "rise", 300.0, 0.5)
    assert abs(victim - time_origin(item)) <= 0.1 * PS
    for line, onset, transition in ((1, onsets_s[0], 50.0), (3, onsets_s[1], 120.0)):
        start = measures[f"tsrc{line}"] - input_crossing(shape, "rise", transition, 0.5)
        assert abs(start - victim - onset) <= 0.1 * PS, line


# time origin and stop time

@pytest.mark.parametrize("onsets_s, origin", [
    ((-60 * PS, 40 * PS), 60 * PS), ((40 * PS, -60 * PS), 60 * PS),
    ((-60 * PS, -90 * PS), 90 * PS), ((-90 * PS, -60 * PS), 90 * PS),
    ((10 * PS, 20 * PS), 0.0), ((0.0, 0.0), 0.0),
])
def test_time_origin_takes_the_earliest_source(onsets_s, origin):
    item = case(onsets_s=onsets_s)
    assert time_origin(item) - lead_time(item) == pytest.approx(origin, abs=1e-24)


def test_stop_time_waits_for_the_latest_source():
    quiet = stop_time(case(scenario="quiet"))
    late_first = stop_time(case(onsets_s=(2e-9, 0.0), aggressor_ps=(80.0, 80.0)))
    late_third = stop_time(case(onsets_s=(0.0, 2e-9), aggressor_ps=(80.0, 80.0)))
    settle = 10 * 80 * PS / math.log(9)
    lead = lead_time(case(onsets_s=(2e-9, 0.0), aggressor_ps=(80.0, 80.0)))
    assert late_first == late_third == close(lead + 2e-9 + settle + 10 * line_time(case()))
    assert late_first > quiet + 1.9e-9


@pytest.mark.parametrize("changes", [
    {"r": (0.9, 0.9, 0.9)}, {"r": (1.5, 0.9, 0.6)}, {"r": (0.6, 0.9, 1.5)},
    {"ground": (0.09, 0.0073, 0.02)}, {"ground": (0.02, 0.0073, 0.09)},
    {"c12": 0.2, "c23": 0.05, "c13": 0.01}, {"c12": 0.05, "c23": 0.2, "c13": 0.01},
    {"load": ("cap", 0.0)}, {"load": ("pi", 500.0, 20.0, 400.0)},
])
def test_line_time_covers_the_slowest_mode(changes):
    item = case(**changes)
    c1g, c2g, c3g = item.c_ground_ff_per_um
    c12, c23, c13 = item.c12_ff_per_um, item.c23_ff_per_um, item.c13_ff_per_um
    maxwell = numpy.array([[c1g + c12 + c13, -c12, -c13], [-c12, c2g + c12 + c23, -c23],
                           [-c13, -c23, c3g + c13 + c23]]) * 1e-15
    slowest = max(numpy.linalg.eigvals(numpy.diag(item.r_ohm_per_um) @ maxwell).real)
    near, resistance, far = coupled.load_values(item)
    elmore = (slowest * item.length_um**2 / 2 + max(item.r_ohm_per_um) * item.length_um * (near + far)
              + resistance * far)
    assert line_time(item) >= elmore

    swapped = dataclasses.replace(item, r_ohm_per_um=item.r_ohm_per_um[::-1],
                                  c_ground_ff_per_um=item.c_ground_ff_per_um[::-1],
                                  c12_ff_per_um=item.c23_ff_per_um, c23_ff_per_um=item.c12_ff_per_um)
    assert line_time(swapped) == close(line_time(item), rel=1e-12)


# sources at the stop time

@pytest.mark.parametrize("shape, edge, scenario, onsets_s", [
    ("exp", "rise", "same", (-150 * PS, 60 * PS)),
    ("exp", "fall", "opposite", (60 * PS, -150 * PS)),
    ("ramp", "rise", "opposite", (-150 * PS, -150 * PS)),
    ("ramp", "fall", "same", (0.0, 300 * PS)),
    ("exp", "fall", "quiet", (0.0, 0.0)),
])
def test_every_source_sits_at_its_final_value(tmp_path, shape, edge, scenario, onsets_s):
    item = case(shape=shape, edge=edge, scenario=scenario, onsets_s=onsets_s, length_um=500.0)
    measures = run_deck(render_coupled_deck(item, 8), tmp_path)
    victim_final = VDD if edge == "rise" else 0.0
    aggressor_final = victim_final if scenario == "same" else VDD - victim_final
    expected = {"vin2_end": victim_final}
    if scenario != "quiet":
        expected.update(vin1_end=aggressor_final, vin3_end=aggressor_final)
    assert {name: value for name, value in measures.items() if name.endswith("_end")} == \
        pytest.approx(expected, abs=1e-3 * VDD)
    check_final_values(item, measures)


def test_exp_aggressor_without_second_edge_fails_the_check(tmp_path):
    item = case(length_um=500.0, onsets_s=(-150 * PS, 60 * PS))
    deck = render_coupled_deck(item, 8)
    damaged = re.sub(r"^(V3 in3 0 EXP\(\S+ \S+ \S+ \S+) \S+ \S+\)$", r"\1)", deck, flags=re.MULTILINE)
    assert damaged != deck

    # the source falls back before its own midpoint, so the onset measure fails first
    with pytest.raises(SimulationError, match="tsrc3"):
        run_deck(damaged, tmp_path)

    without_onset = re.sub(r"^\.meas tran tsrc3 .*\n", "", damaged, flags=re.MULTILINE)
    measures = run_deck(without_onset, tmp_path)
    with pytest.raises(SimulationError, match="V3 reads"):
        check_final_values(item, measures)


@pytest.mark.parametrize("name", ["vin1_end", "vin2_end", "vin3_end"])
@pytest.mark.parametrize("offset, passes", [(0.0017, True), (-0.0017, True),
                                            (0.0019, False), (-0.0019, False)])
def test_final_value_tolerance_on_each_source(name, offset, passes):
    item = case(edge="fall", scenario="opposite")
    measures = {"vin1_end": 1.8, "vin2_end": 0.0, "vin3_end": 1.8, "tin_50": 0.0, "tout_50": 0.0}
    measures[name] += offset
    if passes:
        check_final_values(item, measures)
    else:
        with pytest.raises(SimulationError, match=f"V{name[3]} reads"):
            check_final_values(item, measures)


# three identical lines

@pytest.mark.parametrize("c13", [0.0, 0.113])
@pytest.mark.parametrize("edge, shape", [("rise", "exp"), ("fall", "ramp")])
def test_identical_lines_give_the_single_line(tmp_path, c13, edge, shape):
    ground = 0.046
    load = ("pi", 150.0, 120.0, 200.0)
    item = case(ground=(ground,) * 3, c13=c13, length_um=1500.0, load=load, victim_ps=120.0,
                aggressor_ps=(120.0, 120.0), onsets_s=(0.0, 0.0), edge=edge, shape=shape,
                thresholds=(0.5, 0.3, 0.7))
    three = coupled_delays(item, tmp_path / "cache", tmp_path / "run")
    single = line_delays(LineCase("single", 0.9, ground, 1500.0, load, 120.0, shape, edge, VDD,
                                  (0.5, 0.3, 0.7)), tmp_path / "cache", tmp_path / "run")
    for x in (0.5, 0.3, 0.7):
        assert abs(three.delays_s[x] - single.delays_s[x]) <= 0.1 * PS, x
        assert abs(three.input_times_s[x] - input_crossing(shape, edge, 120.0, x)) <= 0.1 * PS, x


# aggressors against the quiet victim

@pytest.fixture(scope="module")
def scenarios(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scenarios")
    cases = [from_record(f"{scenario}-{edge}", met1_min(), scenario=scenario, edge=edge,
                         onsets_s=(-50 * PS, 20 * PS))
             for edge in ("rise", "fall") for scenario in ("quiet", "same", "opposite")]
    forward = run_coupled_cases(cases, workers=2, cache_dir=folder / "cache", run_root=folder / "run")
    backward = run_coupled_cases(cases[::-1], workers=2, cache_dir=folder / "cache", run_root=folder / "run")
    return {item.name: result for item, result in zip(cases, forward)}, forward, backward[::-1]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opposite_slows_and_same_speeds_the_victim(scenarios, edge):
    results = scenarios[0]
    quiet = results[f"quiet-{edge}"].delays_s[0.5]
    assert results[f"same-{edge}"].delays_s[0.5] < quiet < results[f"opposite-{edge}"].delays_s[0.5]


def test_coupled_cases_come_back_in_input_order(scenarios):
    _, forward, backward = scenarios
    assert [result.delays_s for result in backward] == [result.delays_s for result in forward]


@pytest.mark.parametrize("scenario", ["opposite", "same"])
def test_mirrored_edges_give_mirrored_thresholds(tmp_path, scenario):
    common = dict(ground=(0.05, 0.0073, 0.03), c13=0.011, scenario=scenario, aggressor_ps=(40.0, 150.0),
                  onsets_s=(-80 * PS, 30 * PS), victim_ps=200.0)
    rise, fall = run_coupled_cases(
        [case("rise", edge="rise", thresholds=(0.3, 0.5, 0.7), **common),
         case("fall", edge="fall", thresholds=(0.7, 0.5, 0.3), **common)],
        workers=2, cache_dir=tmp_path / "cache", run_root=tmp_path / "run")
    for x in (0.3, 0.5, 0.7):
        assert abs(rise.delays_s[x] - fall.delays_s[round(1 - x, 6)]) <= 0.1 * PS, x
    assert abs(rise.delays_s[0.3] - rise.delays_s[0.7]) > 10 * PS


def test_second_review_figures_on_3_mm(tmp_path):
    # 3 mm minimum-pitch met1, 50 fF, 100 ohm, 50 fF, near-step edges, from the
    # review's own decks under tests/cases/review: quiet 761.8 ps, falling
    # aggressors at st/Delta(1) = 0.5 and 1.5 give 1853 and 2301 ps
    arguments = dict(workers=2, cache_dir=tmp_path / "cache", run_root=tmp_path / "run")
    quiet = case("quiet", r=(0.893,) * 3, ground=(0.046, 0.0073, 0.046), c12=0.113, c23=0.113,
                 length_um=3000.0, load=("pi", 100.0, 50.0, 50.0), victim_ps=10.0, aggressor_ps=(10.0, 10.0),
                 scenario="quiet", onsets_s=(0.0, 0.0))
    delay = run_coupled_cases([quiet], **arguments)[0].delays_s[0.5]
    assert delay == close(761.8 * PS, rel=0.005)
    late = [dataclasses.replace(quiet, name=f"opposite-{ratio}", scenario="opposite",
                                onsets_s=(ratio * delay, ratio * delay)) for ratio in (0.5, 1.5)]
    results = run_coupled_cases(late, **arguments)
    assert [result.delays_s[0.5] for result in results] == close([1853 * PS, 2301 * PS], rel=0.005)


# early same-direction aggressors

@pytest.fixture(scope="module")
def early(tmp_path_factory):
    """5 mm of minimum-pitch met1, 50 ps aggressors starting one quiet delay ahead of the victim."""
    folder = tmp_path_factory.mktemp("early")
    arguments = dict(cache_dir=folder / "cache", run_root=folder / "run", workers=2)
    quiet = [from_record(f"quiet-{victim_ps:g}", met1_min(), length_um=5000.0, victim_ps=victim_ps,
                         aggressor_ps=(50.0, 50.0), load=("pi", 100.0, 100.0, 100.0), scenario="quiet",
                         onsets_s=(0.0, 0.0))
             for victim_ps in (50.0, 500.0)]
    delays = [result.delays_s[0.5] for result in run_coupled_cases(quiet, **arguments)]
    same = [dataclasses.replace(item, name=f"same-{item.victim_transition_ps:g}", scenario="same",
                                onsets_s=(-delay, -delay), thresholds=(0.5, 0.3))
            for item, delay in zip(quiet, delays)]
    return dict(zip((50.0, 500.0), zip(delays, run_coupled_cases(same, **arguments))))


# The design review's case is not negative at 50% here: the glitch alone peaks
# at 0.706 V. It stays in as the listed miss miss:negative_delay_at_half.
@pytest.mark.xfail(strict=True, reason="listed miss miss:negative_delay_at_half")
@pytest.mark.parametrize("victim_ps", [50.0, 500.0])
def test_early_aggressors_give_a_negative_delay_at_half(early, victim_ps):
    quiet, result = early[victim_ps]
    assert result.sections <= 1024
    assert result.delays_s[0.5] < 0, f"{result.delays_s[0.5] / PS:.1f} ps against quiet {quiet / PS:.1f} ps"
    assert result.early[0.5]


@pytest.mark.parametrize("victim_ps", [50.0, 500.0])
def test_early_flag_marks_the_negative_delays(early, victim_ps):
    _, result = early[victim_ps]
    assert result.delays_s[0.3] < 0 and result.early[0.3]
    for x, delay in result.delays_s.items():
        assert result.early[x] is (delay < 0)
        assert result.early[x] is (result.output_times_s[x] < result.input_times_s[x])
        assert delay == pytest.approx(result.output_times_s[x] - result.input_times_s[x], abs=1e-18)
    assert result.history[result.sections] == result.delays_s


# doubling

def test_unsettled_ladder_names_the_case_and_its_last_two_delays(monkeypatch):
    class Run:
        def __init__(self, measures):
            self.measures = measures

    def fake_run(deck, run_dir, cache_dir):
        sections = int(re.search(r"(\d+) pi sections", deck).group(1))
        return Run({"tin_50": 100 * PS, "tout_50": (200 + 1000 / sections) * PS,
                    "vin1_end": 1.8, "vin2_end": 1.8, "vin3_end": 1.8})

    monkeypatch.setattr(coupled, "cached_run", fake_run)
    with pytest.raises(ConvergenceError, match=r"^wobbly: .*N = 512 gave .*N = 1024 gave"):
        coupled_delays(case("wobbly"), "unused", "unused")


# garbled cases

@pytest.mark.parametrize("changes", [
    {"scenario": "crosstalk"}, {"scenario": None},
    {"aggressor_ps": (50.0,)}, {"aggressor_ps": 50.0}, {"aggressor_ps": (50.0, 0.0)},
    {"aggressor_ps": (50.0, math.nan)},
    {"length_um": -1.0}, {"length_um": 0.0},
    {"load": ("rc", 100.0, 100.0)}, {"load": ("pi", 100.0, 100.0)}, {"load": ("cap", -1.0)},
    {"load": "pi"},
    {"r": (0.9, 0.9)}, {"r": (0.9, -0.9, 0.9)}, {"ground": (0.046, 0.0, 0.046)},
    {"ground": [0.046, 0.0073, 0.046]}, {"c12": 0.0}, {"c23": -0.1}, {"c13": -0.01}, {"c13": math.inf},
    {"c13": True}, {"victim_ps": 0.0}, {"onsets_s": (0.0,)}, {"onsets_s": (0.0, math.nan)},
    {"onsets_s": (0.0, "-1n")}, {"edge": "up"}, {"shape": "step"}, {"shape": "square"},
    {"thresholds": ()}, {"thresholds": (0.5, 1.0)}, {"thresholds": (0.5, 0.5)}, {"thresholds": 0.5},
    {"name": ""},
])
def test_garbled_case_is_refused(changes):
    with pytest.raises(ValueError):
        case(**changes)


@pytest.mark.parametrize("scenario", ["quiet", "same", "opposite"])
def test_quiet_still_checks_unused_aggressor_fields(scenario):
    with pytest.raises(ValueError, match="aggressor_transition_ps"):
        case(scenario=scenario, aggressor_ps=(50.0,))
    with pytest.raises(ValueError, match="onsets_s"):
        case(scenario=scenario, onsets_s=(0.0, None))


# glitch on a held victim

def glitch_case(edge, **changes):
    fields = dict(name=f"glitch-{edge}", r_ohm_per_um=(0.9, 0.9, 0.9), c_ground_ff_per_um=(0.046, 0.0073, 0.046),
                  c12_ff_per_um=0.1128, c23_ff_per_um=0.1128, c13_ff_per_um=0.0, length_um=3000.0,
                  load=("pi", 100.0, 100.0, 100.0), victim_transition_ps=200.0,
                  aggressor_transition_ps=(100.0, 100.0), scenario="glitch", onsets_s=(-3e-10, 1e-10), edge=edge)
    fields.update(changes)
    return CoupledCase(**fields)


@pytest.mark.parametrize("edge, rail, extreme, aggressor", [("rise", "0", "max", "EXP(0 1.8"),
                                                            ("fall", "1.8", "min", "EXP(1.8 0")])
def test_glitch_deck_holds_the_victim_at_its_starting_rail(edge, rail, extreme, aggressor):
    deck = render_coupled_deck(glitch_case(edge), 4)
    assert f"V2 in2 0 DC {rail}\n" in deck
    assert deck.count(f"in1 0 {aggressor}") == 1 and deck.count(f"in3 0 {aggressor}") == 1
    assert f".meas tran vpeak {extreme} v(out2)" in deck
    assert "tin_" not in deck and "tout_" not in deck


def test_glitch_peaks_mirror_and_match_the_model(tmp_path):
    # a second calculation: the proximity model's own waveform with the victim held
    from dacrel.geometry.record import Geometry
    from dacrel.lines.proximity import Edge, proximity_model
    from dacrel.lines.quiet import pi_load
    from dacrel.lines.waveforms import exponential_time_constant

    arguments = dict(cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=2)
    rise, fall = run_glitch_cases([glitch_case("rise"), glitch_case("fall")], **arguments)
    assert rise.peak_v + fall.peak_v == pytest.approx(1.8, abs=1e-3)
    assert rise.history[rise.sections] == rise.peak_v

    geometry = Geometry("g", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.046, 0.0073, 0.046), 0.1128, 0.1128, 0.0)
    model = proximity_model(geometry, 3000.0, pi_load(100.0, 100.0, 100.0))
    tau = exponential_time_constant(100e-12)
    inputs = (Edge(-3e-10, tau, 1.0), Edge(0.0, tau, 0.0), Edge(1e-10, tau, 1.0))
    times = numpy.linspace(-3e-10, 2e-8, 200001)
    assert 1.8 * model.waveform(inputs, times)[0].max() == pytest.approx(rise.peak_v, abs=2e-3)


@pytest.mark.parametrize("edge, peak, threshold, crosses", [
    ("rise", 0.9005, 0.5, True), ("rise", 0.8995, 0.5, False),
    ("fall", 0.8995, 0.5, True), ("fall", 0.9005, 0.5, False),
])
def test_glitch_crossing_just_either_side_of_a_threshold(edge, peak, threshold, crosses):
    assert GlitchResult(peak, 16, {16: peak}).crosses(threshold, 1.8, edge) is crosses


def test_glitch_peak_refuses_another_scenario():
    with pytest.raises(ValueError, match="glitch scenario"):
        glitch_peak(glitch_case("rise", scenario="same"))
