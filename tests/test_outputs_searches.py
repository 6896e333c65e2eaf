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
                                        lag_plan, model_seed, run_batch, search_job, search_spec)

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


def step_net(setup):
    """The case of miss:sdf_onset_search: 3 mm of met1_s0p14 with a 100 ohm, 50/50 fF pi and 10 ps inputs."""
    return replace(net_named(setup, "inv_4_m1_3mm"), name="inv_4_m1_3mm_step", load=("pi", 100.0, 50.0, 50.0),
                   input_slew_ps=10.0)


@pytest.fixture(scope="module")
def searched(setup, table):
    """The playback's searches as the paths bench runs them, side by side: the rising wire's greatest path on
    inv_4_m1_3mm (design review rows 72 and 73), and both extremes of the rising wire on the step net."""
    nets = [net_named(setup, "inv_4_m1_3mm"), step_net(setup)]
    played = run_playback(nets, setup, io.StringIO())
    assert not played.failed, played.failed
    specs = []
    for net, extremes in zip(nets, ((GREATEST,), (LEAST, GREATEST))):
        quiet = played.results[(net.name, "rise")][1]["quiet"].result.path_s
        step = STEP_SHARE * quiet
        for extreme in extremes:
            seed, _ = model_seed(setup, net, "rise", extreme, step, table)
            plan = lag_plan(setup, played.plans, net, "rise", extreme, PLAYBACK, str(setup.out_dir / f"{net.name}.sub"))
            specs.append(search_spec((net.name, extreme), plan, extreme, seed, step, 2))
    found = run_batch(specs, setup, io.StringIO(), "searches")
    return {"nets": {net.name: net for net in nets}, "played": played, "found": found}


def test_the_greatest_search_ends_where_the_receiver_stops_switching_back(searched):
    """Row 72: the far node's last crossing grows without end, while the path comes back to quiet once the
    receiver no longer switches back; the search brackets that lag between 6.5 and 6.75 ns."""
    found = searched["found"][("inv_4_m1_3mm", GREATEST)]
    assert found.decided
    assert found.best.switched_back
    upper = next(point for point in found.points if point.lag_s == found.bracket[1])
    assert not upper.switched_back
    assert 6.5e-9 <= found.best.lag_s < found.bracket[1] <= 6.75e-9


def test_a_reference_with_one_percent_less_coupling_still_passes(setup, searched, tmp_path):
    """Row 73: ngspice searches its own extreme from the playback's lag, here on a ladder whose c12 and c23 are
    0.99 of the record's, and the playback's greatest path (the sum of the SDF's max slots, which OpenSTA takes
    as written, tests/test_outputs_sdf.py) stays within 10% of it."""
    net, played = searched["nets"]["inv_4_m1_3mm"], searched["played"]
    found = searched["found"][("inv_4_m1_3mm", GREATEST)]
    quiet = played.results[(net.name, "rise")][1]["quiet"].result.path_s
    plan = lag_plan(setup, played.plans, net, "rise", GREATEST, LADDER, coupling_scale=0.99)
    width = found.bracket[1] - found.bracket[0]
    reference = search_job(plan, GREATEST, found.best.lag_s, max(width / 2, REFERENCE_STEP_SHARE * quiet),
                           REFERENCE_REFINE_DECKS, str(CACHE), str(tmp_path))
    assert reference.decided
    assert abs(found.best.path_s - reference.best.path_s) <= 0.10 * reference.best.path_s


@pytest.mark.parametrize("extreme", [LEAST, GREATEST])
def test_near_step_edges_put_each_extreme_inside_the_searched_range(searched, extreme):
    """The case of miss:sdf_onset_search, where the review found the greatest path past st/Delta(1) = 0.5: each
    extreme lies strictly inside the lags that its search ran."""
    found = searched["found"][("inv_4_m1_3mm_step", extreme)]
    low, high = found.lag_range_s
    assert found.decided
    assert low < found.best.lag_s < high
    if extreme == GREATEST:
        assert found.best.lag_s > 0.5 * searched["played"].quiet_delays["inv_4_m1_3mm_step"]
