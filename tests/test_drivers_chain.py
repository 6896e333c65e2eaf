import math
from pathlib import Path

import numpy as np
import pytest

from dacrel.cells.states import LINE_PINS
from dacrel.cells.tables import read_cells
from dacrel.drivers.chain import (ChainError, PiModel, chain_delays, charge_capacitance, effective_capacitance,
                                  held_glitch, line_load, pi_from_admittance, read_thresholds)
from dacrel.drivers.report import BEGIN, END, ReportError, carried_block, replace_block, summary
from dacrel.drivers.run import broken
from dacrel.drivers.sweep import REVIEW_NET
from dacrel.geometry.record import load_record
from dacrel.lines.coupled import (line_resistance, maxwell_matrix, modes, mode_moments,
                                  vector_transfer_moments)
from dacrel.lines.moments import CapacitorLoad, PiLoad, input_admittance_moments
from dacrel.lines.proximity import far_node_moments
from dacrel.lines.table import default_table

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"
THRESHOLDS = ROOT / "lib" / "thresholds_tt.csv"
CASES = ROOT / "tests" / "cases" / "drivers"


@pytest.fixture(scope="module")
def library():
    return read_cells(LIBRARY, list(LINE_PINS))


@pytest.fixture(scope="module")
def record():
    return load_record()


# admittance and pi

def test_open_line_admittance_moments_against_the_closed_form():
    r, c, length = 0.9e6, 0.2e-9, 1e-3
    y = input_admittance_moments(r, c, length, None, 4)
    assert y[0] == 0.0
    assert y[1] == pytest.approx(c * length, rel=1e-12)
    assert y[2] == pytest.approx(-r * c * c * length ** 3 / 3, rel=1e-12)
    assert y[3] == pytest.approx(2 * r * r * c ** 3 * length ** 5 / 15, rel=1e-12)


def test_admittance_of_a_loaded_line_holds_the_total_capacitance():
    y = input_admittance_moments(0.9e6, 0.2e-9, 1e-3, PiLoad(50e-15, 100.0, 100e-15), 4)
    assert y[1] == pytest.approx(0.2e-12 + 150e-15, rel=1e-12)


def test_pi_from_its_own_admittance_comes_back():
    near, resistance, far = 40e-15, 700.0, 160e-15
    y = [0.0, near + far, -resistance * far ** 2, resistance ** 2 * far ** 3]
    pi = pi_from_admittance(y)
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((near, resistance, far), rel=1e-12)


@pytest.mark.parametrize("y", [[0.0, 1e-13, 1e-24, 1e-33], [0.0, 1e-13, -1e-24, -1e-33], [0.0, 0.0, -1e-24, 1e-33],
                               [0.0, 1e-14, -1e-22, 1e-31]])
def test_admittance_that_gives_no_pi_fails(y):
    with pytest.raises(ChainError):
        pi_from_admittance(y)


# effective capacitance, by hand

def test_effective_capacitance_against_a_hand_calculation():
    # pi of 100 fF, 1 kohm, 200 fF and an exponential of tau = 100 ps: its 50% falls at t = 100 ln 2 ps,
    # where the far capacitor behind 200 ps has reached 1 - (100 * 0.5 - 200 * exp(-0.34657)) / (100 - 200)
    # = 1 - (50 - 141.4214) / -100 = 0.085786 of the swing, so C_eff = 100 + 200 * 0.085786 / 0.5 = 134.31 fF
    pi = PiModel(100e-15, 1000.0, 200e-15)
    ceff, steps = effective_capacitance(pi, lambda c: 100e-12 * math.log(4.0))
    assert ceff == pytest.approx(134.3146e-15, rel=1e-5)
    assert steps == 2


def test_equal_time_constants_take_the_limit():
    pi = PiModel(0.0, 1000.0, 100e-15)
    # tau = R C_far = 100 ps: the far share is 1 - 0.5 (1 + ln 2) = 0.153426
    assert charge_capacitance(pi, 100e-12) == pytest.approx(100e-15 * 0.153426 / 0.5, rel=1e-5)


def test_effective_capacitance_follows_a_slew_that_grows_with_the_load():
    pi = PiModel(50e-15, 2000.0, 500e-15)
    ceff, _ = effective_capacitance(pi, lambda c: 1e3 * c + 20e-12)
    # the fixed point: C_eff reproduces itself within the 1% tolerance
    assert charge_capacitance(pi, (1e3 * ceff + 20e-12) / math.log(4.0)) == pytest.approx(ceff, rel=0.011)
    assert 50e-15 < ceff < 550e-15


def test_effective_capacitance_that_does_not_settle_fails():
    pi = PiModel(50e-15, 2000.0, 500e-15)
    slews = iter([10e-12, 10e-9] * 100)
    with pytest.raises(ChainError, match="had not settled"):
        effective_capacitance(pi, lambda c: next(slews))


def test_one_step_short_of_settling_fails():
    pi = PiModel(50e-15, 2000.0, 500e-15)
    with pytest.raises(ChainError):
        effective_capacitance(pi, lambda c: 100e-12, limit=1)
    ceff, steps = effective_capacitance(pi, lambda c: 100e-12, limit=2)
    assert steps == 2


@pytest.mark.parametrize("slew", [0.0, -1e-12, math.nan, math.inf])
def test_a_slew_that_is_not_a_time_fails(slew):
    with pytest.raises(ChainError):
        effective_capacitance(PiModel(50e-15, 2000.0, 500e-15), lambda c: slew)


# far node

def test_far_node_moments_against_a_direct_three_line_recursion(record):
    """Modes, each carried through the divider and summed through T, against the vector recursion at the line's
    end followed by the divider's own recursion V_far,k = V_out,k - R C V_far,k-1."""
    geometry = record["met1_s0p14"]
    load = PiLoad(150e-15, 100.0, 150e-15)
    resistance, capacitance = line_resistance(geometry), maxwell_matrix(geometry)
    _, forward, inverse = modes(resistance, capacitance)
    per_mode = [far_node_moments(m, load) for m in mode_moments(resistance, capacitance, 1e-3, load, 6)]
    modal = np.einsum("ik,kj,kn->ijn", forward, inverse, np.array(per_mode))

    out = vector_transfer_moments(resistance, capacitance, 1e-3, load, 6)
    direct = np.zeros_like(out)
    for k in range(6):
        direct[:, :, k] = out[:, :, k] - (load.resistance * load.far_capacitance * direct[:, :, k - 1] if k else 0)
    for k in range(6):
        scale = np.max(np.abs(direct[:, :, k]))
        assert np.max(np.abs(modal[:, :, k] - direct[:, :, k])) <= 1e-9 * scale, k


def test_far_node_of_a_capacitor_load_is_the_line_end():
    moments = np.array([1.0, -2e-10, 5e-20])
    assert np.array_equal(far_node_moments(moments, CapacitorLoad(5e-15)), moments)
    with pytest.raises(ValueError):
        far_node_moments(moments, None)


# the review's weak drivers

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_review_net_gives_a222oi_1_a_delay(library, record, edge):
    """Design review row 29: tau_in/tau_slow of about 40 fell off the table's input axis."""
    cell = "a222oi_1"
    load = line_load(REVIEW_NET.load_ohm, REVIEW_NET.near_load_ff, REVIEW_NET.far_load_ff,
                     library[cell].capacitances["A1"][0])
    slews = {line: REVIEW_NET.slews_ps[0] * 1e-12 for line in (1, 2, 3)}
    result = chain_delays(library[cell].arc("A1"), record[REVIEW_NET.geometry], REVIEW_NET.length_um, load,
                          "quiet", edge, slews, {1: 0.0, 2: 0.0, 3: 0.0}, (0.5,), default_table())
    assert result.wire_s[0.5] > 0 and result.stage_s[0.5] > result.wire_s[0.5]
    if edge == "rise":
        assert result.input_ratio > 30


def test_held_glitch_is_a_far_node_extreme_towards_the_other_rail(library, record):
    geometry = record["met1_s0p14"]
    load = line_load(50.0, 50.0, 50.0, library["inv_4"].capacitances["A"][0])
    slews = {1: 100e-12, 2: 100e-12, 3: 100e-12}
    high, _ = held_glitch(library["inv_4"].arc("A"), geometry, 3000.0, load, "high", slews)
    low, _ = held_glitch(library["inv_4"].arc("A"), geometry, 3000.0, load, "low", slews)
    assert 0.0 < high < 1.0 and 0.0 < low < 1.0
    assert high > 0.5 > low


# pairing, picking and the report block

def test_each_polarity_breaks_its_own_edges():
    assert broken("high") == {("opposite", "rise"), ("same", "fall")}
    assert broken("low") == {("opposite", "fall"), ("same", "rise")}
    with pytest.raises(ValueError):
        broken("nokit")


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 1.0], [1.0, -3.0]])
def test_summary_takes_the_worst_by_magnitude_in_any_order(values):
    assert summary(values)[2] == -3.0


def test_summary_of_one_and_of_none():
    assert summary([2.0]) == (2.0, 0.0, 2.0)
    assert summary([]) is None


def test_block_is_added_then_replaced():
    first = replace_block("# Results\n", f"{BEGIN}\none\n{END}")
    assert first.count(BEGIN) == 1 and "one" in first
    second = replace_block(first, f"{BEGIN}\ntwo\n{END}")
    assert "two" in second and "one" not in second
    assert carried_block(second) == f"{BEGIN}\ntwo\n{END}"
    assert carried_block("# Results\n") == ""


@pytest.mark.parametrize("text", [f"{BEGIN}\n", f"{END}\n{BEGIN}\n", f"{BEGIN}{END}{BEGIN}{END}"])
def test_a_broken_block_is_an_error(text):
    with pytest.raises(ReportError):
        replace_block(text, "")


# thresholds

def test_thresholds_of_a_line_pin():
    found = read_thresholds(THRESHOLDS, "inv_4", "A")
    assert (found.v_il, found.v_ih) == (0.6959, 0.8757)


@pytest.mark.parametrize("cell, pin", [("mux2i_2", "S"), ("inv_4", "B"), ("nokit", "A")])
def test_a_pin_with_none_or_two_rows_fails(cell, pin):
    with pytest.raises(ValueError):
        read_thresholds(THRESHOLDS, cell, pin)


@pytest.mark.parametrize("name", ["thresholds_garbled.csv", "thresholds_reversed.csv", "thresholds_no_header.csv",
                                  "no_such_file.csv"])
def test_a_broken_thresholds_file_fails(name):
    with pytest.raises(ValueError):
        read_thresholds(CASES / name, "inv_4", "A")


def test_elmore_to_the_far_node_by_hand(record):
    from dacrel.drivers.run import elmore_to_far_node
    geometry = record["met1_s0p42"]
    load = PiLoad(150e-15, 100.0, 160e-15)
    r = geometry.r_ohm_per_um[1] * 1000.0
    c = geometry.victim_grounded_ff_per_um * 1000.0 * 1e-15
    # r l (c l / 2 + C1 + C2) along the line, then R_L C2 across the pi
    assert elmore_to_far_node(geometry, 1000.0, load) == pytest.approx(r * (c / 2 + 310e-15) + 100.0 * 160e-15,
                                                                      rel=1e-9)
