"""The delay methods of the study, each read from the same case and geometry."""

from ..lines.delay import quiet_crossing
from ..lines.moments import line_moments
from ..lines.proximity import (SCENARIOS, CoupledWaveform, edges, per_transfer_model, proximity_model,
                               quiet_guesses)
from ..lines.quiet import FARAD_PER_FF_PER_UM, METRE_PER_UM, OHM_PER_UM, pi_load, quiet_line_model
from ..lines.reduce import P2_READING
from ..lines.waveforms import exponential_time_constant

# Each coupled method reduces every mode; quiet_line is the paper's Section 3.1
# with the coupling grounded, and the Elmore pair give a 50% delay only.
COUPLED_METHODS = ("proximity", "two_pole_mode", "per_hij")
METHODS = COUPLED_METHODS + ("quiet_line", "elmore", "elmore_switch")
HALF_SWING_ONLY = ("elmore", "elmore_switch")

# Miller factors on the victim's coupling for the switched Elmore delay
SWITCH_FACTORS = {"quiet": 1.0, "same": 0.0, "opposite": 2.0}

LABELS = {
    "proximity": "proximity model (modes at 3, 2 or 1 poles)",
    "two_pole_mode": "two poles per mode (the paper's formulas)",
    "per_hij": "two poles per H_2j (the paper's own variant)",
    "quiet_line": "quiet-line model (coupling grounded)",
    "elmore": "Elmore (coupling grounded)",
    "elmore_switch": "Elmore with switch factors 0 and 2",
}


def model_edges(case, scenario):
    """Normalised model inputs, read from the same onsets as the deck."""
    victim = exponential_time_constant(case.victim_transition_ps * 1e-12)
    aggressors = tuple(exponential_time_constant(value * 1e-12) for value in case.aggressor_transition_ps)
    onsets = case.onsets_s if case.onsets_s is not None else (0.0, 0.0)
    return edges(scenario, victim, aggressors, onsets)


def elmore_delay(geometry, length_um, load, coupling_factor=1.0):
    """First moment of the victim's far end, its coupling grounded and scaled by coupling_factor."""
    if coupling_factor < 0.0:
        raise ValueError(f"a switch factor of {coupling_factor} is not a capacitance scale")
    capacitance = geometry.c_ground_ff_per_um[1] + coupling_factor * (geometry.c12_ff_per_um +
                                                                       geometry.c23_ff_per_um)
    moments = line_moments(geometry.r_ohm_per_um[1] * OHM_PER_UM, capacitance * FARAD_PER_FF_PER_UM,
                           length_um * METRE_PER_UM, load, count=2)
    return -float(moments[1])


def coupled_model(method, geometry, length_um, load, reading):
    if method == "proximity":
        return proximity_model(geometry, length_um, load, reading=reading)
    if method == "two_pole_mode":
        return proximity_model(geometry, length_um, load, orders=(2,), reading=reading)
    return per_transfer_model(geometry, length_um, load, reading=reading)


def model_delays(case, geometry, method, table, fractions, reading=P2_READING):
    """{(scenario, fraction): delay in s} of one method, and the orders of the poles it used.

    fractions maps each scenario to the shares of the swing at which it is scored.
    A method that gives a 50% delay only answers at 0.5 and leaves the rest out.
    """
    if method not in METHODS:
        raise ValueError(f"unknown method {method!r}")
    load = pi_load(case.load_ohm, case.near_load_ff, case.far_load_ff)
    victim = exponential_time_constant(case.victim_transition_ps * 1e-12)
    delays = {}

    if method in HALF_SWING_ONLY:
        for scenario, wanted in fractions.items():
            factor = SWITCH_FACTORS[scenario] if method == "elmore_switch" else 1.0
            if 0.5 in wanted:
                delays[(scenario, 0.5)] = elmore_delay(geometry, case.length_um, load, factor)
        return delays, ()

    if method == "quiet_line":
        model = quiet_line_model(geometry.r_ohm_per_um[1], geometry.victim_grounded_ff_per_um, case.length_um,
                                 load, reading)
        for scenario, wanted in fractions.items():
            for fraction in wanted:
                delays[(scenario, fraction)] = quiet_crossing(table, model, victim, fraction).delay
        return delays, (1 if model.one_pole_limit else 2,)

    model = coupled_model(method, geometry, case.length_um, load, reading)
    wanted = sorted({fraction for scenario in SCENARIOS for fraction in fractions.get(scenario, ())})
    guesses = quiet_guesses(table, geometry, case.length_um, load, victim, wanted, reading)
    for scenario in SCENARIOS:
        if not fractions.get(scenario):
            continue
        waveform = CoupledWaveform(model, model_edges(case, scenario))
        for fraction in fractions[scenario]:
            delays[(scenario, fraction)] = waveform.crossing(fraction, guesses[fraction]).delay
    return delays, model.orders
