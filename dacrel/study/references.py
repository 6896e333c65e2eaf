"""Three-line ngspice ladders for the study's cases, exponential or ramp driven."""

import math

from ..spice.coupled import CoupledCase, run_coupled_cases, run_glitch_cases
from ..spice.errors import JobError
from ..spice.ladder import LN9, RAMP_SPAN

VDD = 1.8
SHAPES = ("exp", "ramp")

# 50% point of each input after its start, per second of 10 to 90% time
EXP_HALF = math.log(2.0) / LN9
RAMP_HALF = 0.5 / RAMP_SPAN


def shape_onsets(case, shape):
    """Aggressor starts for `shape`, placed so that every input crosses 50% when its exponential does.

    A ramp reaches 50% later after its start than the exponential of the same
    10 to 90% time, and by an amount that grows with the transition, so each
    ramp is moved against the victim's own by the difference.
    """
    onsets = case.onsets_s if case.onsets_s is not None else (0.0, 0.0)
    if shape == "exp":
        return tuple(onsets)
    if shape != "ramp":
        raise ValueError(f"{case.name}: input shape must be one of {SHAPES}, got {shape!r}")
    victim = case.victim_transition_ps * 1e-12
    return tuple(onset + (EXP_HALF - RAMP_HALF) * (transition * 1e-12 - victim)
                 for onset, transition in zip(onsets, case.aggressor_transition_ps))


def coupled_case(case, geometry, scenario, edge, thresholds, shape="exp"):
    """The reference deck's case; its onsets are the aligned case's own."""
    tag = "" if shape == "exp" else f"-{shape}"
    return CoupledCase(
        name=f"{case.name}-{scenario}-{edge}{tag}",
        r_ohm_per_um=geometry.r_ohm_per_um,
        c_ground_ff_per_um=geometry.c_ground_ff_per_um,
        c12_ff_per_um=geometry.c12_ff_per_um,
        c23_ff_per_um=geometry.c23_ff_per_um,
        c13_ff_per_um=geometry.c13_ff_per_um,
        length_um=case.length_um,
        load=("pi", case.load_ohm, case.near_load_ff, case.far_load_ff),
        victim_transition_ps=case.victim_transition_ps,
        aggressor_transition_ps=case.aggressor_transition_ps,
        scenario=scenario,
        onsets_s=shape_onsets(case, shape),
        edge=edge,
        shape=shape,
        vdd=VDD,
        thresholds=tuple(thresholds),
    )


def reference_delays(jobs, record, workers, cache_dir="build/cache", run_root="build/run"):
    """{(case, scenario, edge, shape): CoupledResult or JobError}; jobs are (case, scenario, edge, thresholds, shape)."""
    decks = [coupled_case(case, record[case.geometry], scenario, edge, chosen, shape)
             for case, scenario, edge, chosen, shape in jobs]
    results = run_coupled_cases(decks, workers=workers, cache_dir=cache_dir, run_root=run_root, keep_errors=True)
    return {(case.name, scenario, edge, shape): result
            for (case, scenario, edge, _, shape), result in zip(jobs, results)}


def glitch_peaks(jobs, record, workers, cache_dir="build/cache", run_root="build/run"):
    """{(case, edge, shape): GlitchResult or JobError} of the held victim; jobs are (case, edge, thresholds, shape)."""
    decks = [coupled_case(case, record[case.geometry], "glitch", edge, chosen, shape)
             for case, edge, chosen, shape in jobs]
    results = run_glitch_cases(decks, workers=workers, cache_dir=cache_dir, run_root=run_root, keep_errors=True)
    return {(case.name, edge, shape): result for (case, edge, _, shape), result in zip(jobs, results)}


def failed(result):
    return isinstance(result, JobError)
