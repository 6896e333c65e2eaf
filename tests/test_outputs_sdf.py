"""NET.sdf, and what sdf-timing and OpenSTA make of it."""

import math
from dataclasses import replace
from pathlib import Path

import pytest
from sdf_timing import sdfparse

from dacrel.cells.liberty import kit_cell_name
from dacrel.geometry.record import load_record
from dacrel.outputs.nets import read_nets
from dacrel.outputs.sdf import EdgeTiming, SdfError, VictimTiming, sdf_text, triple_text, triples, write_sdf
from dacrel.outputs.spef import write_spef
from dacrel.outputs.sta import run_sta_paths
from dacrel.outputs.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "outputs"
NET_LIST = CASES / "nets.csv"
RECORD = ROOT / "layouts" / "rc_record.csv"
LIBERTY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
NAME = "inv_4_m1_1mm"
CELL = kit_cell_name("inv_4")
SECTIONS = 16
SLEW_PS = 100.0
PS = 1e-12

# (driver, wire, receiver) of the least-path deck, the greatest-path deck and the quiet deck, by wire edge.
# The least deck holds the larger receiver part on the rise and the larger driver and receiver parts on the
# fall, so those min slots exceed their max slots: every slot takes its part from one whole deck.
LEAST = {"rise": (90 * PS, -20 * PS, 95 * PS), "fall": (170 * PS, 150 * PS, 70 * PS)}
GREATEST = {"rise": (120 * PS, 60 * PS, 80 * PS), "fall": (160 * PS, 200 * PS, 65 * PS)}
QUIET = {"rise": (105 * PS, 20 * PS, 88 * PS), "fall": (165 * PS, 175 * PS, 68 * PS)}

# (min, typ, max) in ps by (part, wire edge), worked by hand from the decks above: paths of 165 and 260 ps on
# the rise, 390 and 425 ps on the fall
EXPECTED_PS = {("driver", "rise"): (90, 105, 120), ("wire", "rise"): (-20, 20, 60), ("receiver", "rise"): (95, 88, 80),
               ("driver", "fall"): (170, 165, 160), ("wire", "fall"): (150, 175, 200),
               ("receiver", "fall"): (70, 68, 65)}


def timing(order=(LEAST, GREATEST), filled=("rise", "fall"), **changes):
    found = VictimTiming(NAME, CELL, CELL, "driver2", "receiver2", ("A", "Y"), ("A", "Y"), True,
                         {edge: EdgeTiming(tuple(deck[edge] for deck in order), QUIET[edge]) if edge in filled
                          else None for edge in ("rise", "fall")})
    return replace(found, **changes)


def iopath_line(text, instance):
    lines = text.splitlines()
    at = lines.index(f"    (INSTANCE {instance})")
    return lines[at + 3].strip()


def interconnect_line(text):
    return next(line.strip() for line in text.splitlines() if "INTERCONNECT" in line)


def read_back(text):
    """{(kind, instance): (rise slot, fall slot)} of every delay sdf-timing finds, each slot (min, typ, max) in
    ps or None where the slot is empty."""
    found = {}
    for instances in sdfparse.parse(text).get("cells", {}).values():
        for instance, entries in instances.items():
            for entry in entries.values():
                slots = []
                for slot in ("fast", "slow"):
                    values = entry["delay_paths"][slot]
                    slots.append(None if values["min"] is None else (values["min"], values["avg"], values["max"]))
                found[(entry["type"], instance)] = tuple(slots)
    return found


# triples

def test_deck_order_changes_nothing_and_each_slot_takes_one_whole_deck():
    forward, backward = timing(), timing(order=(GREATEST, LEAST))
    assert sdf_text(forward) == sdf_text(backward) == (CASES / "sdf" / f"{NAME}.sdf").read_text()

    found = triples(forward)
    assert set(found) == set(EXPECTED_PS)
    for key, expected in EXPECTED_PS.items():
        assert found[key] == pytest.approx(tuple(value * PS for value in expected), rel=1e-12)
        assert triples(backward)[key] == found[key]


def test_a_negative_min_is_written_and_read_back():
    text = sdf_text(timing())
    assert interconnect_line(text).startswith("(INTERCONNECT driver2/Y receiver2/A (-20.000:20.000:60.000)")
    assert read_back(text)[("interconnect", None)][0] == (-20.0, 20.0, 60.0)


def test_values_below_the_last_decimal_write_zero():
    assert triple_text((1e-16, 1e-16, 1e-16)) == "(0.000:0.000:0.000)"
    assert triple_text((0.4e-15, 12.3456e-12, 99.9996e-12)) == "(0.000:12.346:100.000)"
    assert triple_text(None) == "()"


# slots

def test_the_receiver_slots_follow_its_sense():
    inverting = iopath_line(sdf_text(timing()), "receiver2")
    assert inverting == "(IOPATH A Y (70.000:68.000:65.000) (95.000:88.000:80.000))"
    buffering = iopath_line(sdf_text(timing(inverting=False)), "receiver2")
    assert buffering == "(IOPATH A Y (95.000:88.000:80.000) (70.000:68.000:65.000))"

    # the driver and the wire carry the wire's own edge whatever the receiver does
    for sense in (True, False):
        text = sdf_text(timing(inverting=sense))
        assert iopath_line(text, "driver2") == "(IOPATH A Y (90.000:105.000:120.000) (170.000:165.000:160.000))"
        assert interconnect_line(text).endswith("(-20.000:20.000:60.000) (150.000:175.000:200.000))")


def test_an_edge_without_values_writes_empty_slots():
    text = sdf_text(timing(filled=("rise",)))
    assert interconnect_line(text) == "(INTERCONNECT driver2/Y receiver2/A (-20.000:20.000:60.000) ())"
    assert iopath_line(text, "driver2") == "(IOPATH A Y (90.000:105.000:120.000) ())"
    assert iopath_line(text, "receiver2") == "(IOPATH A Y () (95.000:88.000:80.000))"


def test_a_net_without_any_edge_has_no_sdf(tmp_path):
    with pytest.raises(SdfError, match="no edge has values"):
        sdf_text(timing(filled=()))
    with pytest.raises(SdfError, match="no edge has values"):
        write_sdf(timing(filled=()), tmp_path / f"{NAME}.sdf")
    assert not (tmp_path / f"{NAME}.sdf").exists()


# sdf-timing

@pytest.mark.parametrize("filled", [("rise", "fall"), ("rise",), ("fall",)])
def test_sdf_timing_reads_back_what_was_written(filled):
    def slots(part, *wire_edges):
        return tuple(EXPECTED_PS[(part, edge)] if edge in filled else None for edge in wire_edges)

    text = sdf_text(timing(filled=filled))
    assert sdfparse.parse(text)["header"]["timescale"] == "1ps"
    expected = {("interconnect", None): slots("wire", "rise", "fall"),
                ("iopath", "driver2"): slots("driver", "rise", "fall"),
                ("iopath", "receiver2"): slots("receiver", "fall", "rise")}
    assert read_back(text) == expected


# faults

@pytest.mark.parametrize("changes, message", [
    ({"edges": {"rise": EdgeTiming((LEAST["rise"],), QUIET["rise"])}}, "must map rise and fall"),
    ({"edges": {"rise": EdgeTiming((LEAST["rise"][:2],), QUIET["rise"]), "fall": None}}, "needs its driver"),
    ({"edges": {"rise": None, "fall": EdgeTiming((LEAST["fall"],), QUIET["fall"][:2])}}, "needs its driver"),
    ({"edges": {"rise": EdgeTiming(((math.nan, 0.0, 0.0),), QUIET["rise"]), "fall": None}}, "driver part"),
    ({"edges": {"rise": EdgeTiming((LEAST["rise"],), (0.0, "20e-12", 0.0)), "fall": None}}, "wire part"),
    ({"edges": {"rise": EdgeTiming((), QUIET["rise"]), "fall": None}}, "no extreme deck"),
    ({"edges": {"rise": QUIET["rise"], "fall": None}}, "not an EdgeTiming"),
    ({"receiver": "receiver 2"}, "receiver instance"),
    ({"driver_cell": ""}, "driver cell"),
])
def test_missing_or_garbled_timing_fails(changes, message, tmp_path):
    broken = timing(**changes)
    with pytest.raises(SdfError, match=message):
        sdf_text(broken)
    with pytest.raises(SdfError, match=message):
        write_sdf(broken, tmp_path / "broken" / f"{NAME}.sdf")
    assert not (tmp_path / "broken").exists()


# OpenSTA

@pytest.fixture(scope="module")
def design(tmp_path_factory):
    net = {net.name: net for net in read_nets(NET_LIST, load_record(RECORD))}[NAME]
    folder = tmp_path_factory.mktemp("sdf")
    verilog = write_verilog(net, (), folder / f"{NAME}.v")
    spefs = {factor: write_spef(net, SECTIONS, folder / f"{NAME}_x{factor}.spef", factor) for factor in (0, 2)}
    return folder, verilog, spefs


def sta(design, sdf=None):
    folder, verilog, spefs = design
    return run_sta_paths(LIBERTY, verilog, None, NAME, folder, SLEW_PS, min_spef=spefs[0], max_spef=spefs[2],
                         sdf=sdf)


def test_opensta_takes_min_and_max_from_the_slots(design):
    """inv_4 inverts, so a2 rising makes the wire fall and y2 rise: the y2 rise path is the sum of the wire's
    fall parts, and the y2 fall path that of its rise parts."""
    sdf = write_sdf(timing(), design[0] / f"{NAME}.sdf")
    delays = sta(design, sdf).delays_s
    for output_edge, wire_edge in (("rise", "fall"), ("fall", "rise")):
        parts = [EXPECTED_PS[(part, wire_edge)] for part in ("driver", "wire", "receiver")]
        low, high = delays[(2, output_edge)]
        assert low == pytest.approx(sum(triple[0] for triple in parts) * PS, abs=1e-12)
        assert high == pytest.approx(sum(triple[2] for triple in parts) * PS, abs=1e-12)


def test_opensta_keeps_its_own_delays_behind_empty_slots(design):
    sdf = write_sdf(timing(filled=("rise",)), design[0] / f"{NAME}_rise.sdf")
    annotated, own = sta(design, sdf).delays_s, sta(design).delays_s
    assert annotated[(2, "fall")] == pytest.approx(((90 - 20 + 95) * PS, (120 + 60 + 80) * PS), abs=1e-12)
    assert annotated[(2, "rise")] == own[(2, "rise")]
    assert own[(2, "fall")] != annotated[(2, "fall")]
