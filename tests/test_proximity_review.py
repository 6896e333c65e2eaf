import pytest

from dacrel.bench.line import error_ratio
from dacrel.geometry.record import Geometry
from dacrel.lines.proximity import CoupledWaveform, edges, proximity_model, quiet_guess
from dacrel.lines.quiet import pi_load
from dacrel.lines.table import default_table
from dacrel.lines.waveforms import exponential_time_constant
from dacrel.spice.coupled import CoupledCase, coupled_delays, glitch_peak

# Cases from the review of the coupled lines, built on s8c055 of a seed-8 draw:
# met2 at minimum pitch, 429.541 ps victim, 101.228 ohm 120.032/68.94 fF load.
MET2 = Geometry("met2_s0p14", "met2", 0.14, 0.14, (0.9, 0.9, 0.9), (0.041387, 0.00480384, 0.041387),
                0.113637, 0.113637, 0.0)
LOAD = (101.228, 120.032, 68.94)
VICTIM_PS = 429.541
V_IL = 0.386624


def deck_case(name, scenario, length_um, aggressor_ps, onset_s, thresholds=(V_IL,)):
    return CoupledCase(name=name, r_ohm_per_um=MET2.r_ohm_per_um, c_ground_ff_per_um=MET2.c_ground_ff_per_um,
                       c12_ff_per_um=MET2.c12_ff_per_um, c23_ff_per_um=MET2.c23_ff_per_um,
                       c13_ff_per_um=MET2.c13_ff_per_um, length_um=length_um, load=("pi",) + LOAD,
                       victim_transition_ps=VICTIM_PS, aggressor_transition_ps=aggressor_ps, scenario=scenario,
                       onsets_s=(onset_s, onset_s), edge="rise", thresholds=thresholds)


def model_delay(length_um, aggressor_ps, onset_s, fraction):
    load = pi_load(*LOAD)
    victim = exponential_time_constant(VICTIM_PS * 1e-12)
    aggressors = tuple(exponential_time_constant(value * 1e-12) for value in aggressor_ps)
    model = proximity_model(MET2, length_um, load)
    waveform = CoupledWaveform(model, edges("same", victim, aggressors, (onset_s, onset_s)))
    guess = quiet_guess(default_table(), MET2, length_um, load, victim, fraction)
    return waveform.crossing(fraction, guess).delay


# The glitch alone peaks at 0.3862 of the supply, just under V_il, and the
# victim crosses on its flat shoulder, where the three-pole modes leak a little
# too early. Kept as the listed miss miss:flat_shoulder_crossing.
@pytest.mark.xfail(strict=True, reason="listed miss miss:flat_shoulder_crossing")
def test_same_direction_crossing_on_a_flat_glitch_shoulder(tmp_path):
    aggressor_ps, onset_s = (255.336, 253.344), -1572.2e-12
    reference = coupled_delays(deck_case("shoulder", "same", 4350.0, aggressor_ps, onset_s),
                               cache_dir=tmp_path / "cache", run_dir=tmp_path / "run").delays_s[V_IL]
    model = model_delay(4350.0, aggressor_ps, onset_s, V_IL)
    assert error_ratio(model, reference) <= 1.0, f"model {model * 1e12:.2f} ps, ngspice {reference * 1e12:.2f} ps"


def test_glitch_reaching_the_threshold_is_a_noise_failure(tmp_path):
    # the review's tangent case, where model and ladder took different branches
    # (-445.4 against -6.0 ps) and a longer line never settled
    peak = glitch_peak(deck_case("tangent", "glitch", 4415.4, (55.0, 55.0), -1691.9e-12),
                       cache_dir=tmp_path / "cache", run_dir=tmp_path / "run")
    assert peak.crosses(V_IL, 1.8, "rise")
    assert peak.peak_v < 0.40 * 1.8
