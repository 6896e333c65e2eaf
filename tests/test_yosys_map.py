import json
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import pytest

from watched import run_watched

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cells"
LIBRARY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
DESIGN = CASES / "six_functions.v"

FUNCTIONS = {
    "sky130_fd_sc_hd__buf_8": "buffer",
    "sky130_fd_sc_hd__inv_4": "inverter",
    "sky130_fd_sc_hd__clkinv_1": "inverter",
    "sky130_fd_sc_hd__nand3_2": "nand3",
    "sky130_fd_sc_hd__a222oi_1": "a222oi",
    "sky130_fd_sc_hd__mux2i_2": "mux2i",
    "sky130_fd_sc_hd__and2_1": "and2",
}

# abc leaves the buffer as a wire and takes one inverter for both inverting outputs, so buf_8 is not required;
# a222oi_1 and mux2i_2 carry arcs left out of the library, so they are dont_use and abc builds their functions
# from the other cells
MAPPED_FUNCTIONS = {"inverter", "nand3"}

OUTPUTS = ("buffered", "inverted", "clock_inverted", "nand_out", "and_or_invert", "mux_inverted")

# one gate changed per output
WRONG_GATES = {
    "buffered": ("buffered = buffer_in;", "buffered = ~buffer_in;"),
    "inverted": ("inverted = ~invert_in;", "inverted = invert_in;"),
    "clock_inverted": ("clock_inverted = ~clock_in;", "clock_inverted = clock_in;"),
    "nand_out": ("~(nand_a & nand_b & nand_c)", "~(nand_a & nand_b | nand_c)"),
    "and_or_invert": ("(c1 & c2)", "(c1 | c2)"),
    "mux_inverted": ("mux_select ? mux_a1 : mux_a0", "mux_select ? mux_a0 : mux_a1"),
}

# yosys's default abc script for a Liberty, less scorr, which warns on a network without registers
ABC_SCRIPT = "+strash; &get -n; &fraig -x; &put; dc2; dretime; strash; &get -n; &dch -f; &nf; &put"

# ABC's Liberty reader prints the first, and &nf stops with the second on the first AND node it cannot match
NO_TWO_INPUT_GATE = "cannot detect the AND2, NAND2, OR2, and NOR2 gate"
UNMATCHED_NODE = "Nf_ManCutMatch"

# abc's echoed `source` line fits its 80 columns up to a TMPDIR of 35 characters
TMPDIR_LENGTH = 24

# a failure detector for a hung yosys, not a limit on any computation
WATCHDOG_SECONDS = 300


class YosysError(RuntimeError):
    pass


class NoTwoInputGate(YosysError):
    pass


@dataclass
class Mapping:
    netlist: Path
    cells: dict
    area: float
    log: str


@dataclass
class Proof:
    equiv_cells: int
    unproven: list
    log: str


def short_temporary_folder():
    # With TERM unset or dumb, yosys-abc's line editor scrolls an echoed command line longer than its
    # 80 columns and prints it cut ("\r<..."). yosys 0.69 then never sees the echo of its own `source`
    # command and waits on the pipe for good, even after YOSYS_ABC_DONE. That line holds the script path
    # under TMPDIR, which pytest's folders make too long, so each run gets a short TMPDIR under /tmp.
    folder = Path(tempfile.mkdtemp(prefix="ys", dir="/tmp"))
    if len(str(folder)) > TMPDIR_LENGTH:
        shutil.rmtree(folder)
        raise YosysError(f"the temporary folder {folder} is longer than {TMPDIR_LENGTH} characters")
    return folder


def run_yosys(commands, folder, name):
    script = folder / f"{name}.ys"
    log = folder / f"{name}.log"
    script.write_text("\n".join(commands) + "\n")

    # abc caches the Liberty as SCL under TMPDIR, keyed by path and valid by whole-second mtime, so a
    # library rewritten within the second could be read stale; each run gets its own TMPDIR instead
    temporary = short_temporary_folder()
    environment = dict(os.environ, TMPDIR=str(temporary))
    # a hung yosys is killed together with its yosys-abc
    try:
        found = run_watched(["yosys", "-q", "-l", str(log), "-s", str(script)], folder, WATCHDOG_SECONDS,
                            env=environment)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)
    if found is None:
        raise YosysError(f"yosys ran {name}.ys for {WATCHDOG_SECONDS} s without ending and was killed as hung; "
                         f"these designs map in about a second (TMPDIR {temporary}, "
                         f"TERM {os.environ.get('TERM', 'unset')})")
    returncode, stdout, stderr = found
    text = log.read_text() if log.is_file() else ""
    return returncode, text + stdout + stderr


def require(path):
    if not Path(path).is_file():
        raise FileNotFoundError(f"no file at {path}")


def warnings(log):
    return [line for line in log.splitlines() if re.search(r"warning", line, re.IGNORECASE)]


def library_cells(library):
    text = Path(library).read_text()
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.MULTILINE))


def foreign_cells(cells, ours):
    return sorted(set(cells) - set(ours))


def quoted(path):
    return f'"{path}"'


def lacks_two_input_gate(folder, library):
    # ABC prints the reader's warning only when the run completes, so an inverter alone is mapped to see it
    probe = folder / "probe.v"
    probe.write_text("module probe (input a, output y);\n    assign y = ~a;\nendmodule\n")
    commands = [f"read_verilog {quoted(probe)}", "techmap", f'abc -liberty {quoted(library)} -script "{ABC_SCRIPT}"']
    code, log = run_yosys(commands, folder, "probe")
    return code == 0 and NO_TWO_INPUT_GATE in log


def map_design(source, folder, library=LIBRARY):
    require(source)
    require(library)
    commands = [
        f"read_verilog {quoted(source)}",
        "hierarchy -check -top six_functions",
        "proc",
        "opt",
        "techmap",
        "opt",
        f'abc -liberty {quoted(library)} -script "{ABC_SCRIPT}"',
        "opt_clean",
        f"tee -q -o stat.json stat -json -liberty {quoted(library)}",
        f"stat -liberty {quoted(library)}",
        "write_verilog -noattr mapped.v",
    ]
    code, log = run_yosys(commands, folder, "map")
    if code != 0 and UNMATCHED_NODE in log and lacks_two_input_gate(folder, library):
        raise NoTwoInputGate(f"abc finds no two-input gate in {library}:\n{log[-2000:]}")
    if code != 0:
        raise YosysError(f"yosys exited with {code}:\n{log[-2000:]}")
    design = json.loads((folder / "stat.json").read_text())["design"]
    return Mapping(folder / "mapped.v", design["num_cells_by_type"], design["area"], log)


def prove(source, folder, gate_netlist=None, library=LIBRARY, name="equiv"):
    """Gold is six_functions from source; gate is the mapped netlist, or six_functions_cells without one."""
    require(source)
    require(library)

    # read_liberty without -lib builds each cell from its function, and flatten puts those in the gate
    commands = [f"read_liberty {quoted(library)}", f"read_verilog {quoted(source)}", "rename six_functions gold"]
    if gate_netlist is None:
        commands.append("rename six_functions_cells gate")
    else:
        require(gate_netlist)
        commands += [f"read_verilog {quoted(gate_netlist)}", "rename six_functions gate"]
    commands += ["proc", "flatten", "opt_clean", "equiv_make gold gate equiv", "hierarchy -top equiv",
                 "equiv_simple", "equiv_induct", "equiv_status -assert"]
    code, log = run_yosys(commands, folder, name)

    found = re.findall(r"Found (\d+) \$equiv cells in equiv:", log)
    unproven = sorted(re.findall(r"Unproven \$equiv \S+: \\(\S+)_gold \\\S+_gate", log))
    proven = code == 0 and "Equivalence successfully proven!" in log
    refuted = code != 0 and re.search(r"ERROR: Found \d+ unproven \$equiv cells in 'equiv_status -assert'", log)
    if len(found) != 1 or not (proven or refuted):
        raise YosysError(f"yosys exited with {code} and no equivalence result:\n{log[-2000:]}")
    return Proof(int(found[0]), unproven, log)


def wrong_copy(folder, output):
    original, changed = WRONG_GATES[output]
    text = DESIGN.read_text()
    assert text.count(original) == 1
    path = folder / f"wrong_{output}.v"
    path.write_text(text.replace(original, changed))
    return path


# mapping with abc

def test_design_maps_onto_our_cells_without_warning(tmp_path):
    mapping = map_design(DESIGN, tmp_path)
    assert warnings(mapping.log) == []
    assert foreign_cells(mapping.cells, library_cells(LIBRARY)) == []
    assert {FUNCTIONS[cell] for cell in mapping.cells if cell in FUNCTIONS} >= MAPPED_FUNCTIONS
    assert mapping.area > 0


def test_mapped_netlist_is_equivalent_to_the_design(tmp_path):
    mapping = map_design(DESIGN, tmp_path)
    proof = prove(DESIGN, tmp_path, mapping.netlist)
    assert (proof.equiv_cells, proof.unproven) == (len(OUTPUTS), [])
    assert warnings(proof.log) == []


def test_wrong_gate_fails_against_the_mapped_netlist(tmp_path):
    mapping = map_design(DESIGN, tmp_path)
    proof = prove(wrong_copy(tmp_path, "and_or_invert"), tmp_path, mapping.netlist)
    assert (proof.equiv_cells, proof.unproven) == (len(OUTPUTS), ["and_or_invert"])


# the six cells placed by hand

def test_cells_carry_the_six_functions(tmp_path):
    proof = prove(DESIGN, tmp_path)
    assert (proof.equiv_cells, proof.unproven) == (len(OUTPUTS), [])
    assert warnings(proof.log) == []


@pytest.mark.parametrize("output", OUTPUTS)
def test_wrong_gate_fails_against_the_cells(tmp_path, output):
    proof = prove(wrong_copy(tmp_path, output), tmp_path)
    assert (proof.equiv_cells, proof.unproven) == (len(OUTPUTS), [output])


def test_wrong_function_in_the_library_fails(tmp_path):
    # nand3_2 given the AND function in a copy of the library
    require(LIBRARY)
    text = LIBRARY.read_text()
    cell = re.search(r'\bcell\s*\(\s*"?sky130_fd_sc_hd__nand3_2"?\s*\)', text)
    assert cell
    function = re.compile(r'\bfunction\s*:\s*"[^"]*"')
    found = function.search(text, cell.end())
    following = re.compile(r'\bcell\s*\(').search(text, cell.end())
    assert found and (following is None or found.start() < following.start())
    wrong = text[:found.start()] + 'function : "(A&B&C)"' + text[found.end():]
    library = tmp_path / "wrong_nand3.lib"
    library.write_text(wrong)

    proof = prove(DESIGN, tmp_path, library=library)
    assert (proof.equiv_cells, proof.unproven) == (len(OUTPUTS), ["nand_out"])


# the checks themselves

def test_internal_and_foreign_cells_are_caught(tmp_path):
    netlist = tmp_path / "foreign.v"
    netlist.write_text("module foreign (input a, b, output y);\n"
                       "    nokit_nand2 gate (.A(a), .B(b), .Y(y));\n"
                       "endmodule\n"
                       "(* blackbox *) module nokit_nand2 (input A, B, output Y); endmodule\n")
    commands = [f"read_verilog {quoted(DESIGN)}", "hierarchy -top six_functions", "proc", "opt", "techmap",
                "opt", "tee -q -o internal.json stat -json",
                "design -reset", f"read_verilog {quoted(netlist)}", "hierarchy -top foreign",
                "tee -q -o foreign.json stat -json"]
    code, log = run_yosys(commands, tmp_path, "stat")
    assert code == 0, log

    internal = json.loads((tmp_path / "internal.json").read_text())["design"]["num_cells_by_type"]
    foreign = json.loads((tmp_path / "foreign.json").read_text())["design"]["num_cells_by_type"]
    left = foreign_cells(internal, FUNCTIONS)
    assert left and all(cell.startswith("$_") for cell in left)
    assert foreign_cells(foreign, FUNCTIONS) == ["nokit_nand2"]
    assert foreign_cells({"sky130_fd_sc_hd__nand3_2": 1}, FUNCTIONS) == []


def test_warnings_are_found():
    assert warnings("ABC: Warnings: genlib library reader cannot detect the AND2 gate.\nok\n") != []
    assert warnings("Warning: Resizing cell port\n") != []
    assert warnings("Equivalence successfully proven!\n") == []


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        map_design(DESIGN, tmp_path, library=tmp_path / "absent.lib")
    with pytest.raises(FileNotFoundError):
        prove(DESIGN, tmp_path, library=tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    require(LIBRARY)
    text = LIBRARY.read_text()
    library = tmp_path / "garbled.lib"
    library.write_text(text[:len(text) // 2])

    with pytest.raises(YosysError) as mapped:
        map_design(DESIGN, tmp_path, library=library)
    assert type(mapped.value) is YosysError
    with pytest.raises(YosysError) as proved:
        prove(DESIGN, tmp_path, library=library)
    assert type(proved.value) is YosysError


def test_missing_gate_netlist_fails(tmp_path):
    require(LIBRARY)
    with pytest.raises(FileNotFoundError):
        prove(DESIGN, tmp_path, tmp_path / "absent.v")


def without_cell(library, cell, folder):
    """A copy of the library with one cell group cut out, braces counted."""
    text = library.read_text()
    start = text.index(f'cell ("{cell}")')
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            break
    path = folder / "without.lib"
    path.write_text(text[:start] + text[index:])
    return path


def test_without_the_two_input_gate_abc_cannot_map(tmp_path):
    # the reason and2_1 is in the library: ABC's Liberty reader needs a two-input gate
    library = without_cell(LIBRARY, "sky130_fd_sc_hd__and2_1", tmp_path)
    assert "and2_1" not in library.read_text()
    with pytest.raises(NoTwoInputGate):
        map_design(DESIGN, tmp_path, library)


# the caller's terminal

@pytest.mark.parametrize("term", [None, "dumb", "xterm"])
def test_mapping_ends_whatever_the_terminal(tmp_path, monkeypatch, term):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    mapping = map_design(DESIGN, tmp_path)
    assert warnings(mapping.log) == [] and mapping.area > 0


def test_a_long_temporary_folder_hangs_abc_without_a_terminal(tmp_path, monkeypatch):
    # the hang that short_temporary_folder avoids, caught by the watchdog
    long = tmp_path / ("x" * 40)
    long.mkdir()
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setattr(sys.modules[__name__], "short_temporary_folder", lambda: Path(tempfile.mkdtemp(dir=long)))
    monkeypatch.setattr(sys.modules[__name__], "WATCHDOG_SECONDS", 10)
    with pytest.raises(YosysError, match="killed as hung"):
        map_design(DESIGN, tmp_path)


def test_the_watchdog_ends_a_stuck_yosys(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "WATCHDOG_SECONDS", 2)
    with pytest.raises(YosysError, match="killed as hung"):
        run_yosys(["! sleep 60"], tmp_path, "stuck")


def test_the_temporary_folder_is_short():
    folder = short_temporary_folder()
    try:
        assert len(str(folder)) <= TMPDIR_LENGTH and folder.is_dir()
    finally:
        shutil.rmtree(folder)
