import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from dacrel.cells.liberty import bilinear
from dacrel.cells.nldm import LOAD_RANGE, TRANSITION_RANGE
from dacrel.geometry.record import load_record
from dacrel.study.cases import RANGES

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib"

# OpenSTA's max SPEF grounds the coupling at twice its value, so the driver's load is taken there; the
# slew is estimated on the ladder's own grounded capacitance (the coupling grounded once)
MAX_SWITCH_FACTOR = 2.0
LN4 = math.log(4.0)
# 20 to 80% of an open distributed line's far-end step is 0.565 RC, 1.13 times its Elmore delay
DISTRIBUTED_SLEW = 1.13
# the review's ngspice run: inv_4 into 5 mm of minimum-pitch met1, far end, quiet neighbours
MEASURED_SLEW_S = 6.2e-9


def inv_4_rise_transition():
    cell = select_cell(parse_liberty(LIBRARY.read_text()), "sky130_fd_sc_hd__inv_4")
    group = select_pin(cell, "Y").get_groups("timing")[0].get_group("rise_transition")
    slews = np.array(group.get_array("index_1")[0], dtype=float) * 1e-9
    loads = np.array(group.get_array("index_2")[0], dtype=float) * 1e-12
    return slews, loads, np.array(group.get_array("values"), dtype=float) * 1e-9


def inv_4_limits():
    """(max_capacitance of Y, max_transition of A) as our library states them, in F and s"""
    cell = select_cell(parse_liberty(LIBRARY.read_text()), "sky130_fd_sc_hd__inv_4")
    capacitance = select_pin(cell, "Y")["max_capacitance"]
    transition = select_pin(cell, "A")["max_transition"]
    assert capacitance is not None and transition is not None, "inv_4 states no design limits"
    return float(capacitance) * 1e-12, float(transition) * 1e-9


def driver_resistance():
    """inv_4's pull-up from our own table: the 20-80% slew of an RC grows as ln 4 R C at large loads."""
    _, loads, values = inv_4_rise_transition()
    return (values[-1, -1] - values[-1, -2]) / (loads[-1] - loads[-2]) / LN4


def far_end_slew(geometry, length_um, pi_farad, input_slew_s):
    """The driver's own slew into the whole load and the wire's step slew, added in quadrature."""
    slews, loads, values = inv_4_rise_transition()
    line = geometry.victim_grounded_ff_per_um * length_um * 1e-15
    near = bilinear(slews, loads, values, input_slew_s, line + pi_farad, extrapolate=False)
    wire = geometry.r_ohm_per_um[1] * length_um
    return math.hypot(near, DISTRIBUTED_SLEW * wire * line / 2 + LN4 * wire * pi_farad)


def worst_net():
    """Largest driver load and far-end slew estimate over the study's geometries, lengths and pi loads."""
    length = RANGES["length_um"][1]
    pi = 2 * RANGES["load_ff"][1] * 1e-15
    slowest_input = RANGES["transition_ps"][1] * 1e-12
    loads, slews = [], []
    for geometry in load_record().values():
        coupled = geometry.c_ground_ff_per_um[1] + MAX_SWITCH_FACTOR * (geometry.c12_ff_per_um +
                                                                        geometry.c23_ff_per_um)
        loads.append(coupled * length * 1e-15 + pi)
        slews.append(far_end_slew(geometry, length, pi, slowest_input))
    return max(loads), max(slews)


def test_driver_resistance_against_a_hand_figure():
    # inv_4 pulls up through 4 um of hvt PMOS at roughly 250 uA/um, so 1.8 V / 1 mA = 1.8 kohm;
    # a factor of 2 either way fails
    assert 900.0 < driver_resistance() < 3600.0


def test_the_hand_slew_against_the_review_run():
    geometry = load_record()["met1_s0p14"]
    estimate = far_end_slew(geometry, 5000.0, 2 * RANGES["load_ff"][1] * 1e-15, 500e-12)
    assert MEASURED_SLEW_S / 1.5 < estimate < MEASURED_SLEW_S * 1.5


def test_the_study_nets_stay_on_the_axes():
    load, slew = worst_net()
    assert load <= LOAD_RANGE[1], f"the largest driver load {load * 1e12:.2f} pF leaves the load axis"
    assert slew <= TRANSITION_RANGE[1], f"the far-end slew estimate {slew * 1e9:.2f} ns leaves the transition axis"


def test_the_study_nets_stay_within_the_design_limits():
    """inv_4 drives and receives the study's nets: the driver's load within its max_capacitance and the far-end
    slew within the receiver's max_transition, as our library states them."""
    max_capacitance, max_transition = inv_4_limits()
    assert max_capacitance <= LOAD_RANGE[1] and max_transition <= TRANSITION_RANGE[1]
    load, slew = worst_net()
    assert load <= max_capacitance, f"the largest driver load {load * 1e12:.2f} pF passes inv_4's max_capacitance"
    assert slew <= max_transition, f"the far-end slew estimate {slew * 1e9:.2f} ns passes inv_4 A's max_transition"
    # the review's own figures: 2.3 pF and 6.2 to 8.8 ns on 5 mm of minimum-pitch met1
    assert 1.5e-12 < load and 5e-9 < slew


def test_the_worst_net_comes_near_an_axis_end():
    # 40% more load or slew leaves an axis, so a study range widened by that much would fail above
    load, slew = worst_net()
    assert load * 1.4 > LOAD_RANGE[1] or slew * 1.4 > TRANSITION_RANGE[1]
