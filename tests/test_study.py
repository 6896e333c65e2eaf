import math

import pytest

from dacrel.geometry.record import Geometry
from dacrel.lines.moments import PiLoad
from dacrel.spice.errors import JobError
from dacrel.study import run as study_run
from dacrel.study.cases import Case, CaseFileError, aligned, read_cases, write_cases
from dacrel.study.methods import METHODS, SWITCH_FACTORS, elmore_delay, model_delays
from dacrel.study.references import EXP_HALF, RAMP_HALF, shape_onsets
from dacrel.study.report import mirror_gap_ps, summarise
from dacrel.study.run import EdgeRow, Setup, batches, progress_line, run_study

MET1 = Geometry("met1_s0p14", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.0460402, 0.00733129, 0.0460402),
                0.11282, 0.11282, 0.0)
RECORD = {"met1_s0p14": MET1}
CASE = Case("c", "met1_s0p14", 2400.0, 200.0, (100.0, 450.0), (-0.7, 0.35), 120.0, 80.0, 160.0)


# Elmore

@pytest.mark.parametrize("scenario", ["quiet", "same", "opposite"])
def test_elmore_against_a_hand_sum(scenario):
    factor = SWITCH_FACTORS[scenario]
    length = 2400.0
    r = 0.9 * length
    c = (0.00733129 + factor * 2 * 0.11282) * length * 1e-15
    near, series, far = 80e-15, 120.0, 160e-15
    # at the line's far end, where the ladder is measured, R_L is off the path
    hand = r * (c / 2 + near + far)
    assert elmore_delay(MET1, length, PiLoad(near, series, far), factor) == pytest.approx(hand, rel=1e-12)


def test_switch_factors_order_the_elmore_delays():
    load = PiLoad(80e-15, 120.0, 160e-15)
    same, quiet, opposite = (elmore_delay(MET1, 2400.0, load, SWITCH_FACTORS[s]) for s in ("same", "quiet",
                                                                                           "opposite"))
    assert same < quiet < opposite
    assert opposite - quiet == pytest.approx(quiet - same, rel=1e-12)


def test_negative_switch_factor_fails():
    with pytest.raises(ValueError, match="switch factor"):
        elmore_delay(MET1, 2400.0, PiLoad(80e-15, 120.0, 160e-15), -1e-9)


def test_elmore_answers_at_half_swing_only():
    case = aligned(CASE, 800e-12)
    delays, orders = model_delays(case, MET1, "elmore_switch", None, {"quiet": (0.3, 0.5), "same": (0.7,),
                                                                       "opposite": (0.5,)})
    assert set(delays) == {("quiet", 0.5), ("opposite", 0.5)} and orders == ()


def test_every_method_gives_a_delay(table):
    case = aligned(CASE, 800e-12)
    fractions = {scenario: (0.5,) for scenario in ("quiet", "same", "opposite")}
    for method in METHODS:
        delays, _ = model_delays(case, MET1, method, table, fractions)
        assert set(delays) == {(scenario, 0.5) for scenario in fractions}
        assert all(math.isfinite(value) and value > 0.0 for value in delays.values())


@pytest.fixture(scope="module")
def table():
    from dacrel.lines.table import default_table
    return default_table()


# ramp placement

def test_ramp_onsets_keep_the_half_swing_alignment():
    onsets = (-150e-12, 80e-12)
    case = aligned(CASE, 1e-9)
    case = case.__class__(**{**case.__dict__, "onsets_s": onsets})
    assert shape_onsets(case, "exp") == onsets
    ramp = shape_onsets(case, "ramp")
    # by hand: the 100 ps aggressor's ramp is 30.95 ps later, the 450 ps one 77.38 ps earlier
    assert EXP_HALF == pytest.approx(0.315465, abs=1e-6) and RAMP_HALF == 0.625
    assert ramp[0] - onsets[0] == pytest.approx(30.9535e-12, abs=1e-15)
    assert ramp[1] - onsets[1] == pytest.approx(-77.3837e-12, abs=1e-15)
    for onset, transition in zip(ramp, case.aggressor_transition_ps):
        ramp_half = onset + RAMP_HALF * transition * 1e-12 - RAMP_HALF * 200e-12
        exp_half = onsets[ramp.index(onset)] + EXP_HALF * transition * 1e-12 - EXP_HALF * 200e-12
        assert ramp_half == pytest.approx(exp_half, abs=1e-18)


def test_unknown_shape_fails():
    with pytest.raises(ValueError, match="shape"):
        shape_onsets(aligned(CASE, 1e-9), "sine")


# case files

def test_case_file_round_trip(tmp_path):
    path = tmp_path / "cases.csv"
    write_cases([CASE], path)
    assert read_cases(path, RECORD) == [CASE]


HEADER = ("name,geometry,length_um,victim_transition_ps,aggressor1_transition_ps,aggressor3_transition_ps,"
          "separation1,separation3,load_ohm,near_load_ff,far_load_ff")


@pytest.mark.parametrize("body, message", [
    ("", "header"),
    (HEADER, "no case"),
    (HEADER.replace("load_ohm", "load"), "header"),
    (HEADER + "\nc,met1_s0p14,2400,200,100,450,-0.7,0.35,120,80", "10 fields"),
    (HEADER + "\nc,met1_s0p14,2400,200,100,450,-0.7,0.35,120,80,abc", "not a number"),
    (HEADER + "\nc,met1_s0p14,-2400,200,100,450,-0.7,0.35,120,80,160", "positive"),
    (HEADER + "\nc,met1_s0p14,2400,200,100,450,nan,0.35,120,80,160", "not finite"),
    (HEADER + "\nc,nokit_met1,2400,200,100,450,-0.7,0.35,120,80,160", "not in the record"),
    (HEADER + "\n,met1_s0p14,2400,200,100,450,-0.7,0.35,120,80,160", "needs a name"),
    (HEADER + "\nc,met1_s0p14,2400,200,100,450,-0.7,0.35,120,80,160\nc,met1_s0p14,2400,200,100,450,-0.7,0.35,120,"
              "80,160", "twice"),
])
def test_garbled_case_file_fails(tmp_path, body, message):
    path = tmp_path / "cases.csv"
    path.write_text(body + "\n")
    with pytest.raises(CaseFileError, match=message):
        read_cases(path, RECORD)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CaseFileError, match="cannot be read"):
        read_cases(tmp_path / "absent.csv", RECORD)


# summaries

def edge_row(error_ps, ratio=0.1, scenario="quiet", method="proximity"):
    return EdgeRow("c", "met1_s0p14", 1000.0, scenario, "rise", 0.5, True, method, "exp", 100.0 + error_ps, 100.0,
                   error_ps, ratio, False, 16)


def test_summary_picks_the_worst_in_both_orders():
    rows = [edge_row(1.0, 0.2), edge_row(-3.0, 0.9), edge_row(2.5, 1.2)]
    for ordered in (rows, rows[::-1]):
        summary = summarise(ordered)
        assert summary.worst_ps == -3.0
        assert summary.worst_ratio == 1.2
        assert summary.greatest_ps == 2.5 and summary.least_ps == -3.0
        assert summary.median_ps == 2.5
        assert summary.mean_ps == pytest.approx(0.5 / 3)
        assert summary.sigma_ps == pytest.approx(math.sqrt(((1 - 1 / 6) ** 2 + (3 + 1 / 6) ** 2 +
                                                            (2.5 - 1 / 6) ** 2) / 2))


def test_summary_of_nothing_or_nan_fails():
    with pytest.raises(ValueError, match="no edge"):
        summarise([])
    with pytest.raises(ValueError, match="cannot be summarised"):
        summarise([edge_row(float("nan"))])


class Result:
    def __init__(self, delays, sections=16):
        self.delays_s = delays
        self.sections = sections
        self.history = {8: delays, 16: delays}


def test_mirror_gap_is_the_largest_in_both_orders():
    references = {("a", "quiet", "rise", "exp"): Result({0.5: 1.000e-9}),
                  ("a", "quiet", "fall", "exp"): Result({0.5: 1.002e-9}),
                  ("b", "same", "rise", "exp"): Result({0.5: 2.000e-9}),
                  ("b", "same", "fall", "exp"): Result({0.5: 1.995e-9})}
    for ordered in (references, dict(reversed(list(references.items())))):
        assert mirror_gap_ps(ordered, 0.5) == pytest.approx(5.0)
    assert mirror_gap_ps({}, 0.5) is None


# batches and progress

def test_batch_size_limits():
    assert batches(list(range(5)), 2) == [[0, 1], [2, 3], [4]]
    assert batches(list(range(5)), 5) == [[0, 1, 2, 3, 4]]
    for bad in (0, -1, True, 1.5):
        with pytest.raises(ValueError, match="batch size"):
            batches([1], bad)


def test_progress_line_names_done_failed_and_time():
    assert progress_line(2, 5, 20, 1, 12.34) == "study: batch 2 of 5, 20 cases done, 1 failed, 12.3 s"


class Thresholds:
    v_il, v_ih = 0.6959, 0.8757


class Peak:
    def crosses(self, threshold, vdd, edge):
        return False


class NoisyPeak:
    """A same-direction glitch that reaches 30% of the swing on a rising victim."""
    def crosses(self, threshold, vdd, edge):
        return edge == "rise" and threshold <= 0.3


def fake_ladders(failing):
    """Stand-ins for the pool: delays grow with the case's length; the named case's same ladders fail."""
    def references(jobs, **_):
        found = {}
        for case, scenario, edge, chosen, shape in jobs:
            key = (case.name, scenario, edge, shape)
            if case.name == failing and scenario == "same":
                found[key] = JobError(f"job {case.name}-same failed: ConvergenceError: planted")
            else:
                found[key] = Result({x: case.length_um * 1e-15 for x in chosen})
        return found

    def peaks(jobs, **_):
        return {(case.name, edge, shape): NoisyPeak() if case.name in ("c1", "c2") else Peak()
                for case, edge, _, shape in jobs}
    return references, peaks


def test_a_failed_case_is_counted_and_the_rest_are_scored(monkeypatch, capsys):
    references, peaks = fake_ladders("c1")
    monkeypatch.setattr(study_run, "reference_delays", references)
    monkeypatch.setattr(study_run, "glitch_peaks", peaks)
    cases = [Case(f"c{index}", "met1_s0p14", 1000.0 + 500 * index, 200.0, (100.0, 300.0), (-0.5, 0.2), 100.0,
                  100.0, 100.0) for index in range(3)]
    thresholds = {edge: study_run.edge_thresholds(edge, Thresholds, 0.5) for edge in study_run.EDGES}
    setup = Setup(record=RECORD, thresholds=thresholds, header_threshold=0.5, table=None,
                  methods=("elmore", "elmore_switch"), shapes=("exp", "ramp"))
    outcome = run_study(cases, setup, batch_size=2)
    assert list(outcome.failed) == ["c1"] and "planted" in outcome.failed["c1"]
    # c1 and c2 are noise failures at 30%; only the case that was scored counts
    assert {name for name, *_ in outcome.noise_edges} == {"c2"}
    assert [case.name for case in outcome.cases] == ["c0", "c2"]
    assert {row.case for row in outcome.rows} == {"c0", "c2"}
    # Elmore: 2 cases, 3 scenarios, 2 edges, 2 shapes, 2 methods, at 50% only
    assert len(outcome.rows) == 48
    lines = [line for line in capsys.readouterr().err.splitlines() if "batch" in line]
    assert lines[0].startswith("study: batch 1 of 2, 2 cases done, 1 failed")
    assert lines[1].startswith("study: batch 2 of 2, 3 cases done, 1 failed")


# the committed report

@pytest.mark.parametrize("argv, expected", [
    ([], "doc/results.md"),
    (["--seed", "3"], "build/study/results.md"),
    (["--count", "99"], "build/study/results.md"),
    (["--cases", "tests/cases/study/two_cases.csv"], "build/study/results.md"),
    (["--seed", "3", "--report", "doc/results.md"], "doc/results.md"),
])
def test_only_the_study_draw_writes_doc_results(argv, expected):
    import argparse
    from dacrel.__main__ import STUDY_COUNT, STUDY_SEED, report_path
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases")
    parser.add_argument("--seed", type=int, default=STUDY_SEED)
    parser.add_argument("--count", type=int, default=STUDY_COUNT)
    parser.add_argument("--report")
    parser.add_argument("--out", default="build/study")
    assert str(report_path(parser.parse_args(argv))) == expected


class RampPeak:
    """The ramp's glitch reaches 30% of the swing on a rising victim; the exponential's does not."""
    def __init__(self, shape):
        self.shape = shape

    def crosses(self, threshold, vdd, edge):
        return self.shape == "ramp" and edge == "rise" and threshold <= 0.3


def test_noise_thresholds_leave_only_the_same_direction_ladders_of_their_shape(monkeypatch):
    asked = []
    references, _ = fake_ladders(None)

    def recording(jobs, **kwargs):
        asked.extend(jobs)
        return references(jobs, **kwargs)
    monkeypatch.setattr(study_run, "reference_delays", recording)
    monkeypatch.setattr(study_run, "glitch_peaks",
                        lambda jobs, **_: {(case.name, edge, shape): RampPeak(shape) for case, edge, _, shape in jobs})
    thresholds = {edge: study_run.edge_thresholds(edge, Thresholds, 0.5) for edge in study_run.EDGES}
    setup = Setup(record=RECORD, thresholds=thresholds, header_threshold=0.5, table=None, methods=("elmore",),
                  shapes=("exp", "ramp"))
    study_run.run_batch([CASE], setup)
    chosen = {(scenario, edge, shape): set(x) for _, scenario, edge, x, shape in asked}
    assert 0.3 not in chosen[("same", "rise", "ramp")]
    assert 0.3 in chosen[("same", "rise", "exp")]
    assert 0.3 in chosen[("opposite", "rise", "ramp")]
    assert chosen[("same", "fall", "ramp")] == set(thresholds["fall"])
