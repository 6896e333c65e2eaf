"""The playback's scenario decks and their reading, and the bench's figures."""

import json
from dataclasses import replace

import pytest

from dacrel.drivers.net import (NEGATIVE, NetCase, net_result, read_scenarios, render_scenario_deck,
                                scenario_results)
from dacrel.geometry.record import load_record
from dacrel.outputs.playback import NetRow, PlaybackOutcome, PointRow, error_ratio, figures
from dacrel.spice.cache import cached_scenario_run
from dacrel.spice.errors import CacheError, SimulationError
from dacrel.spice.ngspice import parse_scenario_measures

MET1 = load_record()["met1_s0p14"]
EXPECTED = {"quiet": ["ta", "tb"], "same": ["ta"]}


def stdout(*lines):
    return "\n".join(("Circuit: a deck", "No. of Data Rows : 10014") + lines) + "\n"


def test_scenario_measures_are_read_in_order():
    found = parse_scenario_measures(stdout("dacrel scenario quiet", "ta = 1.5e-09", "tb = -2e-12",
                                           "Doing analysis at TEMP = 25", "dacrel scenario same",
                                           "ta = 3.0e-09 at= 1e-9"), EXPECTED)
    assert found == {"quiet": {"ta": 1.5e-9, "tb": -2e-12}, "same": {"ta": 3e-9}}


@pytest.mark.parametrize("lines, message", [
    (("dacrel scenario same", "ta = 1", "dacrel scenario quiet", "ta = 1", "tb = 1"), "out of order"),
    (("dacrel scenario quiet", "ta = 1", "tb = 1", "dacrel scenario quiet"), "unexpected scenario mark"),
    (("dacrel scenario quiet", "ta = 1", "tb = 1", "dacrel scenario opposite"), "unexpected scenario mark"),
    (("ta = 1", "dacrel scenario quiet", "tb = 1", "dacrel scenario same", "ta = 1"), "unexpected measure line"),
    (("dacrel scenario quiet", "ta = 1", "tb = 1", "tc = 1", "dacrel scenario same", "ta = 1"), "unexpected measure"),
    (("dacrel scenario quiet", "ta = 1", "ta = 2", "tb = 1", "dacrel scenario same", "ta = 1"), "unexpected measure"),
    (("dacrel scenario quiet", "ta = 1", "dacrel scenario same", "ta = 1"), "quiet: measures without a value: tb"),
    (("dacrel scenario quiet", "ta = 1", "tb = 1"), "same: measures without a value: ta"),
])
def test_garbled_scenario_output_fails(lines, message):
    with pytest.raises(SimulationError, match=message):
        parse_scenario_measures(stdout(*lines), EXPECTED)


RC_DECK = """scenario loop on an RC
V1 a 0 PWL(0 0 1n 0 1.1n 1)
R1 a c 1k
C1 c 0 1p
.control
set num_threads=1
echo "dacrel scenario quiet"
tran 1p 10n
meas tran ta when v(c)=0.5 cross=last
meas tran tb when v(c)=0.25 cross=last
echo "dacrel scenario same"
alter @V1[pwl] = [ 0 0 2n 0 2.1n 1 ]
tran 1p 10n
meas tran ta when v(c)=0.5 cross=last
quit
.endc
.end
"""


def test_a_scenario_loop_runs_and_is_cached(tmp_path):
    first = cached_scenario_run(RC_DECK, tmp_path / "run", EXPECTED, tmp_path / "cache")
    # the RC's 50% point is 0.693 ns after each step's midpoint (1.05 and 2.05 ns)
    assert first.measures["quiet"]["ta"] == pytest.approx(1.05e-9 + 0.693e-9, abs=5e-12)
    assert first.measures["same"]["ta"] == pytest.approx(2.05e-9 + 0.693e-9, abs=5e-12)
    second = cached_scenario_run(RC_DECK, tmp_path / "run", EXPECTED, tmp_path / "cache")
    assert (first.hit, second.hit) == (False, True) and second.measures == first.measures

    entry = tmp_path / "cache" / first.key / "result.json"
    data = json.loads(entry.read_text())
    data["measures"]["same.ta"] = "garbled"
    entry.write_text(json.dumps(data))
    with pytest.raises(CacheError, match="garbled"):
        cached_scenario_run(RC_DECK, tmp_path / "run", EXPECTED, tmp_path / "cache")


def net_case(scenario, onsets=(0.0, 0.0), **changes):
    case = NetCase(name=f"loop-{scenario}", cell="inv_4", pin="A", side=(), sense=NEGATIVE,
                   r_ohm_per_um=MET1.r_ohm_per_um, c_ground_ff_per_um=MET1.c_ground_ff_per_um,
                   c12_ff_per_um=MET1.c12_ff_per_um, c23_ff_per_um=MET1.c23_ff_per_um,
                   c13_ff_per_um=MET1.c13_ff_per_um, length_um=1000.0, load=("pi", 100.0, 150.0, 150.0), sections=8,
                   scenario=scenario, edge="rise", slews_ps=(100.0, 100.0, 100.0), onsets_s=onsets, stop_s=15e-9,
                   thresholds=(0.5,))
    return replace(case, **changes)


def test_a_scenario_deck_refuses_cases_that_differ():
    with pytest.raises(ValueError, match="sections differs"):
        render_scenario_deck([net_case("quiet"), net_case("same", sections=16)])
    with pytest.raises(ValueError, match="each label once"):
        render_scenario_deck([net_case("quiet"), net_case("quiet")])
    with pytest.raises(ValueError, match="each label once"):
        render_scenario_deck([net_case("same"), net_case("same")], labels=["lag_0", "lag_0"])
    with pytest.raises(ValueError, match="one word"):
        render_scenario_deck([net_case("same")], labels=["lag 0"])
    with pytest.raises(ValueError, match="1 labels for 2 runs"):
        render_scenario_deck([net_case("same"), net_case("same")], labels=["lag_0"])
    with pytest.raises(ValueError, match="at least one case"):
        render_scenario_deck([])


def test_the_scenario_loop_gives_the_single_decks_delays(tmp_path):
    """The looped deck against the driver study's own deck of each scenario, the same ladder and cells."""
    cases = [net_case("quiet"), net_case("same", onsets=(-50e-12, 30e-12)), net_case("held_high")]
    looped, hit = scenario_results(cases, cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    assert not hit
    for case in cases:
        single = net_result(case, cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
        if case.held:
            assert looped[case.scenario].result.output_extreme_v == pytest.approx(single.output_extreme_v, abs=1e-4)
            assert not looped[case.scenario].switched_back
            continue
        assert looped[case.scenario].result.stage_s[0.5] == pytest.approx(single.stage_s[0.5], abs=0.05e-12)
        assert looped[case.scenario].result.path_s == pytest.approx(single.path_s, abs=0.05e-12)
        assert not looped[case.scenario].switched_back

        # no crossing comes twice here, so the path's parts end at the single deck's crossings, and the
        # receiver's output crosses 50% before its input does, a negative receiver part
        driver, wire, receiver = looped[case.scenario].parts_s
        assert driver == pytest.approx(single.stage_s[0.5] - single.wire_s[0.5], abs=0.05e-12)
        assert wire == pytest.approx(single.wire_s[0.5], abs=0.05e-12)
        assert driver + wire + receiver == pytest.approx(single.path_s, abs=0.05e-12)
        if case.scenario == "quiet":
            assert receiver < 0


def test_a_receiver_output_that_crosses_twice_switched_back():
    case = net_case("quiet")
    measures = {"tdin": 0.0, "tdo_50": 1e-10, "trx_50": 3e-10, "try": 9e-10, "try_first": 4e-10,
                "tdo_path": 1e-10, "trx_path": 3e-10}
    from dacrel.drivers.net import final_levels, time_origin
    measures.update(final_levels(case))
    measures = {name: value + (time_origin(case) if name.startswith("t") else 0.0) for name, value in measures.items()}
    assert read_scenarios([case], {"quiet": measures})["quiet"].switched_back
    measures["try_first"] = measures["try"]
    assert not read_scenarios([case], {"quiet": measures})["quiet"].switched_back


def test_the_error_ratio_on_both_sides_of_each_bound():
    # 5% of 1 ns is 50 ps; 2 ps governs below 40 ps
    assert error_ratio(1.0501e-9, 1e-9) > 1.0 > error_ratio(1.0499e-9, 1e-9)
    assert error_ratio(0.9499e-9, 1e-9) > 1.0 > error_ratio(0.9501e-9, 1e-9)
    assert error_ratio(20.001e-12, 18e-12) > 1.0 > error_ratio(19.999e-12, 18e-12)


def point(ratio, ngspice_back=False, playback_back=False, kind="header"):
    return PointRow("n", "inv_4", "rise", "same", "same", 0.5, kind, 16, 100.0, 100.0 + ratio * 5, ratio * 5, ratio,
                    ngspice_back, playback_back)


def net_row(held_high="holds", held_low="holds", played_high="holds", expected_high="holds"):
    return NetRow("n", "inv_4", "timed", 500.0, 3000.0, 16, held_high, held_low, expected_high, "holds", played_high,
                  held_low, 0.1)


@pytest.mark.parametrize("ratios", [(0.2, 0.9), (0.9, 0.2)])
def test_figures_take_the_worst_point_in_either_order(ratios):
    values = figures(PlaybackOutcome(points=[point(value) for value in ratios], nets=[net_row()]))
    assert values["worst_error_ratio"] == 0.9 and values["points"] == 2


@pytest.mark.parametrize("ratios", [(0.2, 0.9), (0.9, 0.2)])
def test_the_output_points_have_their_own_worst(ratios):
    points = [point(0.5), point(0.3, kind="own")] + [point(value, kind="output") for value in ratios]
    values = figures(PlaybackOutcome(points=points, nets=[net_row()]))
    assert values["worst_output_ratio"] == 0.9 and values["output_points"] == 2
    assert values["worst_error_ratio"] == 0.5 and values["points"] == 2


def test_an_output_point_past_the_bound_fails_the_output_figure_alone():
    points = [point(0.5), point(1.0001, kind="output")]
    values = figures(PlaybackOutcome(points=points, nets=[net_row()]))
    assert values["worst_output_ratio"] > 1.0 > values["worst_error_ratio"]


def test_lead_runs_are_counted_once_each():
    points = [replace(point(0.1, kind=kind), run=run) for run in ("same", "lead_283ps", "lead_377ps")
              for kind in ("own", "header", "output")]
    assert figures(PlaybackOutcome(points=points, nets=[net_row()]))["lead_runs"] == 2


def test_figures_count_class_mismatches_and_noise_classes():
    points = [point(0.1, True, False), point(0.1, False, True), point(0.1, True, True)]
    nets = [net_row(held_high="fails", played_high="holds", expected_high="fails"),
            net_row(held_high="fails", played_high="fails", expected_high="holds"),
            replace(net_row(), status="design_rule_violation")]
    values = figures(PlaybackOutcome(points=points, nets=nets))
    assert values["class_mismatches"] == 3
    assert values["noise_class_misses"] == 1
    assert values["noise_failures"] == 2
    assert values["design_rule_violations"] == 1
    assert values["nets"] == 2


# limits and picks of the playback stage

from types import SimpleNamespace

from dacrel.outputs import playback
from dacrel.outputs.nets import NET_LIST, read_nets

NETS = {net.name: net for net in read_nets(NET_LIST, load_record())}


@pytest.mark.parametrize("failures, settles", [(0, True), (2, True), (3, False)])
def test_stops_double_at_most_twice(monkeypatch, failures, settles):
    stops = []

    def fake(cases, interconnect, kind, cache_dir, run_dir, labels=None):
        stops.append(cases[0].stop_s)
        if len(stops) <= failures:
            raise SimulationError("loop-quiet: vrx2_end reads 1.7 V at the stop time, not 1.8 V, so the net had "
                                  "not settled")
        return "results", False

    monkeypatch.setattr(playback, "scenario_results", fake)
    if settles:
        assert playback.settled_scenarios([net_case("quiet")]) == ("results", False)
        assert stops == [15e-9 * 2 ** k for k in range(failures + 1)]
    else:
        with pytest.raises(SimulationError, match="had not settled"):
            playback.settled_scenarios([net_case("quiet")])
        assert len(stops) == 3


def test_another_failure_is_not_retried(monkeypatch):
    def fake(*arguments):
        raise SimulationError("ngspice reported trouble")

    monkeypatch.setattr(playback, "scenario_results", fake)
    with pytest.raises(SimulationError, match="trouble"):
        playback.settled_scenarios([net_case("quiet")])


LADDER_SETUP = SimpleNamespace(header_threshold=0.5, workers=1, cache_dir="unused", run_root="unused",
                               thresholds={"inv_4": SimpleNamespace(v_il=0.7, v_ih=1.0)})


def fake_ladders(monkeypatch, counts):
    """run_coupled_cases answering the alignment ladder with 1 ns and the section ladders, in the order asked,
    with `counts` sections; returns the cases of each call."""
    calls = []

    def fake(cases, **options):
        calls.append(cases)
        if len(calls) == 1:
            return [SimpleNamespace(delays_s={0.5: 1e-9}, sections=8)]
        return [SimpleNamespace(sections=count) for count in counts]

    monkeypatch.setattr(playback, "run_coupled_cases", fake)
    return calls


@pytest.mark.parametrize("counts", [(16, 32, 8), (32, 8, 16), (8, 16, 32)])
def test_each_edge_takes_the_most_sections_of_its_scenarios(monkeypatch, counts):
    net = NETS["inv_4_m1_1mm"]
    # rise: quiet, same, opposite, then fall
    calls = fake_ladders(monkeypatch, counts + (8, 8, 8))
    delays, sections, failed = playback.align_and_count([net], LADDER_SETUP, log=None)
    assert sections == {(net.name, "rise"): 32, (net.name, "fall"): 8} and not failed
    assert delays == {net.name: 1e-9}
    # the onsets are st/Delta(1) of the aligned quiet delay
    same = [case for case in calls[1] if case.scenario == "same"]
    assert same[0].onsets_s == tuple(value * 1e-9 for value in net.separation["same"])


@pytest.mark.parametrize("lead_counts", [(32, 16), (16, 32)])
def test_lead_decks_take_the_most_sections_of_their_ladders_and_the_edges(monkeypatch, lead_counts):
    net = NETS["inv_4_m1_3mm_bare"]
    # rise: quiet, same, opposite; fall: quiet, same, opposite, then the two fall leads
    calls = fake_ladders(monkeypatch, (8, 8, 8, 8, 16, 8) + lead_counts)
    delays, sections, failed = playback.align_and_count([net], LADDER_SETUP, None,
                                                        {(net.name, "fall"): (283e-12, 377e-12)})
    assert sections == {(net.name, "rise"): 8, (net.name, "fall"): 16, (net.name, "fall", "leads"): 32}
    leads = calls[1][-2:]
    assert [case.onsets_s for case in leads] == [(-283e-12, -283e-12), (-377e-12, -377e-12)]
    assert {case.scenario for case in leads} == {"same"}


def test_lead_decks_take_the_edges_count_where_their_ladders_settle_sooner(monkeypatch):
    net = NETS["inv_4_m1_3mm_bare"]
    fake_ladders(monkeypatch, (8, 8, 8, 64, 8, 8, 16))
    _, sections, _ = playback.align_and_count([net], LADDER_SETUP, None, {(net.name, "fall"): (283e-12,)})
    assert sections[(net.name, "fall", "leads")] == 64


def test_a_failed_alignment_ladder_is_reported_with_its_net(monkeypatch):
    from dacrel.spice.errors import JobError

    monkeypatch.setattr(playback, "run_coupled_cases", lambda cases, **options: [JobError("no settle")] * len(cases))
    setup = SimpleNamespace(header_threshold=0.5, workers=1, cache_dir="unused", run_root="unused", thresholds={})
    delays, sections, failed = playback.align_and_count([NETS["inv_4_m1_1mm"]], setup, log=None)
    assert not delays and not sections and "alignment ladder: no settle" in failed["inv_4_m1_1mm"]


def test_a_list_that_misjudges_a_design_rule_violation_fails_the_net(monkeypatch):
    monkeypatch.setattr(playback, "align_and_count", lambda nets, setup, log, leads: ({}, {}, {}))
    monkeypatch.setattr(playback, "design_rule_violation", lambda net, library: (True, 400e-15, 312e-15))
    outcome = playback.run_playback([NETS["a222oi_1_m1r_1mm"], NETS["a222oi_1_m1_1mm"]],
                                    SimpleNamespace(workers=1, run_root="unused", library=None), log=None)
    assert "expects timed" in outcome.failed["a222oi_1_m1r_1mm"]
    assert [row.status for row in outcome.nets] == ["design_rule_violation"]


def test_the_playback_instance_meets_the_receivers_nodes(tmp_path):
    sub = tmp_path / "n.sub"
    sub.write_text(".subckt n_lines near1 near2 near3 far1 far2 far3 gnd\n.ends n_lines\n")
    pi, _ = playback.playback_interconnect(sub, "n", bare=False)
    bare, kind = playback.playback_interconnect(sub, "n", bare=True)
    assert pi.splitlines()[-1] == "Xn in1 in2 in3 far1 far2 far3 0 n_lines"
    assert bare.splitlines()[-1] == "Xn in1 in2 in3 out1 out2 out3 0 n_lines"
    assert kind == "NET.sub n.sub"
    with pytest.raises(OSError):
        playback.playback_interconnect(tmp_path / "absent.sub", "n", bare=False)


def test_lead_runs_put_both_aggressors_ahead(monkeypatch):
    net = NETS["inv_4_m1_3mm_bare"]
    made = []
    monkeypatch.setattr(playback, "net_case", lambda setup, net, edge, sections, side, thresholds, scenario, onsets,
                        name=None: made.append((scenario, onsets, name)) or name)
    cases, labels = playback.lead_cases(None, net, "fall", 64, (), (0.9, 0.5), (283e-12, 377e-12))
    assert labels == ["lead_283ps", "lead_377ps"]
    assert made == [("same", (-283e-12, -283e-12), "inv_4_m1_3mm_bare-lead_283ps-fall"),
                    ("same", (-377e-12, -377e-12), "inv_4_m1_3mm_bare-lead_377ps-fall")]
    with pytest.raises(ValueError, match="round to the same ps"):
        playback.lead_cases(None, net, "fall", 64, (), (0.9, 0.5), (283e-12, 283.2e-12))
