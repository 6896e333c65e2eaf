import contextlib
import io
from pathlib import Path

import pytest

from dacrel.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drivers"


@pytest.mark.parametrize("arguments", [["--cells", "nokit"], ["--cells", "inv_4", "inv_4"], ["--count", "0"]])
def test_bad_arguments_stop_before_any_run(tmp_path, arguments):
    error = io.StringIO()
    with contextlib.redirect_stderr(error):
        assert main(["drivers", "--out", str(tmp_path), *arguments]) == 2
    assert "drivers:" in error.getvalue()
    assert not (tmp_path / "delays.csv").exists()


@pytest.mark.parametrize("option, value", [("--states", "no_such_file.csv"), ("--states", "states_bad_edge.csv"),
                                           ("--thresholds", "thresholds_garbled.csv"),
                                           ("--library", "liberty_no_cells.lib")])
def test_a_missing_or_garbled_input_stops_the_run(tmp_path, option, value):
    error = io.StringIO()
    with contextlib.redirect_stderr(error):
        status = main(["drivers", "--cells", "inv_4", "--count", "1", "--out", str(tmp_path), option,
                       str(CASES / value)])
    assert status == 2
    assert not (tmp_path / "delays.csv").exists()


def test_a_report_with_a_broken_block_stops_the_run(tmp_path):
    report = tmp_path / "results.md"
    report.write_text("# Results\n<!-- driver study: written by python3 -m dacrel drivers, do not edit by hand -->\n")
    with contextlib.redirect_stderr(io.StringIO()):
        assert main(["drivers", "--cells", "inv_4", "--count", "1", "--out", str(tmp_path),
                     "--report", str(report)]) == 2
