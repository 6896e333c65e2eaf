"""The alignment search on the review's nets, in ngspice.

These decks go to the project's own deck cache, which the playback and paths benches read after pytest in
`make test`, so a deck that both run is simulated once.
"""

import io
from dataclasses import replace
from pathlib import Path

import pytest

from dacrel.lines.table import default_table
from dacrel.outputs.alignment import GREATEST, LEAST
from dacrel.outputs.nets import NET_LIST, read_nets
from dacrel.outputs.playback import read_setup, run_playback
from dacrel.outputs.timed_paths import (LADDER, PLAYBACK, REFERENCE_REFINE_DECKS, REFERENCE_STEP_SHARE, STEP_SHARE,
                                        lag_plan, model_seed, search_job)

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache"
WORKERS = 2


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("searches")
    return read_setup(out_dir=folder, workers=WORKERS, cache_dir=str(CACHE), run_root=str(folder / "run"))


@pytest.fixture(scope="module")
def table():
    return default_table()


def net_named(setup, name):
    return {net.name: net for net in read_nets(NET_LIST, setup.record)}[name]


def playback_search(setup, table, net, edge, extreme, run_dir):
    """The playback's search as the paths bench runs it, with the playback of the net it needs."""
    played = run_playback([net], setup, io.StringIO())
    assert not played.failed, played.failed
    quiet = played.results[(net.name, edge)][1]["quiet"].result.path_s
    step = STEP_SHARE * quiet
    seed, _ = model_seed(setup, net, edge, extreme, step, table)
    plan = lag_plan(setup, played.plans, net, edge, extreme, PLAYBACK, str(setup.out_dir / f"{net.name}.sub"))
    return played, search_job(plan, extreme, seed, step, 2, str(CACHE), str(run_dir))


@pytest.fixture(scope="module")
def three_mm(setup, table, tmp_path_factory):
    """inv_4 into 3 mm of met1_s0p14 with a 50 ohm, 50/50 fF pi (design review rows 72 and 73): the rising
    wire's greatest path."""
    net = net_named(setup, "inv_4_m1_3mm")
    played, found = playback_search(setup, table, net, "rise", GREATEST, tmp_path_factory.mktemp("run"))
    return net, played, found


def test_the_greatest_search_ends_where_the_receiver_stops_switching_back(three_mm):
    """Row 72: the far node's last crossing grows without end, while the path comes back to quiet once the
    receiver no longer switches back; the search brackets that lag between 6.5 and 6.75 ns."""
    _, _, found = three_mm
    assert found.decided
    assert found.best.switched_back
    upper = next(point for point in found.points if point.lag_s == found.bracket[1])
    assert not upper.switched_back
    assert 6.5e-9 <= found.best.lag_s < found.bracket[1] <= 6.75e-9


def test_a_reference_with_one_percent_less_coupling_still_passes(setup, three_mm, tmp_path):
    """Row 73: ngspice searches its own extreme from the playback's lag, here on a ladder whose c12 and c23 are
    0.99 of the record's, and the playback's greatest path (the sum of the SDF's max slots, which OpenSTA takes
    as written, tests/test_outputs_sdf.py) stays within 10% of it."""
    net, played, found = three_mm
    quiet = played.results[(net.name, "rise")][1]["quiet"].result.path_s
    plan = lag_plan(setup, played.plans, net, "rise", GREATEST, LADDER, coupling_scale=0.99)
    width = found.bracket[1] - found.bracket[0]
    reference = search_job(plan, GREATEST, found.best.lag_s, max(width / 2, REFERENCE_STEP_SHARE * quiet),
                           REFERENCE_REFINE_DECKS, str(CACHE), str(tmp_path))
    assert reference.decided
    assert abs(found.best.path_s - reference.best.path_s) <= 0.10 * reference.best.path_s


@pytest.mark.parametrize("extreme", [LEAST, GREATEST])
def test_near_step_edges_put_each_extreme_inside_the_searched_range(setup, table, extreme, tmp_path):
    """The case of miss:sdf_onset_search: 3 mm of met1_s0p14 with a 100 ohm, 50/50 fF pi and 10 ps inputs, where
    the review found the greatest path past st/Delta(1) = 0.5. Each extreme lies strictly inside the lags that
    its search ran."""
    net = replace(net_named(setup, "inv_4_m1_3mm"), name="inv_4_m1_3mm_step", load=("pi", 100.0, 50.0, 50.0),
                  input_slew_ps=10.0)
    played, found = playback_search(setup, table, net, "rise", extreme, tmp_path)
    low, high = found.lag_range_s
    assert found.decided
    assert low < found.best.lag_s < high
    if extreme == GREATEST:
        assert found.best.lag_s > 0.5 * played.quiet_delays[net.name]
