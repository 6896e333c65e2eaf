"""The lag search on made-up paths, without ngspice."""

import math

import pytest

from dacrel.outputs.alignment import (GREATEST, LEAST, LagPoint, SearchError, best_index, better, bracket_of,
                                      search)

PS = 1e-12
QUIET_S = 500 * PS
STEP_S = 20 * PS
# a bowl 1 ps deep at 31.6 ps from its centre
CURVATURE_PER_S = 1e9


class Bench:
    """evaluate() for search: path(lag) and switched(lag) at every lag asked for, each deck's lags kept."""

    def __init__(self, path, switched=lambda lag: False):
        self.path, self.switched, self.decks = path, switched, []

    def __call__(self, lags):
        self.decks.append(list(lags))
        return [LagPoint(lag, self.path(lag), (0.0, self.path(lag), 0.0), self.switched(lag)) for lag in lags]


def bowl(centre_s, sign=1.0):
    return lambda lag: QUIET_S + sign * CURVATURE_PER_S * (lag - centre_s) ** 2


def point(lag_ps, path_ps, switched=False):
    return LagPoint(lag_ps * PS, path_ps * PS, (0.0, path_ps * PS, 0.0), switched)


def assert_inside(found, lag_s):
    low, high = found.bracket
    assert found.decided and low <= lag_s <= high
    assert found.lag_range_s[0] < lag_s < found.lag_range_s[1]
    assert low < found.best.lag_s < high


# smooth extremes

@pytest.mark.parametrize("extreme, sign", [(LEAST, 1.0), (GREATEST, -1.0)])
def test_a_smooth_extreme_lies_in_the_final_bracket(extreme, sign):
    bench = Bench(bowl(13 * PS, sign))
    found = search(bench, extreme, 0.0, STEP_S)
    assert_inside(found, 13 * PS)
    assert found.decks == len(bench.decks) == 3
    assert abs(found.best.lag_s - 13 * PS) < 1 * PS


@pytest.mark.parametrize("centre_ps", [300.0, -300.0])
def test_an_extreme_beyond_the_first_deck_is_reached(centre_ps):
    bench = Bench(bowl(centre_ps * PS))
    found = search(bench, LEAST, 0.0, STEP_S)
    assert_inside(found, centre_ps * PS)

    # each expansion deck lies wholly past the lags run before it, on the side of the extreme
    for k in (1, 2):
        earlier = [lag for deck in bench.decks[:k] for lag in deck]
        if centre_ps > 0:
            assert min(bench.decks[k]) > max(earlier)
        else:
            assert max(bench.decks[k]) < min(earlier)


# switch-back

def test_a_cliff_brackets_the_last_lag_that_switches_back():
    """The path grows with the lag while the receiver switches back, then drops to the quiet path at 137 ps."""
    cliff_s = 137 * PS
    bench = Bench(lambda lag: QUIET_S + lag if lag < cliff_s else QUIET_S, lambda lag: lag < cliff_s)
    found = search(bench, GREATEST, 0.0, STEP_S)
    low, high = found.bracket
    assert found.decided and found.best.switched_back
    assert cliff_s - (high - low) <= found.best.lag_s < cliff_s
    assert not next(p for p in found.points if p.lag_s == high).switched_back


def test_a_greatest_search_expands_upward_while_the_receiver_switches_back():
    """The path peaks at the seed, but the receiver switches back up to 1 ns: the peak is not bracketed until a
    higher lag leaves the receiver alone."""
    bench = Bench(bowl(0.0, -1.0), lambda lag: lag < 1000 * PS)
    found = search(bench, GREATEST, 0.0, STEP_S)
    assert [min(deck) > max(before) for before, deck in zip(bench.decks, bench.decks[1:3])] == [True, True]
    assert found.decided and found.best.lag_s == 0.0
    assert found.points[-1].lag_s > 1000 * PS and not found.points[-1].switched_back
    assert all(p.switched_back for p in found.points[:-1] if p.lag_s < 1000 * PS)


# count of decks

def test_a_search_out_of_decks_is_undecided():
    """A V at -300 ps looks monotone to two decks; a third brackets it."""
    def path(lag):
        return QUIET_S + abs(lag + 300 * PS)

    bench = Bench(path)
    found = search(bench, LEAST, 0.0, STEP_S, max_decks=2)
    assert not found.decided and found.bracket is None
    assert found.decks == len(bench.decks) == 2
    assert found.best.lag_s == found.lag_range_s[0]

    found = search(Bench(path), LEAST, 0.0, STEP_S, max_decks=3)
    assert found.decks == 3
    assert_inside(found, -300 * PS)


# ranking

def test_better_ranks_by_the_extreme_and_never_on_a_tie():
    short, long = point(0, 400), point(10, 600)
    assert better(LEAST, short, long) and not better(LEAST, long, short)
    assert better(GREATEST, long, short) and not better(GREATEST, short, long)
    for extreme in (LEAST, GREATEST):
        assert not better(extreme, short, point(20, 400)) and not better(extreme, point(20, 400), short)
    with pytest.raises(SearchError, match="neither"):
        better("middling", short, long)


def test_equal_paths_pick_the_earliest_lag():
    points = [point(-20, 500), point(0, 450), point(20, 450), point(40, 520)]
    assert best_index(LEAST, points) == 1
    assert bracket_of(LEAST, points) == (-20 * PS, 20 * PS)
    assert best_index(GREATEST, [point(0, 500), point(20, 500)]) == 0

    found = search(Bench(lambda lag: QUIET_S), LEAST, 0.0, STEP_S, max_decks=1)
    assert found.best.lag_s == found.lag_range_s[0] and not found.decided


# faults

def evaluate_badly(change):
    def evaluate(lags):
        return change([LagPoint(lag, QUIET_S, (0.0, QUIET_S, 0.0), False) for lag in lags])
    return evaluate


@pytest.mark.parametrize("arguments, message", [
    ({"extreme": "middling"}, "neither least nor greatest"),
    ({"step_s": 0.0}, "step_s must be positive"),
    ({"step_s": -STEP_S}, "step_s must be positive"),
    ({"seed_s": math.nan}, "seed_s must be a finite number"),
    ({"seed_s": "0"}, "seed_s must be a finite number"),
    ({"max_decks": 0}, "at least one deck"),
    ({"max_decks": 2.5}, "max_decks must be a count"),
    ({"refine_decks": True}, "refine_decks must be a count"),
    ({"evaluate": evaluate_badly(lambda points: points[:-1])}, "gave points at"),
    ({"evaluate": evaluate_badly(lambda points: points[::-1])}, "gave points at"),
    ({"evaluate": evaluate_badly(lambda points: [LagPoint(p.lag_s + 1 * PS, p.path_s, p.parts_s, False)
                                                  for p in points])}, "gave points at"),
])
def test_bad_arguments_fail(arguments, message):
    given = dict(evaluate=Bench(bowl(0.0)), extreme=LEAST, seed_s=0.0, step_s=STEP_S) | arguments
    with pytest.raises(SearchError, match=message):
        search(**given)
