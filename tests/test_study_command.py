import contextlib
import io
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
import pandas
import pytest

matplotlib.use("Agg")
from matplotlib import image  # noqa: E402

from dacrel.__main__ import main  # noqa: E402
from dacrel.geometry.record import load_record  # noqa: E402
from dacrel.spice.cache import RESULT_NAME  # noqa: E402
from dacrel.study.cases import CASE_COLUMNS, read_cases  # noqa: E402
from dacrel.study.methods import METHODS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study" / "two_cases.csv"
CASE_NAMES = ("short_met1", "short_met2")
SCENARIOS = ("quiet", "same", "opposite")
EDGES = ("rise", "fall")

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
HEADINGS = ("# Study results", "## At 50% of the swing", "## At inv_4's unity-gain thresholds",
            "## Exponential against ramp inputs", "## Counts", "## The paper's figures", "## Speed", "## Not run")

# the columns of cases.csv that hold results, as against the run's timing
RESULT_COLUMNS = (["case", "geometry", "length_um", "scenario", "edge", "threshold", "ngspice_exp_ps",
                   "ngspice_ramp_ps", "sections"] + [f"{method}_ps" for method in METHODS])
EDGE_COLUMNS = ("case", "scenario", "edge", "threshold", "method", "reference", "model_ps", "ngspice_ps",
                "error_ps", "ratio")

# The killed run is stopped once its cache holds this many finished entries,
# about half of the 65 that the two cases write (the inv_4 sweep and 64
# ladders). The polls are 0.2 s apart, and the crossing table alone takes about 25 s.
KILL_ENTRIES = 32
POLL_S = 0.2
POLL_LIMIT = 1500


def study_arguments(out, report, cache):
    return ["study", "--cases", str(CASES), "--out", str(out), "--report", str(report), "--cache-dir", str(cache),
            "--workers", "2", "--batch", "1"]


def progress_lines(text):
    return [line for line in text.splitlines() if line.startswith("study: batch ")]


def check_progress(text):
    lines = progress_lines(text)
    assert len(lines) == 2, text
    assert lines[0].startswith("study: batch 1 of 2, 1 cases done, 0 failed, "), lines
    assert lines[1].startswith("study: batch 2 of 2, 2 cases done, 0 failed, "), lines


def finished_entries(cache):
    """{key: result.json bytes} of the entries renamed into place; staging folders are left out."""
    if not cache.is_dir():
        return {}
    found = {}
    for folder in cache.iterdir():
        if folder.name.startswith(".staging-") or not folder.is_dir():
            continue
        result = folder / RESULT_NAME
        if result.is_file():
            found[folder.name] = result.read_bytes()
    return found


def read_text_table(path):
    return pandas.read_csv(path, dtype=str, keep_default_na=False)


@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    base = tmp_path_factory.mktemp("study")
    out, report, cache = base / "out", base / "report" / "results.md", base / "cache"
    stderr = io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        with contextlib.redirect_stderr(stderr):
            code = main(study_arguments(out, report, cache))
    return {"code": code, "out": out, "report": report, "cache": cache, "stderr": stderr.getvalue()}


# in-process run

def test_study_exits_zero(study_run):
    assert study_run["code"] == 0, study_run["stderr"]


def test_case_table(study_run):
    table = pandas.read_csv(study_run["out"] / "cases.csv")
    assert len(table) == len(CASE_NAMES) * len(SCENARIOS) * len(EDGES)
    missing = [column for column in RESULT_COLUMNS if column not in table.columns]
    assert not missing
    keys = sorted(zip(table["case"], table["scenario"], table["edge"]))
    assert keys == sorted((name, scenario, edge) for name in CASE_NAMES for scenario in SCENARIOS
                          for edge in EDGES)
    assert set(table["threshold"]) == {0.5}

    delays = table[["ngspice_exp_ps", "ngspice_ramp_ps"] + [f"{method}_ps" for method in METHODS]]
    assert delays.notna().all().all(), delays
    assert (delays > 0.0).all().all(), delays


def test_edge_table(study_run):
    table = pandas.read_csv(study_run["out"] / "edges.csv")
    missing = [column for column in EDGE_COLUMNS if column not in table.columns]
    assert not missing
    assert set(table["method"]) == set(METHODS)
    assert set(table["reference"]) == {"exp", "ramp"}
    for method in METHODS:
        chosen = table[table["method"] == method]
        assert set(chosen["case"]) == set(CASE_NAMES), method
        assert set(chosen["scenario"]) == set(SCENARIOS), method
        assert set(chosen["edge"]) == set(EDGES), method
    elmore = table[table["method"].isin(["elmore", "elmore_switch"])]
    assert set(elmore["threshold"]) == {0.5}
    numbers = table[["threshold", "model_ps", "ngspice_ps", "error_ps", "ratio"]]
    assert numbers.notna().all().all()


def test_case_file_round_trip(study_run):
    record = load_record(ROOT / "layouts" / "rc_record.csv")
    assert read_cases(study_run["out"] / "study_cases.csv", record) == read_cases(CASES, record)


def test_histograms(study_run):
    written = sorted(path.name for path in study_run["out"].glob("*.png"))
    assert written == sorted([f"{method}.png" for method in METHODS] + ["proximity_ramp.png"])
    for name in written:
        path = study_run["out"] / name
        assert path.read_bytes()[:len(PNG_SIGNATURE)] == PNG_SIGNATURE, name
        pixels = image.imread(path)
        assert pixels.ndim == 3 and pixels.shape[0] > 100 and pixels.shape[1] > 100, (name, pixels.shape)


def test_report_sections(study_run):
    assert not (study_run["out"] / "results.md").exists()
    lines = study_run["report"].read_text().splitlines()
    missing = [heading for heading in HEADINGS if heading not in lines]
    assert not missing


def test_progress_lines(study_run):
    check_progress(study_run["stderr"])


# killed run and its rerun

def test_rerun_after_kill_resumes(study_run, tmp_path):
    out, report, cache = tmp_path / "out", tmp_path / "results.md", tmp_path / "cache"
    command = [sys.executable, "-m", "dacrel"] + study_arguments(out, report, cache)

    # first run, killed with its pool and ngspice once a few entries are in
    with (tmp_path / "killed.err").open("w") as killed_err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=killed_err,
                                   start_new_session=True)
        try:
            for _ in range(POLL_LIMIT):
                if len(finished_entries(cache)) >= KILL_ENTRIES or process.poll() is not None:
                    break
                time.sleep(POLL_S)
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    killed_log = (tmp_path / "killed.err").read_text()
    assert process.returncode == -signal.SIGKILL, f"the run ended by itself with {process.returncode}:\n{killed_log}"
    before = finished_entries(cache)
    assert len(before) >= KILL_ENTRIES, f"{len(before)} entries after {POLL_LIMIT} polls:\n{killed_log}"
    assert not (out / "cases.csv").exists()
    stamps = {key: (cache / key / RESULT_NAME).stat().st_mtime_ns for key in before}

    # rerun on the same cache
    rerun = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert rerun.returncode == 0, rerun.stderr
    check_progress(rerun.stderr)
    after = finished_entries(cache)
    assert len(after) > len(before)
    for key, text in before.items():
        assert after.get(key) == text, key
        assert (cache / key / RESULT_NAME).stat().st_mtime_ns == stamps[key], key

    # same results as the in-process run, which had a cache of its own
    pandas.testing.assert_frame_equal(read_text_table(out / "cases.csv")[RESULT_COLUMNS],
                                      read_text_table(study_run["out"] / "cases.csv")[RESULT_COLUMNS])
    pandas.testing.assert_frame_equal(read_text_table(out / "edges.csv"),
                                      read_text_table(study_run["out"] / "edges.csv"))


# bad input, refused before any work

@pytest.fixture
def no_work(monkeypatch, tmp_path):
    """Chdir to the project; any step past the checks fails the test. Returns the run's three paths."""
    def refuse(*arguments, **keywords):
        raise AssertionError("the study went past its input checks")

    monkeypatch.chdir(ROOT)
    for name in ("unity_gain_thresholds", "default_table", "run_study"):
        monkeypatch.setattr(f"dacrel.__main__.{name}", refuse)
    return tmp_path / "out", tmp_path / "results.md", tmp_path / "cache"


def refused(arguments, paths, capsys):
    """stderr of a study that must exit with 2 and leave its out, report and cache folders unwritten."""
    assert main(arguments) == 2
    for path in paths:
        assert not path.exists(), path
    return capsys.readouterr().err


def with_cases(paths, cases):
    out, report, cache = paths
    arguments = study_arguments(out, report, cache)
    arguments[arguments.index("--cases") + 1] = str(cases)
    return arguments


GOOD_ROW = "short_met1,met1_s0p14,1200,150,80,320,-0.6,0.25,90,60,140"
HEADER = ",".join(CASE_COLUMNS)
GARBLED = {
    "bad_header": (HEADER.replace("load_ohm", "load") + "\n" + GOOD_ROW + "\n", "the header must be"),
    "not_a_number": (HEADER + "\n" + GOOD_ROW.replace(",90,", ",ninety,") + "\n", "'ninety' is not a number"),
    "unknown_geometry": (HEADER + "\n" + GOOD_ROW.replace("met1_s0p14", "nokit_met1") + "\n",
                         "geometry 'nokit_met1' is not in the record"),
    "zero_length": (HEADER + "\n" + GOOD_ROW.replace(",1200,", ",0,") + "\n", "length_um must be positive"),
    "short_row": (HEADER + "\n" + GOOD_ROW.rsplit(",", 1)[0] + "\n", "10 fields where 11 are needed"),
    "no_case": (HEADER + "\n", "holds no case"),
    "empty": ("", "the header must be"),
}


def test_missing_case_file(no_work, tmp_path, capsys):
    missing = tmp_path / "absent.csv"
    err = refused(with_cases(no_work, missing), no_work, capsys)
    assert f"case file {missing} cannot be read" in err


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_case_file(no_work, tmp_path, capsys, name):
    text, cause = GARBLED[name]
    path = tmp_path / f"{name}.csv"
    path.write_text(text)
    err = refused(with_cases(no_work, path), no_work, capsys)
    assert cause in err
    assert str(path) in err


def test_seed_not_an_integer(no_work, capsys):
    out, report, cache = no_work
    with pytest.raises(SystemExit) as stopped:
        main(["study", "--seed", "two", "--out", str(out), "--report", str(report), "--cache-dir", str(cache)])
    assert stopped.value.code == 2
    assert "invalid int value: 'two'" in capsys.readouterr().err


@pytest.mark.parametrize("option, value, cause", [
    ("--seed", "-1", "seed -1 must be a non-negative integer"),
    ("--count", "0", "case count 0 must be a positive integer"),
    ("--batch", "0", "batch size 0 must be a positive integer"),
])
def test_number_past_its_limit(no_work, capsys, option, value, cause):
    out, report, cache = no_work
    err = refused(["study", option, value, "--out", str(out), "--report", str(report), "--cache-dir", str(cache),
                   "--workers", "2"], no_work, capsys)
    assert cause in err


def test_ngspice_not_on_path(no_work, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    err = refused(study_arguments(*no_work), no_work, capsys)
    assert "ngspice is not on PATH" in err


def test_pdk_root_unset(no_work, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    err = refused(study_arguments(*no_work), no_work, capsys)
    assert "PDK_ROOT is not set" in err


def test_pdk_root_without_kit(no_work, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    err = refused(study_arguments(*no_work), no_work, capsys)
    assert f"kit sky130A is not installed under {empty}" in err
