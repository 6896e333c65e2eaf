import dataclasses
import shutil
from pathlib import Path

import pytest

from dacrel.geometry import checks, extract, magic, table, tech
from dacrel.geometry.extract import ExtractionError, parse_ext
from dacrel.geometry.record import Geometry, RecordError, load_record, write_record

ROOT = Path(__file__).resolve().parents[1]
LAYOUTS = ROOT / "layouts"
RECORD = LAYOUTS / "rc_record.csv"
CASES = ROOT / "tests" / "cases" / "geometry"


def sample(**changes):
    fields = dict(geometry="met1_s0p14", layer="met1", width_um=0.14, spacing_um=0.14,
                  r_ohm_per_um=(0.9, 0.9, 0.9), c_ground_ff_per_um=(0.046, 0.0073, 0.045),
                  c12_ff_per_um=0.113, c23_ff_per_um=0.111, c13_ff_per_um=0.0)
    fields.update(changes)
    return Geometry(**fields)


# tech file

def test_sheet_resistance_and_height_come_from_tech_file():
    assert tech.sheet_resistance_ohm("met1") == pytest.approx(0.125)
    assert tech.sheet_resistance_ohm("met1", variant="hrhc") == pytest.approx(0.145)
    assert tech.layer_height_um("met1") == pytest.approx((1.3761, 0.36))


def test_tech_errors(tmp_path, monkeypatch):
    with pytest.raises(tech.TechError, match="nokit is not a type"):
        tech.sheet_resistance_ohm("nokit")
    with pytest.raises(tech.TechError, match="has no variant"):
        tech.sheet_resistance_ohm("met1", variant="nokit")
    with pytest.raises(tech.TechError, match="cannot read"):
        tech.sheet_resistance_ohm("met1", path=tmp_path / "missing.tech")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="no sky130A kit"):
        tech.tech_path()


# resistance against sheet resistance

def test_committed_resistance_agrees_with_sheet_resistance():
    geometries = load_record(RECORD)
    assert len(geometries) == len(table.GEOMETRIES)
    for geometry in geometries.values():
        sheet = tech.sheet_resistance_ohm(geometry.layer)
        error = checks.resistance_error_pct(geometry, sheet)
        assert checks.resistance_agrees(geometry, sheet), f"{geometry.geometry}: r off by {error:.2f}%"


def test_resistance_check_limits():
    exact = 0.125 / 0.14
    for percent, agrees in ((1.9, True), (2.1, False), (-1.9, True), (-2.1, False)):
        geometry = sample(r_ohm_per_um=(exact, exact * (1 + percent / 100), exact))
        assert checks.resistance_error_pct(geometry, 0.125) == pytest.approx(percent)
        assert checks.resistance_agrees(geometry, 0.125) is agrees


def test_resistance_check_takes_worst_line_in_either_order():
    exact = 0.125 / 0.14
    low, high = exact * 0.995, exact * 1.021
    for r in ((high, exact, low), (low, exact, high)):
        assert checks.resistance_error_pct(sample(r_ohm_per_um=r), 0.125) == pytest.approx(2.1)
    for r in ((exact * 0.979, exact, exact * 1.005), (exact * 1.005, exact, exact * 0.979)):
        assert checks.resistance_error_pct(sample(r_ohm_per_um=r), 0.125) == pytest.approx(-2.1)


# outer ground term against a hand estimate

def outer_ground_estimate_ff_per_um(width, height, thickness):
    # Sakurai and Tamaru's line over a plane, C/eps = 1.15 W/H + 2.80 (T/H)^0.222,
    # with half the fringe term because the neighbour shields one side. The
    # dielectric is taken as silicon dioxide (relative permittivity 3.9).
    permittivity = 3.9 * 8.854e-3
    return permittivity * (1.15 * width / height + 0.5 * 2.80 * (thickness / height) ** 0.222)


@pytest.mark.parametrize("name, hand", [
    ("met1_s0p14", 0.040), ("met1_s0p42", 0.040), ("met2_s0p14", 0.036), ("met2_s0p42", 0.036),
])
def test_outer_ground_term_matches_hand_estimate(name, hand):
    geometry = load_record(RECORD)[name]
    height, thickness = tech.layer_height_um(geometry.layer)
    estimate = outer_ground_estimate_ff_per_um(geometry.width_um, height, thickness)
    assert estimate == pytest.approx(hand, abs=0.001)

    for line in (0, 2):
        assert checks.within_factor(geometry.c_ground_ff_per_um[line], estimate)

    # ground plus coupling, as the double-counting run gave, must not pass
    assert not checks.within_factor(geometry.c_ground_ff_per_um[0] + geometry.c12_ff_per_um, estimate)


@pytest.mark.parametrize("name", ["met1_s0p14", "met2_s0p14"])
def test_minimum_pitch_coupling_against_facing_sidewalls(name):
    # facing sidewalls as a parallel plate, eps T / S; the fringe only adds to it
    geometry = load_record(RECORD)[name]
    _, thickness = tech.layer_height_um(geometry.layer)
    plate = 3.9 * 8.854e-3 * thickness / geometry.spacing_um
    assert plate == pytest.approx(0.0888, abs=0.001)
    for coupling in (geometry.c12_ff_per_um, geometry.c23_ff_per_um):
        assert plate < coupling < 1.5 * plate


def test_factor_check_limits():
    assert checks.within_factor(0.04 * 1.99, 0.04)
    assert not checks.within_factor(0.04 * 2.01, 0.04)
    assert checks.within_factor(0.04 / 1.99, 0.04)
    assert not checks.within_factor(0.04 / 2.01, 0.04)
    with pytest.raises(ValueError):
        checks.within_factor(0.04, 0.0)


# drawn layouts against the kit's design rules

def drc_counts(layout_dir, layouts, run_dir):
    run_dir = magic.clear(run_dir, layouts, (".mag",))
    for layout in layouts:
        shutil.copyfile(Path(layout_dir) / f"{layout.name}.mag", run_dir / f"{layout.name}.mag")
    output = magic.run_magic(CASES / "drc_count.tcl", run_dir, layouts)
    counts = {}
    for line in output.splitlines():
        if line.startswith("drc_count "):
            _, name, count = line.split()
            counts[name] = int(count)
    assert sorted(counts) == sorted(layout.name for layout in layouts)
    return counts


def test_committed_layouts_pass_full_drc(tmp_path):
    # met1.1, met1.2, met2.1 and met2.2 are all 0.14 um in the kit's drc(full) style
    counts = drc_counts(LAYOUTS, table.layouts(), tmp_path)
    assert counts == {layout.name: 0 for layout in table.layouts()}


def test_narrow_met2_line_fails_drc(tmp_path):
    layout = table.Layout("met2", 0.14, 0.14, 100)
    counts = drc_counts(CASES / "narrow_met2", [layout], tmp_path)
    assert counts[layout.name] > 0


# .ext parsing

def test_parse_ext_reads_magic_output():
    layout = parse_ext(CASES / "met1_s0p14_l100.ext")
    assert layout.resistance_ohm == (89, 89, 89)
    assert layout.ground_ff == pytest.approx((4.61539, 0.744491, 4.61539))
    assert layout.coupling_ff == pytest.approx({(1, 2): 11.2821, (2, 3): 11.2821, (1, 3): 0.0})


@pytest.mark.parametrize("case, message", [
    ("no_victim_node.ext", "no node line for label line2_a"),
    ("bad_number.ext", "'4615.3x9' is not a number"),
    ("truncated.ext", "is not a line we read"),
    ("broken_line.ext", "two ends of line 1 are on different nodes"),
    ("no_coupling.ext", "no coupling between lines 1 and 2"),
    ("wrong_style.ext", r"style ngspice\(si\), not ngspice\(\)"),
    ("missing.ext", "cannot read extraction"),
])
def test_parse_ext_refuses_bad_files(case, message):
    with pytest.raises(ExtractionError, match=message):
        parse_ext(CASES / case)


def test_per_unit_length_takes_difference_of_lengths():
    short_layout, long_layout = table.layouts()[:2]
    short = extract.ExtractedLayout((89, 90, 91), (4.6, 0.7, 4.5), {(1, 2): 11.0, (2, 3): 12.0, (1, 3): 0.0})
    long = extract.ExtractedLayout((179, 181, 183), (9.2, 1.5, 9.0), {(1, 2): 22.0, (2, 3): 24.5, (1, 3): 0.1})
    geometry = extract.per_unit_length(short_layout, short, long_layout, long)
    assert geometry.r_ohm_per_um == pytest.approx((0.90, 0.91, 0.92))
    assert geometry.c_ground_ff_per_um == pytest.approx((0.046, 0.008, 0.045))
    assert (geometry.c12_ff_per_um, geometry.c23_ff_per_um, geometry.c13_ff_per_um) == \
        pytest.approx((0.110, 0.125, 0.001))

    shrinking = dataclasses.replace(long, ground_ff=(9.2, 0.6, 9.0))
    with pytest.raises(ExtractionError, match="zero or less"):
        extract.per_unit_length(short_layout, short, long_layout, shrinking)


# extraction runs

def test_extraction_of_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="met1_s0p14_l100.mag is missing"):
        extract.extract(layout_dir=tmp_path, run_dir=tmp_path / "run", out=tmp_path / "record.csv")
    assert not (tmp_path / "record.csv").exists()


def test_extraction_of_broken_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="two ends of line 2 are on different nodes"):
        extract.extract(layout_dir=CASES / "broken_layout", run_dir=tmp_path / "run",
                        out=tmp_path / "record.csv", layouts=table.layouts()[:2])
    assert not (tmp_path / "record.csv").exists()


def test_extraction_fails_when_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "SCRIPTS", CASES / "magic_fails")
    with pytest.raises(ExtractionError, match="magic exited with 2.*stopped on purpose"):
        extract.extract(layout_dir=LAYOUTS, run_dir=tmp_path / "run", out=tmp_path / "record.csv")


def test_extraction_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="magic is not on PATH"):
        extract.extract(layout_dir=LAYOUTS, run_dir=tmp_path / "run", out=tmp_path / "record.csv")


# record file

def test_record_round_trip(tmp_path):
    geometries = [sample(), sample(geometry="met1_s0p42", spacing_um=0.42, c13_ff_per_um=0.002)]
    path = write_record(geometries, tmp_path / "rc_record.csv")
    loaded = load_record(path)
    assert list(loaded) == ["met1_s0p14", "met1_s0p42"]
    assert loaded["met1_s0p42"] == geometries[1]


def test_victim_grounded_capacitance_uses_middle_line():
    geometry = sample(c_ground_ff_per_um=(1.0, 2.0, 4.0), c12_ff_per_um=10.0, c23_ff_per_um=20.0,
                      c13_ff_per_um=100.0)
    assert geometry.victim_grounded_ff_per_um == pytest.approx(32.0)


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "cannot read the RC record"),
    ("record_no_comment.csv", "does not begin with the generator's comment"),
    ("record_missing_column.csv", r"missing \['c13_ff_per_um'\]"),
    ("record_not_number.csv", "c2g_ff_per_um is not a number"),
    ("record_negative.csv", "c12_ff_per_um must be a finite value of zero or more"),
    ("record_short_row.csv", "line 4 has 12 fields"),
])
def test_record_refuses_bad_files(case, message):
    with pytest.raises(RecordError, match=message):
        load_record(CASES / case)
