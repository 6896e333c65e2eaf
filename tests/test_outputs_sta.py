import math
from pathlib import Path

import pytest

from dacrel.cells.tables import read_cells
from dacrel.geometry.record import load_record
from dacrel.outputs.nets import read_nets
from dacrel.outputs.spef import spef_text, write_spef
from dacrel.outputs.sta import StaError, parse_report, run_sta_paths
from dacrel.outputs.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
NET_LIST = ROOT / "tests" / "cases" / "outputs" / "nets.csv"
RECORD = ROOT / "layouts" / "rc_record.csv"
LIBERTY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
NAME = "inv_4_m1_1mm"
SECTIONS = 16
SLEW_PS = 100.0
FF = 1e-15


@pytest.fixture(scope="module")
def net():
    return {net.name: net for net in read_nets(NET_LIST, load_record(RECORD))}[NAME]


@pytest.fixture(scope="module")
def written(net, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    verilog = write_verilog(net, (), folder / f"{NAME}.v")
    spefs = {factor: write_spef(net, SECTIONS, folder / f"{NAME}_x{factor}.spef", factor) for factor in (0, 1, 2)}
    return folder, verilog, spefs


@pytest.fixture(scope="module")
def paths(written):
    folder, verilog, spefs = written
    found = {factor: run_sta_paths(LIBERTY, verilog, spef, NAME, folder, SLEW_PS) for factor, spef in spefs.items()}
    found["x0:x2"] = run_sta_paths(LIBERTY, verilog, None, NAME, folder, SLEW_PS, min_spef=spefs[0],
                                   max_spef=spefs[2])
    return found


def test_every_driver_has_a_min_and_a_max_path_on_each_spef(paths):
    for run in paths.values():
        assert set(run.delays_s) == {(k, edge) for k in (1, 2, 3) for edge in ("rise", "fall")}
        for low, high in run.delays_s.values():
            assert math.isfinite(low) and 0 < low <= high < 10e-9


def test_doubled_coupling_is_slower_than_none_on_the_victim(paths):
    """inv_4_m1_1mm, 100 ps inputs: the victim's max path with NET_x2.spef against NET_x0.spef, each edge, and
    the -min x0 / -max x2 run against the two single-file runs."""
    for edge in ("rise", "fall"):
        assert paths[2].delays_s[(2, edge)][1] > paths[1].delays_s[(2, edge)][1] > paths[0].delays_s[(2, edge)][1]
        for k in (1, 2, 3):
            low, high = paths["x0:x2"].delays_s[(k, edge)]
            assert low == paths[0].delays_s[(k, edge)][0]
            assert high == paths[2].delays_s[(k, edge)][1]
    # one file gives one figure per edge
    for low, high in paths[1].delays_s.values():
        assert low == high


def test_net_capacitance_by_hand(net, tmp_path):
    """OpenSTA's report_net of the victim on inv_4_m1_1mm at one section: the wire capacitance against the
    record's c2g, c12 and c23 times 1000 um and the pi's 150 + 150 fF, at coupling x0, x1 and x2, and the total
    less the wire against inv_4 A's pin capacitance in our Liberty."""
    verilog = write_verilog(net, (), tmp_path / "one.v")
    pin_f = read_cells(LIBERTY, ["inv_4"])["inv_4"].capacitances["A"]
    expected_ff = {0: 0.00733129 * 1000 + 300, 1: (0.00733129 + 2 * 0.11282) * 1000 + 300,
                   2: (0.00733129 + 4 * 0.11282) * 1000 + 300}
    for factor, wire_ff in expected_ff.items():
        spef = write_spef(net, 1, tmp_path / f"one_x{factor}.spef", factor)
        run = run_sta_paths(LIBERTY, verilog, spef, NAME, tmp_path, SLEW_PS)
        low, high = run.wire_capacitance_f[2]
        assert low == high == pytest.approx(wire_ff * FF, rel=1e-5)
        total = run.total_capacitance_f[2]
        assert total[0] - low == pytest.approx(min(pin_f), abs=0.01 * FF)
        assert total[1] - high == pytest.approx(max(pin_f), abs=0.01 * FF)


# faults

def test_a_spef_naming_an_unknown_net_fails(written):
    folder, verilog, spefs = written
    text = spefs[1].read_text()
    assert text.count("*D_NET *3 ") == 1
    renamed = folder / "renamed.spef"
    renamed.write_text(text.replace("*D_NET *3 ", "*D_NET line9 "))
    with pytest.raises(StaError, match=r"Warning .*net line9 not found"):
        run_sta_paths(LIBERTY, verilog, renamed, NAME, folder, SLEW_PS)


def test_a_missing_liberty_or_verilog_fails(written, tmp_path):
    folder, verilog, spefs = written
    with pytest.raises(StaError, match=r"Error: cannot read file .*absent\.lib"):
        run_sta_paths(tmp_path / "absent.lib", verilog, spefs[1], NAME, folder, SLEW_PS)
    with pytest.raises(StaError, match=r"Error: cannot read file .*absent\.v"):
        run_sta_paths(LIBERTY, tmp_path / "absent.v", spefs[1], NAME, folder, SLEW_PS)


def test_a_wrong_top_or_bad_arguments_fail(written, net):
    folder, verilog, spefs = written
    with pytest.raises(StaError, match="(?i)error"):
        run_sta_paths(LIBERTY, verilog, spefs[1], "nokit_net", folder, SLEW_PS)
    with pytest.raises(ValueError, match="not both"):
        run_sta_paths(LIBERTY, verilog, spefs[1], NAME, folder, SLEW_PS, min_spef=spefs[0], max_spef=spefs[2])
    with pytest.raises(ValueError, match="both min_spef and max_spef"):
        run_sta_paths(LIBERTY, verilog, None, NAME, folder, SLEW_PS, min_spef=spefs[0])
    with pytest.raises(ValueError, match="input_slew_ps"):
        run_sta_paths(LIBERTY, verilog, spefs[1], NAME, folder, 0.0)
    assert spef_text(net, SECTIONS, 1) == spefs[1].read_text()


def test_a_missing_sta_fails(written, monkeypatch, tmp_path):
    folder, verilog, spefs = written
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="no sta on PATH"):
        run_sta_paths(LIBERTY, verilog, spefs[1], NAME, folder, SLEW_PS)


def net_report(k, wire="0.532971"):
    return [f"dacrel net line{k} begin", f"Net line{k}", " Pin capacitance: 0.008227-0.008230",
            f" Wire capacitance: {wire}", " Total capacitance: 0.541198-0.541201", f"dacrel net line{k} end"]


def path_report(k, edge, kinds=("min", "max"), mark=None):
    mark = mark or {"rise": "^", "fall": "v"}[edge]
    lines = [f"dacrel path {k} {edge} begin"]
    for kind in kinds:
        lines += [f"Startpoint: a{k} (input port)", f"Endpoint: y{k} (output port)", "Path Group: unconstrained",
                  f"Path Type: {kind}", "", "      Cap      Slew     Delay      Time   Description", "-" * 40,
                  "   0.000000    0.000000 v input external delay",
                  f"   0.008200    0.100000    0.000000    0.000000 {mark} a{k} (in)",
                  f"               0.100000    0.821456    0.821456 {mark} y{k} (out)", "               0.821456   data arrival time",
                  "(Path is unconstrained)", ""]
    return lines + [f"dacrel path {k} {edge} end"]


def report(changes=None):
    changes = changes or {}
    lines = []
    for k in (1, 2, 3):
        lines += changes.get(("net", k), net_report(k))
    for k in (1, 2, 3):
        for edge in ("rise", "fall"):
            lines += changes.get((k, edge), path_report(k, edge))
    return "\n".join(lines) + "\n"


def test_a_report_that_cannot_be_parsed_fails():
    parsed = parse_report(report())
    assert parsed.delays_s[(2, "fall")] == (0.821456e-9, 0.821456e-9)
    assert parsed.wire_capacitance_f[2] == (0.532971e-12, 0.532971e-12)
    faults = {"unparsed line": report({("net", 2): net_report(2, wire="0.53 pF")}),
              "holds \\['max'\\] paths": report({(2, "rise"): path_report(2, "rise", kinds=("max",))}),
              "ends at v y1": report({(1, "rise"): path_report(1, "rise", mark="v")}),
              "no path a3 to y3": report({(3, "fall"): ["dacrel path 3 fall begin", "No paths found.",
                                                         "dacrel path 3 fall end"]}),
              "lacks the reports": report({(3, "fall"): []}),
              "outside sta's reports": "Startpoint: a1 (input port)\n" + report()}
    for message, text in faults.items():
        with pytest.raises(StaError, match=message):
            parse_report(text)
