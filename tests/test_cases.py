import pytest

from dacrel.study.cases import RANGES, draw, study_draw, tuning_draw

GEOMETRIES = {"met1_s0p14": None, "met1_s0p42": None}


def test_draws_repeat_and_differ_by_seed():
    assert draw(2, 10, GEOMETRIES) == draw(2, 10, GEOMETRIES)
    assert draw(1, 10, GEOMETRIES) != draw(2, 10, GEOMETRIES)


def test_study_and_tuning_sizes_and_ranges():
    study = study_draw(GEOMETRIES)
    assert len(study) == 100 and len(tuning_draw(GEOMETRIES)) == 40
    for case in study:
        assert RANGES["length_um"][0] <= case.length_um <= RANGES["length_um"][1]
        assert RANGES["transition_ps"][0] <= case.victim_transition_ps <= RANGES["transition_ps"][1]
        assert all(RANGES["separation"][0] <= s <= RANGES["separation"][1] for s in case.separation)
        assert RANGES["load_ohm"][0] <= case.load_ohm <= RANGES["load_ohm"][1]
        assert RANGES["load_ff"][0] <= min(case.near_load_ff, case.far_load_ff)
        assert max(case.near_load_ff, case.far_load_ff) <= RANGES["load_ff"][1]
    assert {case.geometry for case in study} == set(GEOMETRIES)


@pytest.mark.parametrize("seed", [-1, 1.5, "2", None, True])
def test_unreadable_seed_fails(seed):
    with pytest.raises(ValueError):
        draw(seed, 10, GEOMETRIES)


def test_no_geometry_or_no_case_fails():
    with pytest.raises(ValueError):
        draw(2, 10, {})
    with pytest.raises(ValueError):
        draw(2, 0, GEOMETRIES)
