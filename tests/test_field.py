import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dacrel.geometry import checks, field, tech
from dacrel.geometry.field import CrossSection, FieldError
from dacrel.geometry.record import load_record

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "layouts" / "rc_record.csv"
CASES = ROOT / "tests" / "cases" / "geometry"
NAMES = sorted(load_record(RECORD))


@pytest.fixture(scope="module")
def record():
    return load_record(RECORD)


@pytest.fixture(scope="module")
def settled(record):
    return {name: field.settled_matrix(field.cross_section(geometry)) for name, geometry in record.items()}


def maxwell(ground, c12, c23, c13):
    """Maxwell matrix of three lines from their ground and coupling terms."""
    return np.array([
        [ground[0] + c12 + c13, -c12, -c13],
        [-c12, ground[1] + c12 + c23, -c23],
        [-c13, -c23, ground[2] + c13 + c23],
    ])


# permittivity from the tech file

def test_permittivity_derived_by_hand_for_met1():
    # 25.78 aF/um^2 times 1.3761 um over 8.8541878 aF/um
    assert tech.area_cap_af_per_um2("met1") == pytest.approx(25.78)
    assert field.relative_permittivity("met1") == pytest.approx(4.0067, abs=1e-4)
    assert field.relative_permittivity("met2") == pytest.approx(17.5 * 2.0061 / 8.8541878, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("missing.tech", "cannot read technology file"),
    ("areacap_not_number.tech", "defaultareacap value '25.7x8' in .* is not a number"),
    ("areacap_shielded.tech", "not of the form 'types plane value'"),
    ("areacap_missing.tech", "found 0"),
])
def test_permittivity_from_bad_tech_file_fails(case, message):
    with pytest.raises(tech.TechError, match=message):
        field.relative_permittivity("met1", CASES / case)


def test_unknown_layer_and_missing_kit_fail(record, tmp_path, monkeypatch):
    with pytest.raises(tech.TechError, match="nokit is not a type"):
        field.relative_permittivity("nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="no sky130A kit"):
        field.cross_section(record["met1_s0p14"])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.TechError, match="PDK_ROOT is not set"):
        field.cross_section(record["met1_s0p14"])


# cross-section and grid

def test_cross_section_takes_tech_heights(record):
    section = field.cross_section(record["met2_s0p42"])
    assert (section.height_um, section.thickness_um) == pytest.approx((2.0061, 0.36))
    edges = [value for edge in section.edges_um() for value in edge]
    assert edges == pytest.approx([0.0, 0.14, 0.56, 0.70, 1.12, 1.26])


@pytest.mark.parametrize("changes", [
    dict(spacings_um=(0.14,)),
    dict(widths_um=()),
    dict(widths_um=(0.14, 0.0, 0.14)),
    dict(height_um=-1.0),
    dict(relative_permittivity=float("nan")),
    dict(box_margin_um=0.0),
])
def test_bad_cross_section_fails(changes):
    fields = dict(widths_um=(0.14,) * 3, spacings_um=(0.14,) * 2, height_um=1.0, thickness_um=0.3,
                  relative_permittivity=4.0)
    fields.update(changes)
    with pytest.raises(FieldError):
        CrossSection(**fields)


def test_graded_axis_keeps_breaks_and_grows_steps():
    breaks = [-40.0, 0.0, 0.14, 0.28, 0.42, 40.42]
    axis = field.graded_axis(breaks, 0.01, {-40.0, 40.42}, growth=1.2, largest=2.0)
    steps = np.diff(axis)
    assert all(np.any(np.isclose(axis, value, rtol=0, atol=1e-12)) for value in breaks)
    assert steps.min() > 0 and steps.max() <= 2.0 + 1e-9
    # the first cell off a break grows within itself, so it may reach fine times growth
    assert steps[np.searchsorted(axis, 0.0)] <= 0.01 * 1.2
    assert (steps[1:] / steps[:-1]).max() < 1.25 and (steps[:-1] / steps[1:]).max() < 1.25


def test_negative_refinement_fails():
    section = CrossSection((0.14,), (), 1.0, 0.3, 4.0)
    with pytest.raises(FieldError, match="refinement -1"):
        field.maxwell_matrix(section, -1)


# wide plate against eps w / h

def test_wide_plate_difference_matches_parallel_plate():
    # two plate widths share their fringe, so the difference is plate capacitance alone
    permittivity = 4.0
    height = 0.2
    values = {}
    for width in (20.0, 40.0):
        section = CrossSection((width,), (), height, 0.2, permittivity, box_margin_um=100.0)
        values[width], _ = field.settled_matrix(section)
    plate = permittivity * field.EPSILON0_FF_PER_UM * 20.0 / height
    difference = values[40.0][0, 0] - values[20.0][0, 0]
    assert difference == pytest.approx(plate, rel=0.02)


# Maxwell matrix form

@pytest.mark.parametrize("name", NAMES)
def test_drawn_geometries_give_maxwell_matrices(settled, name):
    matrix, _ = settled[name]
    field.check_maxwell(matrix)
    assert np.abs(matrix - matrix.T).max() <= 1e-9 * matrix.max()
    assert np.all(matrix[~np.eye(3, dtype=bool)] < 0)
    assert np.all(matrix.sum(axis=1) > 0)


def test_maxwell_check_limits():
    good = maxwell((0.04, 0.02, 0.04), 0.13, 0.13, 0.013)
    field.check_maxwell(good)
    scale = good.max()

    for step, passes in ((0.99e-9, True), (1.01e-9, False)):
        skewed = good.copy()
        skewed[0, 1] += step * scale
        if passes:
            field.check_maxwell(skewed)
        else:
            with pytest.raises(FieldError, match="not symmetric"):
                field.check_maxwell(skewed)

    field.check_maxwell(maxwell((0.04, 0.02, 0.04), 0.13, 0.13, 1e-12))
    with pytest.raises(FieldError, match="off-diagonal"):
        field.check_maxwell(maxwell((0.04, 0.02, 0.04), 0.13, 0.13, 0.0))
    field.check_maxwell(maxwell((0.04, 1e-12, 0.04), 0.13, 0.13, 0.013))
    with pytest.raises(FieldError, match="row sum"):
        field.check_maxwell(maxwell((0.04, -1e-12, 0.04), 0.13, 0.13, 0.013))
    with pytest.raises(FieldError, match="square and finite"):
        field.check_maxwell(good[:2])


# second opinion on Magic

@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("pair", [(1, 2), (2, 3)])
def test_field_coupling_within_factor_of_magic(record, settled, name, pair):
    _, coupling = field.terms(settled[name][0])
    geometry = record[name]
    magic = geometry.c12_ff_per_um if pair == (1, 2) else geometry.c23_ff_per_um
    assert checks.within_factor(coupling[pair], magic, checks.FIELD_FACTOR), \
        f"{name} c{pair[0]}{pair[1]}: field {coupling[pair]:.5f} against Magic {magic:.5f} fF/um"


# The middle line misses by 1.78 to 3.15 times on every geometry. The case
# stays in as the listed miss miss:field_middle_ground in signoff/pending.
MIDDLE_MISS = pytest.mark.xfail(strict=True, reason="listed miss miss:field_middle_ground")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("line", [1, pytest.param(2, marks=MIDDLE_MISS), 3])
def test_field_ground_within_factor_of_magic(record, settled, name, line):
    ground, _ = field.terms(settled[name][0])
    magic = record[name].c_ground_ff_per_um[line - 1]
    assert checks.within_factor(ground[line - 1], magic, checks.FIELD_FACTOR), \
        f"{name} c{line}g: field {ground[line - 1]:.5f} against Magic {magic:.5f} fF/um"


# Magic counts sidewall coupling to the nearest facing edge only, so the
# record's c13 is zero. Listed as miss:record_c13 in signoff/pending.
@pytest.mark.xfail(strict=True, reason="listed miss miss:record_c13")
@pytest.mark.parametrize("name", NAMES)
def test_record_c13_within_factor_of_the_field(record, settled, name):
    _, coupling = field.terms(settled[name][0])
    assert checks.within_factor(record[name].c13_ff_per_um, coupling[(1, 3)], checks.FIELD_FACTOR), \
        f"{name} c13: Magic {record[name].c13_ff_per_um:.5f} against field {coupling[(1, 3)]:.5f} fF/um"


def test_field_factor_limits():
    assert checks.within_factor(0.1 * 1.49, 0.1, checks.FIELD_FACTOR)
    assert not checks.within_factor(0.1 * 1.51, 0.1, checks.FIELD_FACTOR)
    assert checks.within_factor(0.1 / 1.49, 0.1, checks.FIELD_FACTOR)
    assert not checks.within_factor(0.1 / 1.51, 0.1, checks.FIELD_FACTOR)


# convergence, box and grading

@pytest.mark.parametrize("name", NAMES)
def test_grid_settles_and_one_more_doubling_agrees(record, settled, name):
    matrix, history = settled[name]
    refinement = history[-1][0]
    assert refinement < field.START_REFINEMENT + field.DOUBLINGS + 1
    finer = field.maxwell_matrix(field.cross_section(record[name]), refinement + 1)
    assert field.largest_change(matrix, finer) < field.SETTLED


@pytest.mark.parametrize("name", NAMES)
def test_doubling_the_box_moves_no_term_by_one_percent(record, settled, name):
    matrix, history = settled[name]
    wide = field.cross_section(record[name], box_margin_um=2 * field.BOX_MARGIN_UM)
    assert field.largest_change(matrix, field.maxwell_matrix(wide, history[-1][0])) < 0.01


def test_gentler_grading_moves_no_term_by_one_percent(record, settled):
    matrix, history = settled["met2_s0p42"]
    section = field.cross_section(record["met2_s0p42"])
    gentle = field.maxwell_matrix(section, history[-1][0], growth=1.1, largest=1.0)
    assert field.largest_change(matrix, gentle) < 0.01


def test_unsettled_solve_fails():
    section = CrossSection((0.14,) * 3, (0.14,) * 2, 1.3761, 0.36, 4.0)
    with pytest.raises(FieldError, match="on each of 1 doublings"):
        field.settled_matrix(section, doublings=1, settled=1e-6)
    with pytest.raises(FieldError, match="at least one doubling"):
        field.settled_matrix(section, doublings=0)


def test_change_limit_and_largest_change_in_either_order():
    base = maxwell((0.04, 0.02, 0.04), 0.13, 0.13, 0.013)
    assert field.largest_change(base, maxwell((0.04, 0.02, 0.04), 0.13 * 1.0099, 0.13, 0.013)) < 0.01
    assert field.largest_change(base, maxwell((0.04, 0.02, 0.04), 0.13 * 1.0101, 0.13, 0.013)) > 0.01

    small_then_large = maxwell((0.04, 0.02 * 1.005, 0.04), 0.13, 0.13, 0.013 * 1.02)
    large_then_small = maxwell((0.04, 0.02 * 1.02, 0.04), 0.13, 0.13, 0.013 * 1.005)
    assert field.largest_change(base, small_then_large) == pytest.approx(0.02)
    assert field.largest_change(base, large_then_small) == pytest.approx(0.02)


# five lines, and the plane of the layer above

@pytest.fixture(scope="module")
def five(record):
    return {(name, covered): field.settled_matrix(field.cross_section(geometry, lines=5, covered=covered))[0]
            for name, geometry in record.items() for covered in (False, True)}


@pytest.fixture(scope="module")
def covered(record):
    return {name: field.settled_matrix(field.cross_section(geometry, covered=True))[0]
            for name, geometry in record.items()}


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("plane", [False, True])
def test_five_lines_give_a_maxwell_matrix(five, name, plane):
    matrix = five[(name, plane)]
    assert matrix.shape == (5, 5)
    field.check_maxwell(matrix)
    assert np.abs(matrix - matrix.T).max() <= 1e-9 * matrix.max()
    assert np.all(matrix[~np.eye(5, dtype=bool)] < 0)
    assert np.all(matrix.sum(axis=1) > 0)
    # the cross-section is symmetric about the victim
    assert matrix == pytest.approx(matrix[::-1, ::-1], rel=1e-6)


# Adding a grounded conductor can only raise each self term and lower each coupling
# (the maximum principle: the new potential lies at or below the old one everywhere).
# The two solves are on different grids, settled to 1%, so each side gets 1%.
GRID = 0.01


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("plane", [False, True])
def test_middle_three_of_five_against_three_lines(record, settled, covered, five, name, plane):
    three = covered[name] if plane else settled[name][0]
    block = five[(name, plane)][1:4, 1:4]
    assert np.all(np.diag(block) >= np.diag(three) * (1 - GRID))
    assert np.all(np.abs(block[~np.eye(3, dtype=bool)]) <= np.abs(three[~np.eye(3, dtype=bool)]) * (1 + GRID))

    # The outer pair stands behind lines 2 and 4, away from the gaps that carry
    # most of the nearest coupling, so that coupling moves by under 10%.
    _, near_five = field.terms(five[(name, plane)])
    _, near_three = field.terms(three)
    assert near_five[(2, 3)] == pytest.approx(near_three[(1, 2)], rel=0.10)
    assert near_five[(3, 4)] == pytest.approx(near_three[(2, 3)], rel=0.10)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("plane", [False, True])
def test_second_neighbour_of_five_against_three_line_c13(settled, covered, five, name, plane):
    # Lines 3 to 5 of five are the three-line cross-section with lines 1 and 2
    # added as grounded conductors, so c35 can only be smaller than the three-line
    # c13. Lines 1 and 2 stand on the far side of line 3 from line 5 and take only
    # the field that wrapped round line 3's open side, which we hold to half of it.
    _, three = field.terms(covered[name] if plane else settled[name][0])
    _, coupling = field.terms(five[(name, plane)])
    assert three[(1, 3)] / 2 <= coupling[(3, 5)] <= three[(1, 3)] * (1 + GRID)
    assert coupling[(1, 3)] == pytest.approx(coupling[(3, 5)], rel=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_plane_above_lowers_every_coupling_and_raises_every_self_term(settled, covered, name):
    bare, plane = settled[name][0], covered[name]
    assert np.all(np.diag(plane) > np.diag(bare))
    assert np.all(np.abs(plane[~np.eye(3, dtype=bool)]) < np.abs(bare[~np.eye(3, dtype=bool)]))
    # it takes more of the second neighbour's field than of the nearest
    _, bare_coupling = field.terms(bare)
    _, plane_coupling = field.terms(plane)
    assert plane_coupling[(1, 3)] / plane_coupling[(1, 2)] < bare_coupling[(1, 3)] / bare_coupling[(1, 2)]


def test_plane_sits_at_the_bottom_of_the_next_layer(record):
    assert field.cross_section(record["met1_s0p14"], covered=True).plane_above_um == pytest.approx(2.0061)
    assert field.cross_section(record["met2_s0p42"], covered=True).plane_above_um == pytest.approx(2.7861)
    assert field.cross_section(record["met2_s0p42"]).plane_above_um is None


def test_plane_grid_ends_at_the_plane_with_fine_steps():
    section = CrossSection((0.14,) * 3, (0.14,) * 2, 1.3761, 0.36, 4.0, plane_above_um=2.0061)
    _, y = field.grid(section, 0)
    assert y[-1] == pytest.approx(2.0061, abs=1e-12)
    assert y[-1] - y[-2] <= 0.14 / field.BASE_CELLS * 1.2


def test_parallel_plate_under_a_plane_above():
    # a wide plate between the substrate and a plane: two plates in parallel
    permittivity, height, thickness, gap = 4.0, 0.2, 0.2, 0.3
    values = {}
    for width in (20.0, 40.0):
        section = CrossSection((width,), (), height, thickness, permittivity, box_margin_um=100.0,
                               plane_above_um=height + thickness + gap)
        values[width], _ = field.settled_matrix(section)
    plates = permittivity * field.EPSILON0_FF_PER_UM * 20.0 * (1 / height + 1 / gap)
    assert values[40.0][0, 0] - values[20.0][0, 0] == pytest.approx(plates, rel=0.02)


@pytest.mark.parametrize("plane", [1.7361, 1.5, float("nan"), float("inf")])
def test_plane_at_or_below_the_conductors_fails(plane):
    with pytest.raises(FieldError, match="plane above"):
        CrossSection((0.14,) * 3, (0.14,) * 2, 1.3761, 0.36, 4.0, plane_above_um=plane)


def test_plane_just_above_the_conductors_is_taken():
    section = CrossSection((0.14,), (), 1.3761, 0.36, 4.0, plane_above_um=1.7361 + 1e-6)
    assert section.lid_um == pytest.approx(1.7361 + 1e-6)


def test_no_layer_above_is_an_error(record):
    geometry = record["met1_s0p14"]
    with pytest.raises(FieldError, match="no metal layer above nokit"):
        field.cross_section(dataclasses.replace(geometry, layer="nokit"), covered=True)
