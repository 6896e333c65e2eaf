import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from dacrel.spice.pool import STOP_SIGNALS, Pool

ROOT = Path(__file__).resolve().parent.parent
AXES = Path(__file__).parent / "cases" / "cells" / "pool_signal_axes.csv"
SAMPLE = Path("sample") / "dacrel_hd_sample__tt_025C_1v80.lib"

START_POLLS = 1200
STOP_POLLS = 300
POLL_SECONDS = 0.1


def command(folder):
    # inv_4 alone: one truth table, two arc decks side by side, then pin charges and leakage
    return [sys.executable, "-m", "dacrel.cells", "lib", "--corner", "tt", "--sample", "--cells", "inv_4",
            "--axes", str(AXES), "--out", str(folder / "out"), "--cache-dir", str(folder / "cache"),
            "--run-root", str(folder / "run"), "--workers", "2"]


def finished_entries(folder):
    cache = folder / "cache"
    if not cache.is_dir():
        return []
    return sorted(path.name for path in cache.iterdir() if not path.name.startswith("."))


def processes_of(folder):
    """{process id: (command line, working folder)} of the run's processes.

    The owner and its forked workers carry the folder in their command line, and ngspice runs in a folder
    under it.
    """
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            line = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if str(folder) in line or cwd.startswith(f"{folder}{os.sep}"):
            found[int(entry.name)] = (line, cwd)
    return found


def worker_ngspice(running, folder):
    return [pid for pid, (line, cwd) in running.items()
            if line.startswith("ngspice") and cwd.startswith(f"{folder / 'run'}{os.sep}pool-")]


def stop_after_first_deck(folder, number):
    """The stopped run, and the run's processes seen just before the signal went."""
    folder.mkdir()
    with (folder / "stdout").open("w") as stdout, (folder / "stderr").open("w") as stderr:
        run = subprocess.Popen(command(folder), cwd=ROOT, stdout=stdout, stderr=stderr)

    # a finished deck in the cache, and a worker's ngspice running
    for _ in range(START_POLLS):
        running = processes_of(folder)
        if finished_entries(folder) and worker_ngspice(running, folder):
            break
        assert run.poll() is None, "the run ended before a worker's ngspice was seen"
        time.sleep(POLL_SECONDS)
    else:
        run.terminate()
        pytest.fail("no finished deck with a worker's ngspice running")
    run.send_signal(number)

    for _ in range(STOP_POLLS):
        if run.poll() is not None and not processes_of(folder):
            break
        time.sleep(POLL_SECONDS)
    return run, running


def check_stopped(run, running, folder, number):
    # the owner, two workers and at least one ngspice were found before the signal
    assert run.pid in running and len(running) >= 4, running
    assert run.returncode == 128 + number
    assert processes_of(folder) == {}
    errors = (folder / "stderr").read_text().splitlines()
    assert errors[-1].startswith(f"lib: stopped by {signal.Signals(number).name};")
    assert not any("Traceback" in line for line in errors)
    assert not (folder / "out").exists()


def result_files(folder, names):
    return {name: ((folder / "cache" / name / "result.json").read_bytes(),
                   (folder / "cache" / name / "result.json").stat().st_mtime_ns) for name in names}


def test_a_stopped_run_leaves_no_process_and_resumes_to_the_same_library(tmp_path):
    stopped = tmp_path / "stopped"
    run, running = stop_after_first_deck(stopped, signal.SIGTERM)
    check_stopped(run, running, stopped, signal.SIGTERM)
    kept = finished_entries(stopped)
    before = result_files(stopped, kept)

    resumed = subprocess.run(command(stopped), cwd=ROOT, capture_output=True, text=True)
    assert resumed.returncode == 0, resumed.stderr
    assert result_files(stopped, kept) == before
    assert processes_of(stopped) == {}

    fresh = tmp_path / "fresh"
    whole = subprocess.run(command(fresh), cwd=ROOT, capture_output=True, text=True)
    assert whole.returncode == 0, whole.stderr
    assert (stopped / "out" / SAMPLE).read_bytes() == (fresh / "out" / SAMPLE).read_bytes()


def test_sigint_stops_a_run_the_same_way(tmp_path):
    stopped = tmp_path / "stopped"
    run, running = stop_after_first_deck(stopped, signal.SIGINT)
    check_stopped(run, running, stopped, signal.SIGINT)


def test_a_pool_puts_back_the_handlers_it_found(tmp_path):
    before = {number: signal.getsignal(number) for number in STOP_SIGNALS}
    with Pool(1, tmp_path) as pool:
        assert all(signal.getsignal(number) == pool.stop for number in STOP_SIGNALS)
    assert {number: signal.getsignal(number) for number in STOP_SIGNALS} == before
