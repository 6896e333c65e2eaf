"""The quiet-line model: one wire with its coupling grounded (the paper, Section 3.1)."""

from .moments import PiLoad, line_moments
from .reduce import P2_READING, direct_two_pole

OHM_PER_UM = 1e6
FARAD_PER_FF_PER_UM = 1e-9
METRE_PER_UM = 1e-6


def pi_load(load_ohm, near_ff, far_ff):
    return PiLoad(near_ff * 1e-15, load_ohm, far_ff * 1e-15)


def quiet_line_model(r_ohm_per_um, c_ff_per_um, length_um, load, reading=P2_READING):
    moments = line_moments(r_ohm_per_um * OHM_PER_UM, c_ff_per_um * FARAD_PER_FF_PER_UM,
                           length_um * METRE_PER_UM, load, count=4)
    return direct_two_pole(moments, reading)


def edge_fraction(threshold, edge):
    """Share of the swing covered when a rising or falling edge crosses `threshold` (a fraction of vdd)."""
    if edge == "rise":
        return threshold
    if edge == "fall":
        return 1.0 - threshold
    raise ValueError(f"edge {edge!r} is neither rise nor fall")
