import json
import re
from pathlib import Path

import pytest

from dacrel.cells.liberty import write_liberty
from test_liberty_limits import committed_library
from test_yosys_map import ABC_SCRIPT, YosysError, quoted, require, run_yosys, warnings

CASES = Path(__file__).parent / "cases" / "cells"
DESIGN = CASES / "and_or_invert.v"
AOI = "sky130_fd_sc_hd__a222oi_1"
DONT_USE = re.compile(r"^\s*dont_use\s*:\s*true\s*;\s*\n", re.MULTILINE)


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """Our library written from the committed tables, and a copy of it with every dont_use taken out."""
    folder = tmp_path_factory.mktemp("dont_use")
    marked = write_liberty(committed_library(), folder / "marked.lib")
    text = marked.read_text()
    unmarked = folder / "unmarked.lib"
    unmarked.write_text(DONT_USE.sub("", text))
    return marked, unmarked


def cell_text(library, cell):
    text = Path(library).read_text()
    start = text.index(f'cell ("{cell}")')
    following = text.find("\n  cell (", start + 1)
    return text[start:following if following > 0 else len(text)]


def mapped_cells(library, folder, source=DESIGN):
    """{cell: count} of the design mapped by abc onto the library; a failed run or a missing count fails."""
    require(source)
    require(library)
    commands = [f"read_verilog {quoted(source)}", "hierarchy -check -top and_or_invert", "proc", "opt", "techmap",
                "opt", f'abc -liberty {quoted(library)} -script "{ABC_SCRIPT}"', "opt_clean",
                f"tee -q -o stat.json stat -json -liberty {quoted(library)}"]
    code, log = run_yosys(commands, folder, "map")
    if code != 0 or not (folder / "stat.json").is_file():
        raise YosysError(f"yosys exited with {code}:\n{log[-2000:]}")
    if warnings(log):
        raise YosysError(f"yosys warned:\n{chr(10).join(warnings(log))}")
    return json.loads((folder / "stat.json").read_text())["design"]["num_cells_by_type"]


def test_the_written_library_marks_a222oi_1_dont_use(libraries):
    marked, unmarked = libraries
    assert "dont_use : true;" in cell_text(marked, AOI)
    assert "dont_use" not in cell_text(marked, "sky130_fd_sc_hd__inv_4")
    assert DONT_USE.findall(unmarked.read_text()) == []
    # a222oi_1 and mux2i_2, the cells with a left-out arc
    assert len(DONT_USE.findall(marked.read_text())) == 2


def test_abc_keeps_off_a_dont_use_a222oi_1(libraries, tmp_path):
    marked, _ = libraries
    cells = mapped_cells(marked, tmp_path)
    assert cells and AOI not in cells


def test_abc_takes_a222oi_1_without_dont_use(libraries, tmp_path):
    _, unmarked = libraries
    assert mapped_cells(unmarked, tmp_path) == {AOI: 1}


def test_a_missing_library_or_design_fails(libraries, tmp_path):
    marked, _ = libraries
    with pytest.raises(FileNotFoundError):
        mapped_cells(tmp_path / "absent.lib", tmp_path)
    with pytest.raises(FileNotFoundError):
        mapped_cells(marked, tmp_path, source=tmp_path / "absent.v")


def test_a_garbled_library_fails(libraries, tmp_path):
    marked, _ = libraries
    text = marked.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(YosysError):
        mapped_cells(garbled, tmp_path)
