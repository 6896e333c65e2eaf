"""The alignment search: the aggressors' lag that makes a victim's path least or greatest.

The path runs from the victim driver's input at 50% to its receiver's output at 50% (its last crossing). Both
aggressor inputs take one lag, their 50% points that long after the victim input's: the three lines of every
listed geometry are symmetric about the victim, with one cell on each. Same-direction aggressors give the least
path, opposite-direction ones the greatest. Each deck loads the models once and runs several lags in its
.control block; the search is limited by a count of decks, and one that has not bracketed its extreme when the
count is spent is undecided.
"""

import math
from dataclasses import dataclass, field

LEAST = "least"
GREATEST = "greatest"
EXTREMES = (LEAST, GREATEST)
SCENARIO_OF = {LEAST: "same", GREATEST: "opposite"}

# lags of the first deck, in steps about the seed
FIRST_OFFSETS = (-2, -1, 0, 1, 2)
# lags of each later deck
LAGS_PER_DECK = 4
# decks a search may run, refinement included
MAX_DECKS = 6
# decks that narrow a bracketed extreme
REFINE_DECKS = 2


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class LagPoint:
    """One run: the aggressors' lag (s), the path (s), its parts (driver, wire, receiver; s) and whether the
    receiver's output switched back."""
    lag_s: float
    path_s: float
    parts_s: tuple
    switched_back: bool


@dataclass
class Search:
    """A finished search. best is the extreme point found; bracket is (lower, upper) lag of its evaluated
    neighbours, or None when undecided. decks counts the decks run."""
    extreme: str
    seed_s: float
    step_s: float
    points: list = field(default_factory=list)
    decks: int = 0
    best: LagPoint = None
    bracket: tuple = None

    @property
    def decided(self):
        return self.bracket is not None

    @property
    def lag_range_s(self):
        lags = [point.lag_s for point in self.points]
        return (min(lags), max(lags)) if lags else (math.nan, math.nan)


def better(extreme, first, second):
    """Whether point first is strictly beyond point second in the direction of the extreme."""
    if extreme == LEAST:
        return first.path_s < second.path_s
    if extreme == GREATEST:
        return first.path_s > second.path_s
    raise SearchError(f"extreme {extreme!r} is neither {LEAST} nor {GREATEST}")


def best_index(extreme, points):
    """Index of the extreme point of points sorted by lag; of equal paths, the earliest lag."""
    index = 0
    for i, point in enumerate(points):
        if better(extreme, point, points[index]):
            index = i
    return index


def bracket_of(extreme, points):
    """(lower, upper) lag of the best point's neighbours when both exist and neither is beyond it, else None.

    A greatest path also needs the last lag tried to leave the receiver unswitched back: while the receiver
    still switches back at the highest lag, a later lag may pull it back later still.
    """
    if len(points) < 3:
        return None
    i = best_index(extreme, points)
    if i == 0 or i == len(points) - 1:
        return None
    if extreme == GREATEST and points[-1].switched_back:
        return None
    return points[i - 1].lag_s, points[i + 1].lag_s


def expansion(extreme, points, step_s):
    """(lags, next step) of a deck that extends the search past the end where the extreme lies, doubling the
    step from one lag to the next."""
    i = best_index(extreme, points)
    upward = i == len(points) - 1 or (extreme == GREATEST and points[-1].switched_back and i != 0)
    end = points[-1].lag_s if upward else points[0].lag_s
    sign = 1.0 if upward else -1.0
    lags = [end + sign * step_s * 2 ** k for k in range(LAGS_PER_DECK)]
    return lags, step_s * 2 ** LAGS_PER_DECK


def refinement(extreme, points):
    """Lags that narrow a bracketed extreme: evenly inside both neighbouring intervals, or, where the best point
    switched back and its upper neighbour did not (a cliff), all inside the upper interval."""
    i = best_index(extreme, points)
    low, best, high = points[i - 1], points[i], points[i + 1]
    if extreme == GREATEST and best.switched_back and not high.switched_back:
        width = high.lag_s - best.lag_s
        return [best.lag_s + width * k / (LAGS_PER_DECK + 1) for k in range(1, LAGS_PER_DECK + 1)]
    below = LAGS_PER_DECK // 2
    above = LAGS_PER_DECK - below
    lags = [low.lag_s + (best.lag_s - low.lag_s) * k / (below + 1) for k in range(1, below + 1)]
    lags += [best.lag_s + (high.lag_s - best.lag_s) * k / (above + 1) for k in range(1, above + 1)]
    return lags


def search(evaluate, extreme, seed_s, step_s, max_decks=MAX_DECKS, refine_decks=REFINE_DECKS):
    """The extreme path over the lag, by decks of evaluate(lags) -> [LagPoint], one a lag in order.

    The first deck runs FIRST_OFFSETS steps about the seed; while the extreme lies at an end (or, for the
    greatest, while the receiver still switches back at the highest lag) a deck extends the range past it;
    once bracketed, up to refine_decks decks narrow the bracket. A search whose decks run out before it
    brackets its extreme is returned undecided.
    """
    if extreme not in EXTREMES:
        raise SearchError(f"extreme {extreme!r} is neither {LEAST} nor {GREATEST}")
    for label, value in (("seed_s", seed_s), ("step_s", step_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{label} must be a finite number, got {value!r}")
    if step_s <= 0:
        raise SearchError(f"step_s must be positive, got {step_s!r}")
    for label, value in (("max_decks", max_decks), ("refine_decks", refine_decks)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SearchError(f"{label} must be a count, got {value!r}")
    if max_decks < 1:
        raise SearchError("a search needs at least one deck")

    found = Search(extreme, seed_s, step_s)
    lags = [seed_s + step_s * k for k in FIRST_OFFSETS]
    step = step_s
    refined = 0
    while True:
        points = evaluate(lags)
        if len(points) != len(lags) or any(not math.isclose(p.lag_s, lag, rel_tol=0, abs_tol=1e-18)
                                           for p, lag in zip(points, lags)):
            raise SearchError(f"a deck of lags {lags} gave points at {[p.lag_s for p in points]}")
        found.decks += 1
        found.points = sorted(found.points + list(points), key=lambda point: point.lag_s)
        bracket = bracket_of(extreme, found.points)
        if bracket is not None and found.bracket is not None:
            refined += 1
        found.bracket = bracket
        if found.decks >= max_decks or (bracket is not None and refined >= refine_decks):
            break
        if bracket is None:
            lags, step = expansion(extreme, found.points, step)
        else:
            lags = refinement(extreme, found.points)
    found.best = found.points[best_index(extreme, found.points)]
    return found
