"""The chain's far-node model with the study's ideal sources, against the three-line ladder read at the far node."""

from pathlib import Path

import pytest

from dacrel.cells.states import LINE_PINS, read_record, single_states
from dacrel.cells.tables import read_cells
from dacrel.drivers.chain import quiet_far_node_model, read_thresholds
from dacrel.drivers.run import DriverSetup, victim_side
from dacrel.geometry.record import load_record
from dacrel.lines.delay import quiet_crossing
from dacrel.lines.proximity import CoupledWaveform, proximity_model
from dacrel.lines.quiet import pi_load
from dacrel.lines.table import default_table
from dacrel.spice.cache import cached_run
from dacrel.spice.coupled import check_final_values, coupled_delays, render_coupled_deck, time_origin
from dacrel.spice.ladder import crossings, double_until_settled
from dacrel.study.cases import aligned, study_draw
from dacrel.study.methods import model_edges
from dacrel.study.references import coupled_case
from dacrel.study.run import error_ratio

ROOT = Path(__file__).resolve().parents[1]
CACHE = str(ROOT / "build" / "cache")
RUN = str(ROOT / "build" / "run" / "tests")
V_IL = round(0.6959 / 1.8, 6)


def far_node_delays(case):
    """The ladder's delays to the pi's far node: the renderer's deck with its far-end measures moved there."""
    origin = time_origin(case)

    def delays_at(sections):
        text = render_coupled_deck(case, sections).replace("when v(out2)=", "when v(far2)=")
        measures = cached_run(text, RUN, CACHE).measures
        check_final_values(case, measures)
        inputs, outputs = crossings(case, measures)
        return {x: (outputs[x] - origin) - (inputs[x] - origin) for x in case.thresholds}

    sections, history = double_until_settled(delays_at)
    return history[sections]


@pytest.fixture(scope="module")
def case_and_record():
    record = load_record()
    case = study_draw(record)[1]
    # the study aligns on the line's end, as its own ladders measure it
    quiet = coupled_case(case, record[case.geometry], "quiet", "rise", (0.5,))
    anchor = coupled_delays(quiet, cache_dir=CACHE, run_dir=RUN).delays_s[0.5]
    return aligned(case, float(anchor)), record


@pytest.mark.parametrize("scenario", ["quiet", "same", "opposite"])
def test_ideal_sources_reach_the_far_node_as_the_ladder_does(case_and_record, scenario):
    case, record = case_and_record
    geometry = record[case.geometry]
    load = pi_load(case.load_ohm, case.near_load_ff, case.far_load_ff)
    reference = far_node_delays(coupled_case(case, geometry, scenario, "rise", (V_IL, 0.5)))
    model = proximity_model(geometry, case.length_um, load, far_node=True)
    waveform = CoupledWaveform(model, model_edges(case, scenario))
    quiet = quiet_far_node_model(geometry, case.length_um, load)
    edges = model_edges(case, scenario)
    for x in (V_IL, 0.5):
        guess = quiet_crossing(default_table(), quiet, edges[1].time_constant, x).time
        delay = waveform.crossing(x, guess).delay
        assert error_ratio(delay, reference[x]) <= 1.0, (x, delay, reference[x])


def test_the_far_node_is_later_than_the_line_end(case_and_record):
    case, record = case_and_record
    geometry = record[case.geometry]
    load = pi_load(case.load_ohm, case.near_load_ff, case.far_load_ff)
    end = proximity_model(geometry, case.length_um, load)
    far = proximity_model(geometry, case.length_um, load, far_node=True)
    edges = model_edges(case, "quiet")
    assert CoupledWaveform(far, edges).crossing(0.5, 1e-9).delay > CoupledWaveform(end, edges).crossing(0.5, 1e-9).delay


# the net's side state

@pytest.mark.parametrize("cell", ["a222oi_1", "mux2i_2", "inv_4"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_nets_side_state_is_the_tables_recorded_state(cell, edge):
    record = load_record()
    library = read_cells(ROOT / "lib" / "dacrel_hd__tt_025C_1v80.lib", [cell])
    states = read_record(ROOT / "lib" / "states_tt.csv", single_states([cell], cache_dir=CACHE, run_dir=RUN))
    setup = DriverSetup(record=record, library=library, kit=None, states=states,
                        thresholds={cell: read_thresholds(ROOT / "lib" / "thresholds_tt.csv", cell, LINE_PINS[cell])},
                        header_threshold=0.5, table=None)
    case = aligned(study_draw(record)[0], 1e-9)
    victim, side = victim_side(setup, cell, case, edge)
    table = library[cell].arc(LINE_PINS[cell]).tables["cell_" + edge]
    i, j = table.nearest(victim.input_slew_s, victim.ceff_f)
    if cell == "inv_4":
        assert side == ()
        return
    rows = [line.split(",") for line in (ROOT / "lib" / "states_tt.csv").read_text().splitlines()
            if line.startswith(f"{cell},{LINE_PINS[cell]},{edge},")]
    found = [row[5] for row in rows if abs(float(row[3]) * 1e-9 / table.index_1[i] - 1) < 1e-5
             and abs(float(row[4]) * 1e-12 / table.index_2[j] - 1) < 1e-5]
    assert len(found) == 1
    assert " ".join(f"{name}={level}" for name, level in side) == found[0]
