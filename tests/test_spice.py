import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dacrel.spice.cache import cache_key, cached_run, included_files
from dacrel.spice.errors import (CacheError, ConvergenceError, IncludeError, JobError,
                                 SimulationError)
from dacrel.spice.ladder import (LineCase, check_final_value, double_until_settled, line_delays,
                                 render_line_deck, run_line_cases, settled, stop_time)
from dacrel.spice.ngspice import parse_measures, run_deck
from dacrel.spice.pool import Job, Pool, core_count, run_jobs

CASES = Path(__file__).parent / "cases" / "spice"
PS = 1e-12

R_MET1 = 0.893
C_MET1 = 0.233


def line(name="line", length_um=1000.0, load=("pi", 150.0, 250.0, 250.0), transition_ps=50.0,
         shape="exp", edge="rise", thresholds=(0.5,), r=R_MET1, c=C_MET1):
    return LineCase(name, r, c, length_um, load, transition_ps, shape, edge, 1.8, thresholds)


def entries(cache_dir):
    return sorted(path.name for path in Path(cache_dir).iterdir()) if Path(cache_dir).exists() else []


def include_deck(include_line):
    return f"""far-end load read from another file
Vin in 0 PWL(0 0 100p 1.8)
R1 in out 1k
{include_line}
.tran 1p 4n
.meas tran tout_50 when v(out)=0.9 cross=last
.control
set num_threads=1
run
quit
.endc
.end
"""


@pytest.fixture
def includes(tmp_path):
    folder = tmp_path / "include"
    shutil.copytree(CASES / "include", folder)
    return folder


# failures that must leave nothing cached

def test_failed_measure_raises_and_caches_nothing(tmp_path):
    deck = (CASES / "unreached_threshold.sp").read_text()
    with pytest.raises(SimulationError, match="tout_70"):
        cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_nonzero_exit_raises_and_caches_nothing(tmp_path):
    deck = (CASES / "syntax_error.sp").read_text()
    with pytest.raises(SimulationError, match="exited with 1"):
        cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_dropped_instance_warning_raises(tmp_path):
    deck = (CASES / "dropped_instance.sp").read_text()
    with pytest.raises(SimulationError, match="not a valid resistor"):
        cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("garble", ["not json", "missing measure", "text value", "other key"])
def test_corrupted_cache_entry_is_an_error(tmp_path, garble):
    deck = render_line_deck(line(), 8)
    first = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    result = tmp_path / "cache" / first.key / "result.json"
    entry = json.loads(result.read_text())
    if garble == "not json":
        result.write_text(result.read_text()[:-20])
    else:
        if garble == "missing measure":
            del entry["measures"]["tout_50"]
        elif garble == "text value":
            entry["measures"]["tout_50"] = "4.1e-10"
        else:
            entry["key"] = "0" * 64
        result.write_text(json.dumps(entry))
    garbled = result.read_text()

    with pytest.raises(CacheError):
        cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == [first.key]
    assert result.read_text() == garbled


def test_cache_hit_returns_the_stored_measures(tmp_path):
    deck = render_line_deck(line(), 8)
    first = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    second = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert (first.hit, second.hit) == (False, True)
    assert second.measures == first.measures
    assert entries(tmp_path / "cache") == [first.key]


# measure parsing

def test_unparsed_measure_line_raises():
    stdout = "\n  Measurements for Transient Analysis\n\ntout_50 = 1.2e-10\ntin_50 = n/a\n\n"
    with pytest.raises(SimulationError, match="unparsed measure line"):
        parse_measures(stdout, ["tout_50", "tin_50"])


def test_extreme_measure_with_its_time_is_read():
    stdout = "\n  Measurements for Transient Analysis\n\nvpeak               =  1.241019e+00 at=  1.167675e-09\n\n"
    assert parse_measures(stdout, ["vpeak"]) == {"vpeak": 1.241019}


def test_garbled_time_after_an_extreme_raises():
    stdout = "\n  Measurements for Transient Analysis\n\nvpeak = 1.241019e+00 at= soon\n\n"
    with pytest.raises(SimulationError, match="unparsed measure line"):
        parse_measures(stdout, ["vpeak"])


def test_missing_measure_raises():
    stdout = "\n  Measurements for Transient Analysis\n\ntout_50 = 1.2e-10\n\n"
    with pytest.raises(SimulationError, match="tin_50"):
        parse_measures(stdout, ["tout_50", "tin_50"])


def test_spiceinit_in_the_run_folder_is_not_read(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / ".spiceinit").write_text("echo error planted in spiceinit\n")
    measures = run_deck(render_line_deck(line(), 8), run_dir)
    assert set(measures) == {"tin_50", "tout_50", "vin_end"}


def test_rendered_deck_sets_one_thread_before_run():
    deck = render_line_deck(line(), 8)
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control.index("set num_threads=1") < control.index("run")


# included files

def test_included_file_change_gives_new_key_and_run(tmp_path, includes):
    deck = include_deck(f".include {includes / 'load_top.inc'}")
    assert included_files(deck) == [(includes / "load_top.inc").resolve(),
                                    (includes / "nested" / "load.inc").resolve()]
    first = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    again = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert (first.hit, again.hit) == (False, True)

    # same path, corrected content
    shutil.copy(includes / "load_large.inc", includes / "nested" / "load.inc")
    changed = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert changed.key != first.key and not changed.hit
    assert changed.measures["tout_50"] > first.measures["tout_50"] + 50 * PS


def test_file_behind_an_uncalled_library_section_changes_the_key(tmp_path, includes):
    # ngspice reads the includes of every section of a library file
    deck = include_deck(f".lib {includes / 'sections.lib'} small")
    first = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    (includes / "load_large.inc").write_text("* 300 fF far-end load\nCL out 0 300f\n")
    second = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert second.key != first.key and not second.hit
    assert second.measures == pytest.approx(first.measures, rel=1e-6, abs=0)


def test_environment_variable_include(tmp_path, includes, monkeypatch):
    monkeypatch.setenv("DACREL_TEST_INCLUDES", str(includes))
    deck = include_deck(".include $DACREL_TEST_INCLUDES/load_top.inc")
    first = cached_run(deck, tmp_path / "run", tmp_path / "cache")
    shutil.copy(includes / "load_large.inc", includes / "nested" / "load.inc")
    assert cache_key(deck) != first.key


@pytest.mark.parametrize("include_line, message", [
    (".include {folder}/absent.inc", "not found"),
    (".include {folder}/missing_nested.inc", "nested/absent.inc"),
    (".include include/load_top.inc", "relative include"),
    (".include $DACREL_UNSET_VARIABLE/load_top.inc", "DACREL_UNSET_VARIABLE"),
])
def test_missing_include_fails_before_ngspice(tmp_path, includes, monkeypatch, include_line, message):
    monkeypatch.delenv("DACREL_UNSET_VARIABLE", raising=False)
    deck = include_deck(include_line.format(folder=includes))
    with pytest.raises(IncludeError, match=message):
        cached_run(deck, tmp_path / "run", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []
    assert not (tmp_path / "run").exists()


# sources at the stop time

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("transition_ps", [50.0, 500.0])
@pytest.mark.parametrize("length_um", [1000.0, 5000.0])
def test_exp_source_sits_at_its_final_value(tmp_path, edge, transition_ps, length_um):
    case = line(length_um=length_um, transition_ps=transition_ps, edge=edge)
    deck = render_line_deck(case, 8)
    source = re.search(r"^Vin in 0 EXP\((.*)\)$", deck, re.MULTILINE).group(1).split()
    stop = stop_time(case)
    assert float(source[4]) > stop and float(source[5]) > stop

    measures = run_deck(deck, tmp_path)
    final = 1.8 if edge == "rise" else 0.0
    assert abs(measures["vin_end"] - final) <= 1e-3 * 1.8
    check_final_value(measures, final, 1.8)


def test_exp_source_without_second_edge_fails_the_check(tmp_path):
    measures = run_deck((CASES / "exp_without_second_edge.sp").read_text(), tmp_path)
    with pytest.raises(SimulationError, match="stop time"):
        check_final_value(measures, 1.8, 1.8)


@pytest.mark.parametrize("offset, passes", [(0.0017, True), (0.0019, False), (-0.0019, False)])
def test_final_value_tolerance(offset, passes):
    measures = {"vin_end": 1.8 + offset}
    if passes:
        check_final_value(measures, 1.8, 1.8)
    else:
        with pytest.raises(SimulationError):
            check_final_value(measures, 1.8, 1.8)


# hand calculations

def test_open_line_step_matches_the_series_solution(tmp_path):
    case = line(length_um=2000.0, load=("cap", 0.0), transition_ps=0.0, shape="step")
    result = line_delays(case, tmp_path / "cache", tmp_path / "run")
    expected = 0.3787 * R_MET1 * C_MET1 * 1e-15 * 2000.0**2
    assert result.delays_s[0.5] == pytest.approx(expected, rel=0.01, abs=0)


def test_lumped_rc_matches_hand_calculation_on_both_edges(tmp_path):
    # 1 um of 1 kohm/um into 100 fF is a single RC of 100 ps
    rc = 1000.0 * 100e-15
    expected = {
        "rise": {0.5: rc * math.log(2), 0.3: rc * math.log(1 / 0.7)},
        "fall": {0.5: rc * math.log(2), 0.3: rc * math.log(1 / 0.3)},
    }
    for edge in ("rise", "fall"):
        case = line(length_um=1.0, load=("cap", 100.0), transition_ps=0.0, shape="step", edge=edge,
                    thresholds=(0.5, 0.3), r=1000.0, c=0.001)
        result = line_delays(case, tmp_path / "cache", tmp_path / "run")
        for x, delay in expected[edge].items():
            assert result.delays_s[x] == pytest.approx(delay, rel=0.01, abs=0), (edge, x)


def test_ramp_source_reaches_the_thresholds_at_its_own_times(tmp_path):
    case = line(transition_ps=400.0, shape="ramp", thresholds=(0.5, 0.1, 0.9))
    result = line_delays(case, tmp_path / "cache", tmp_path / "run")
    assert result.input_times_s[0.5] == pytest.approx(250 * PS, abs=0.05 * PS)
    assert result.input_times_s[0.9] - result.input_times_s[0.1] == pytest.approx(400 * PS, abs=0.05 * PS)


# settling rule

@pytest.mark.parametrize("previous, current, expected", [
    (100.0, 100.502, True),
    (100.0, 100.503, False),
    (100.503, 100.0, False),
    (10.0, 10.099, True),
    (10.0, 10.101, False),
    (10.101, 10.0, False),
    (-0.05, 0.049, True),
    (0.05, -0.051, False),
])
def test_settling_rule_limits(previous, current, expected):
    assert settled({0.5: previous * PS}, {0.5: current * PS}) is expected


def test_settling_rule_needs_every_threshold():
    still = {0.5: 100.0 * PS, 0.3: 50.0 * PS}
    moved = {0.5: 100.0 * PS, 0.3: 51.0 * PS}
    assert not settled(still, moved)
    assert not settled({0.3: 50.0 * PS, 0.5: 100.0 * PS}, {0.3: 50.0 * PS, 0.5: 101.0 * PS})
    assert settled(moved, moved)


def test_doubling_stops_at_the_first_settled_pair():
    sequence = {8: 110.0, 16: 103.0, 32: 102.6, 64: 102.5}
    calls = []

    def delays_at(sections):
        calls.append(sections)
        return {0.5: sequence[sections] * PS}

    sections, history = double_until_settled(delays_at)
    assert sections == 32 and calls == [8, 16, 32] and list(history) == [8, 16, 32]


def test_doubling_past_1024_raises_with_the_last_two_delays():
    calls = []

    def delays_at(sections):
        calls.append(sections)
        return {0.5: (100.0 + 1000.0 / sections) * PS}

    with pytest.raises(ConvergenceError, match=r"N = 512 gave .*N = 1024 gave"):
        double_until_settled(delays_at)
    assert calls == [8, 16, 32, 64, 128, 256, 512, 1024]


# line cases

@pytest.mark.parametrize("change", [
    {"shape": "square"}, {"edge": "up"}, {"load": ("pi", 150.0, 250.0)}, {"load": ("cap", -1.0)},
    {"thresholds": (0.5, 1.2)}, {"thresholds": ()}, {"thresholds": (0.5, 0.5)},
    {"transition_ps": 0.0}, {"shape": "step"}, {"length_um": -1.0}, {"r": math.nan},
])
def test_garbled_line_case_is_refused(change):
    arguments = dict(change)
    with pytest.raises(ValueError):
        line(**arguments)


# pool

def report_folder(index, pause, run_dir):
    time.sleep(pause)
    return index, Path(run_dir).name


def fail_on_second(index, run_dir):
    if index == 1:
        raise SimulationError("planted failure")
    return index


def test_pool_returns_results_in_input_order(tmp_path):
    jobs = [Job(f"job-{i}", report_folder, {"index": i, "pause": 0.3 if i == 0 else 0.0})
            for i in range(6)]
    results = run_jobs(jobs, workers=3, run_root=tmp_path)
    assert [index for index, _ in results] == list(range(6))
    pools = list(tmp_path.iterdir())
    assert [path.name for path in pools] == [f"pool-{os.getpid()}"]
    made = {path.name for path in pools[0].iterdir()}
    assert {folder for _, folder in results} <= made <= {"worker-0", "worker-1", "worker-2"}


def test_two_pools_on_one_run_root_never_share_a_folder(tmp_path):
    child = ("import os, sys; from dacrel.spice.pool import Job, run_jobs; from tests_pool_job import where; "
             "print(os.getpid()); run_jobs([Job('child', where)], workers=1, run_root=sys.argv[1])")
    (tmp_path / "tests_pool_job.py").write_text("def where(run_dir):\n    return str(run_dir)\n")
    root = tmp_path / "run"
    result = subprocess.run([sys.executable, "-c", child, str(root)], capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": os.pathsep.join([str(tmp_path), os.getcwd()])})
    assert result.returncode == 0, result.stderr
    run_jobs([Job("parent", report_folder, {"index": 0, "pause": 0.0})], workers=1, run_root=root)
    assert sorted(path.name for path in root.iterdir()) == sorted([f"pool-{result.stdout.strip()}",
                                                                    f"pool-{os.getpid()}"])


def test_pool_failure_names_the_job(tmp_path):
    jobs = [Job(f"job-{i}", fail_on_second, {"index": i}) for i in range(3)]
    with pytest.raises(JobError, match="job-1 failed: SimulationError: planted failure"):
        run_jobs(jobs, workers=2, run_root=tmp_path)


def test_pool_can_keep_a_failure_in_its_place(tmp_path):
    jobs = [Job(f"job-{i}", fail_on_second, {"index": i}) for i in range(3)]
    results = run_jobs(jobs, workers=2, run_root=tmp_path, keep_errors=True)
    assert results[0] == 0 and results[2] == 2
    assert isinstance(results[1], JobError) and "job-1 failed: SimulationError: planted failure" in str(results[1])



def test_pool_prints_counts_done_and_left(tmp_path):
    log = io.StringIO()
    jobs = [Job(f"job-{i}", report_folder, {"index": i, "pause": 0.0}) for i in range(3)]
    with Pool(2, tmp_path) as pool:
        pool.run(jobs, label="lib: inv_4 A batch 1", log=log)
    assert log.getvalue().splitlines() == [f"lib: inv_4 A batch 1: {i} of 3 done, {3 - i} left (job-{i - 1})"
                                           for i in range(1, 4)]


def test_one_pool_serves_several_threads(tmp_path):
    with Pool(2, tmp_path) as pool:
        def batch(first):
            return pool.run([Job(f"job-{first + i}", report_folder, {"index": first + i, "pause": 0.05})
                             for i in range(4)])

        with ThreadPoolExecutor(max_workers=3) as threads:
            found = list(threads.map(batch, (0, 10, 20)))
    assert [[index for index, _ in results] for results in found] == [[0, 1, 2, 3], [10, 11, 12, 13],
                                                                      [20, 21, 22, 23]]
    assert {folder for results in found for _, folder in results} <= {"worker-0", "worker-1"}


def test_a_pool_without_a_count_takes_a_worker_a_core(tmp_path):
    with Pool(None, tmp_path) as pool:
        assert pool.workers == core_count()


def test_a_pool_of_no_workers_fails(tmp_path):
    with pytest.raises(ValueError, match="at least one worker"):
        Pool(-1, tmp_path)

def test_line_cases_come_back_in_input_order(tmp_path):
    short, long = line("short", length_um=1000.0), line("long", length_um=5000.0)
    forward = run_line_cases([short, long], workers=2, cache_dir=tmp_path / "cache",
                             run_root=tmp_path / "run")
    backward = run_line_cases([long, short], workers=2, cache_dir=tmp_path / "cache",
                              run_root=tmp_path / "run")
    assert forward[0].delays_s[0.5] < forward[1].delays_s[0.5]
    assert backward[0].delays_s == forward[1].delays_s
    assert backward[1].delays_s == forward[0].delays_s


def test_line_case_failure_names_the_case(tmp_path):
    cases = [line("good"), line("garbled", length_um=5000.0)]
    cache_dir = tmp_path / "cache"
    deck = render_line_deck(cases[1], 8)
    (cache_dir / cache_key(deck)).mkdir(parents=True)
    (cache_dir / cache_key(deck) / "result.json").write_text("{")
    with pytest.raises(JobError, match="job garbled failed: CacheError"):
        run_line_cases(cases, workers=2, cache_dir=cache_dir, run_root=tmp_path / "run")
