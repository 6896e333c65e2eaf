"""The driver chain swept over the six cells and the driver study's nets, to size the crossing table's axes."""

from dataclasses import dataclass

import numpy as np

from ..cells.states import LINE_PINS
from .chain import driver_output, line_admittance, line_load, quiet_far_node_model


@dataclass(frozen=True)
class Net:
    """A net as the chain sees it: geometry name, length, pi load, and the input slews (20 to 80%) to try."""
    geometry: str
    length_um: float
    load_ohm: float
    near_load_ff: float
    far_load_ff: float
    slews_ps: tuple


# design review row 29: weak drivers fell off the table's input axis on this net at 100 ps
REVIEW_NET = Net("met1_s0p42", 1000.0, 50.0, 50.0, 50.0, (100.0,))


def case_net(case):
    return Net(case.geometry, case.length_um, case.load_ohm, case.near_load_ff, case.far_load_ff,
               (case.victim_transition_ps,) + tuple(case.aggressor_transition_ps))


def driver_ratio_sweep(record, library, nets, cells=tuple(LINE_PINS)):
    """Least and greatest (tau_fast, tau_z, tau_in)/tau_slow that the chain hands the crossing table, over every
    cell, net, wire edge and slew; tau_in is the driver's output exponential, tau_slow the quiet far-node model's."""
    low = np.full(3, np.inf)
    high = np.full(3, -np.inf)
    count = 0
    for cell in cells:
        pin = LINE_PINS[cell]
        arc = library[cell].arc(pin)
        for net in nets:
            geometry = record[net.geometry]
            for index, edge in enumerate(("rise", "fall")):
                load = line_load(net.load_ohm, net.near_load_ff, net.far_load_ff,
                                 library[cell].capacitances[pin][index])
                quiet = quiet_far_node_model(geometry, net.length_um, load)
                tau_slow, tau_fast, tau_z = quiet.time_constants()
                admittance = line_admittance(geometry, 2, net.length_um, load)
                for slew in net.slews_ps:
                    driver = driver_output(arc, edge, slew * 1e-12, admittance, 0.0)
                    ratios = np.array([tau_fast, tau_z, driver.tau_s]) / tau_slow
                    low = np.minimum(low, ratios)
                    high = np.maximum(high, ratios)
                    count += 1
    names = ("fast_ratio", "zero_ratio", "input_ratio")
    return {name: (float(a), float(b)) for name, a, b in zip(names, low, high)}, count
