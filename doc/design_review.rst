Design review
=============

Before design work the plan was broken on concrete cases (Magic extractions, numpy moment calculations and ngspice decks), with only the requirements and the plan to go on. The table keeps each fault that held, its fix and what covers it. "Now" marks a finding covered by what has landed (the single line, then the coupled lines). "Later" marks one whose part is not built yet. Its covering test or run lands with that part, which stands in ``signoff/pending`` until then.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 1
     - A two-pole fit of each H_ij fails at minimum pitch (coupling 97% of the victim's C). At 1 mm with a 150 ohm, 250/250 fF pi load p2 = -4.45e9 1/s, and p2 <= 0 in 28 to 71% of quiet cases.
     - high
     - Reduce each mode of R C with one shared load and sum through T. The per-H_ij fit stays as the paper's variant, reported and not gated.
     - ``tests/test_coupled.py`` (modal sum against the vector recursion, m0 to m5 of every H_ij); proximity bench on the study draw, where the per-H_ij variant gives worst ratios of 2.01, 4.51 and 1.82 (quiet, same, opposite) against 0.140, 0.514 and 0.089 per mode
     - now
   * - 2
     - A mode that is a lumped load behind a light line gives p2 <= 0 even alone (even mode, 1.62 mm, 94 ohm, 134/216 fF).
     - medium
     - The formulas' one-pole limit (k2 = 0), counted per case.
     - ``tests/test_reduce.py`` (that case's even mode, and a case just past each condition); the line bench prints one_pole_modes
     - now
   * - 3
     - Dropping m3 makes p1 = -m2/0 infinite in every case, so the fault can only crash.
     - high
     - Benches exit zero when their simulations ran and print fit_errors, gated at zero. The reduction refuses m3 = 0 as a fit error.
     - ``[[fault]] fourth_moment`` against ``spec:line_fit_errors``, run by signoff
     - now
   * - 4
     - Aggressors change the driver delay and the receiver slew, which wire triples cannot carry (inv_4 into 1 mm).
     - high
     - OpenSTA reads the SPEF for min with coupling x0 and for max with x2; the Liberty transition axis runs to 5 ns. Grounded coupling still cannot carry the driver (row 38), so NET.sdf annotates the victim's whole path from the playback, and the x0 and x2 SPEFs give OpenSTA only its slews.
     - paths bench (``python3 -m dacrel.bench paths``), gated at 10% by ``signoff/gates/paths.toml``; CI times the path list's first three nets, ``make`` all ten
     - now
   * - 5
     - ngspice EXP sources fall back after one step without TD2 (EXP(0 1.8 1n 100p) reads -1.7e-13 V at 4 ns).
     - medium
     - Every EXP source is written with TD2 and TAU2 past the stop time, and every deck measures its source at the stop time.
     - ``tests/test_spice.py`` (each source at its final value at the stop time)
     - now
   * - 6
     - Early same-direction aggressors make delays negative or near zero, where a 0.5% stop rule never settles (3 mm moved 23.7 to 10.5 ps from N = 8 to 256).
     - medium
     - Stop on the larger of 0.5% and 0.1 ps; past N = 1024 is an error. The Newton bracket reaches before the input crossing, and such cases are their own class.
     - ``tests/test_spice.py`` (stop rule and cap); ``tests/test_proximity.py`` (5 mm, 50 ps aggressors at st = -1 gives -1203 ps at inv_4's V_il); ``tests/test_coupled_ladder.py`` (the ladder settles on early cases). At 50% the review's case is not negative in the ladder (+589 ps), kept as ``miss:negative_delay_at_half``
     - now
   * - 7
     - tau_z of a coupling term is a quotient of round-off (b0 of 4.5e-17, 0 or 5.6e-17).
     - medium
     - Pole-residue form throughout; tau_z only where m0 is not zero.
     - ``tests/test_reduce.py`` (b0 exactly zero gives no tau_z); ``tests/test_coupled.py`` (H21 from the vector recursion has m0 = 0, finite residues and no tau_z)
     - now
   * - 8
     - The onset st/Delta(1) has no single Delta(1): model and reference quiet delays differ by 15 ps at 5 mm.
     - medium
     - Onsets are turned into seconds once per case from the ngspice quiet delay and stored in the case.
     - ``tests/test_proximity_bench.py`` (the aggressor delays in the rendered deck equal the model's onsets); ``tests/test_coupled_ladder.py`` (the onsets that ngspice ran, read from the sources' own crossings)
     - now
   * - 9
     - Thresholds of multi-input and two-stage cells (a222oi_1 A1 with B1 = B2 = 1 never reaches gain one; buf_8's pair is 26 mV apart).
     - medium
     - Sensitising side state from the function, both mux2i_2 S states recorded, and the 10 to 90% fit where the pair is closer than 10% of the swing.
     - ``tests/test_thresholds.py`` (inv_4 at 0.6959/0.8757 V against 0.695/0.875 V, against ngspice's .tf gain within 1 mV and against a slow transient ramp within 5 mV; a222oi_1 A1 with B1 = B2 = 1 fails naming pin and state); ``tests/test_logic.py`` (sensitising states from the truth table, both mux2i_2 S states); ``lib/thresholds_tt.csv`` for every pin. The 10 to 90% fit belongs to the real-driver step.
     - now
   * - 10
     - Conditional arcs blow the characterisation budget (11,220 transients, 23 to 40 min a corner on 2 cores).
     - high
     - Default arcs at the slowest side state; the full library by ``make lib``; CI rebuilds a sample held by ``[[rebuilt]]``.
     - CI timing in the closing note of the Liberty work; ``[[rebuilt]]`` of ``lib/sample/``
     - now
   * - 11
     - Grid refinement has no floor where a delay crosses zero (inv_4 cell_fall from -53.7 to 1034 ps).
     - medium
     - Refine on the larger of 2% and 1 ps. The cap of 15 points per axis and the rule that added whole centres were replaced by rows 44 and 45.
     - ``tests/test_nldm.py`` (refinement across a zero crossing, the bound just inside and past, the cap)
     - now
   * - 12
     - The crossing table assumed tau2 < tau1 and tau_z > 0 (1 mm, 50 ohm, 50/50 fF gives tau2/tau1 = 7.2; an open line has tau_z = -0.098 tau1).
     - medium
     - Axes normalised by the slower pole, sized from a sweep of the whole range, negative tau_z included; a query outside an axis is an error.
     - ``tests/test_table.py`` (off the grid in every axis and the last interval, just past each axis, sweep inside the axes, poles in both orders)
     - now
   * - 13
     - Fault copies would recompute every reference (about 10 min each on 2 cores).
     - medium
     - ``make test`` runs the benches, which fill the cache, before signoff copies the project.
     - CI timing in the closing note
     - now
   * - 14
     - An editable install would run the original code in a fault copy.
     - high
     - The package runs as ``python3 -m dacrel`` from the root and is never installed.
     - every ``[[fault]]`` fails its row in ``signoff run``
     - now
   * - 15
     - Magic reports the second-neighbour capacitance as zero by construction.
     - medium
     - A 2-D field solve gives c13/c12 against the 0.10 limit.
     - geometry bench; ``tests/test_field.py`` (wide plates within 2% of eps W/h). The solve gives c13/c12 of 0.105 to 0.187, past the limit, so the geometry gate is not yet included (``step1:second_neighbour``)
     - now
   * - 16
     - Two poles per mode are short for same-direction aggressors at low thresholds (12 of 199 edges past the bound, worst ratio 5.8).
     - high
     - Three poles per mode from m0 to m5 where real and decaying, the paper's formulas otherwise; order counts reported.
     - proximity bench on the study draw (same-direction worst ratio 0.514 with three poles, 2.07 with two poles per mode); ``tests/test_coupled.py`` (complex and growing poles fall to two)
     - now

Not taken: drawing the study only at the paper's 0.7 um spacing. Minimum pitch is what a foundation IP team must time, so it stays in the draw and the gates hold there.

Not confirmed: a reported 71% share of failing H22 fits, which assumed a ground term of 0.025 fF/um. Our extraction gives 0.0073 fF/um for the middle line (``layouts/rc_record.csv``), and the fix is the same.

Second review
-------------

A second reading of the plan raised three cases. Cases 17 and 18 were run as the shortest simulation that shows them. Their decks and the driver that writes and runs them are in ``tests/cases/review/`` (``python3 tests/cases/review/run_review.py``, ngspice 45, tt, 25 C, N = 64 checked at N = 128, about 4.5 minutes on 8 cores). The driver is not part of CI. Case 19 is a test.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 34 8 30 18 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 17
     - The SDF max searches onsets only over -1 to 0.5 of the quiet delay. On 3 mm of minimum-pitch met1 with a 50 fF, 100 ohm, 50 fF load, near-step edges and falling aggressors, the quiet 50% delay is 761.8 ps and the last crossing is 1853 ps at st/Delta(1) = 0.5, 2301 ps at 1.5, 2547 ps at 2 and 3038 ps at 3. The glitch alone bottoms at 1.05 V and never crosses; the pull-back comes from an aggressor that lands while the victim is still rising. A search to 0.5 is 64% short, and a paths bench aligned as the SDF case repeats it.
     - high
     - The SDF search must widen its onset range until each extreme lies inside it (or take stated arrival windows), and report nets whose glitch alone crosses the threshold. The study draw stays as it is. The alignment search extends its lags past whichever end the extreme lies at, and a search that has not bracketed its extreme within its count of decks is undecided and fails the paths bench.
     - ``tests/test_outputs_searches.py`` (inv_4 into that net with 10 ps inputs: each extreme strictly inside its search's lags, the greatest past st/Delta(1) = 0.5); ``tests/test_outputs_alignment.py``
     - now
   * - 18
     - A macromodel that realises only H_ij draws no current, so the driver switches unloaded and feels no aggressor. With inv_4 driving 1 mm (125 ps ramp), the ladder gives a driver delay of 307 ps quiet and 1065 ps opposite on the rising output, while the macromodel's driver takes 33 ps in every case; driver input to receiver output comes out 38 to 83% short. The plan's 403 and 809 ps were not reproduced for either edge.
     - high
     - Reduce the near-end admittance Y_ij(s) from the same recursion and place it in NET.sub; compare playback with the ladder from driver input to receiver output.
     - ``tests/test_outputs_macromodel.py`` (the subcircuit's AC response against its moments); the playback bench (``signoff/gates/playback.toml``) and its planted fault ``admittance_dropped``, which the gate catches at 107.0 times the bound (signoff's fault run at 5260afa, lead runs included)
     - now
   * - 19
     - The cache key held only the deck text and the ngspice version, so a netlist rewritten at the same included path returned stale measurements.
     - high
     - The key also holds the content of every file the deck includes, directly or through another file; a missing include is an error.
     - ``tests/test_spice.py`` (changing an included file runs again)
     - now

Review of the coupled lines
---------------------------

The coupled-line work changed the architecture in places, so once it ran we tried to break it the same way. The hunt covered near-tangent glitches, the sampled last crossing, the three-pole rule, onset and edge senses, a non-zero c13, ladder settling, stop times, the Newton budget and the crossing table's range, with concrete cases worked through the code, and the study's ranges were drawn again with seeds 3 to 12 (a probe, not a gate) with ngspice ladders for every case. Other parts of the code were not gone through. The probe's scripts stayed outside the project. Rows 26 to 29 were found while building.

.. list-table:: Review of the coupled lines
   :header-rows: 1
   :widths: 4 34 8 30 18 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 20
     - The one-pole limit was taken wherever m2^2 <= m1 m3, although p2 was a positive decay rate there (a heavy pi load's own pole). 1.34 mm of met1 at 0.42 um, 126 ohm, 64/242 fF (seed 3, case 37): same-direction 273.2 ps against 258.1 ps in ngspice, ratio 1.17; 8 gated edges past the bound over seeds 3 to 12, all of this kind.
     - high
     - The limit is taken only for p2 <= 0 or where m2^2 and m1 m3 agree to 1e-9. The crossing table's fast and zero axes were widened for the positive zeros. With two poles that case gives 258.2 ps.
     - ``tests/test_reduce.py`` (positive residues keep two poles; the degenerate limit just either side); ``make tune`` figures in doc/method.md
     - now
   * - 21
     - Same-direction aggressors whose glitch alone peaks just under V_il: the victim crosses on the flat shoulder, where the three-pole modes leak about 3e-4 of the swing too early. 4.35 mm of met2 at minimum pitch: -34.5 ps against -24.4 ps, ratio 5.05. Four- and five-pole fits gave no change.
     - medium
     - None found. The class is rare in the draws (no gated edge of seeds 1 to 12), and kept as a listed miss.
     - ``tests/test_proximity_review.py`` (expected to fail); pending row ``miss:flat_shoulder_crossing``
     - now
   * - 22
     - Where the glitch alone crosses a threshold, model and ladder can land on different sides of a tangency (-445.4 against -6.0 ps), and a ladder 2 um longer never settled, which aborted the whole bench.
     - medium
     - Such a net is a functional noise failure, as for the SDF. The bench runs a glitch ladder per case and edge (victim held, peak settled to 0.5 mV) and counts, without simulating or scoring, every same-direction edge whose threshold the glitch reaches.
     - ``tests/test_proximity_review.py`` (that case is classified); ``tests/test_coupled_ladder.py`` (glitch decks, peak against the model within 2 mV, threshold just either side); bench figure ``noise_failures``
     - now
   * - 23
     - Round-off at the root put a Newton step on a bracket end, and bisection took 32 more evaluations (study case 62, opposite, V_il: 37 of the 50 allowed).
     - low
     - A step under the time tolerance is taken before the bracket test.
     - ``tests/test_proximity.py`` (that case in 10 evaluations or fewer)
     - now
   * - 24
     - The sampled confirmation can miss a dip narrower than the sample spacing: 3 mm of minimum-pitch met1, opposite aggressors at st/Delta(1) = 3.28, a valley 0.58 ps wide against 0.84 ps between samples, 4.7e-8 below one half; the model returned 772.8 ps against its own last crossing at 3121.3 ps.
     - low
     - None for the study, whose onsets end at 0.5. The SDF onset search reaches such onsets and must sample finer there.
     - pending row ``miss:sdf_onset_search``
     - later
   * - 25
     - The crossing table has no entry for a quiet guess past its input axis (500 um of met1 at 0.42 um, 500 ps, 50 ohm, 50/50 fF: tau_in/tau_slow = 3.96), and the coupled solve then fails although Newton does not need the guess.
     - low
     - None. The case lies outside the study's lengths, and a query off the table stays an error.
     - none
     - none
   * - 26
     - ngspice reads an EXP delay of zero as one time step, so a source at t = 0 starts late against the others (11.5 ps of onset and 2.6 ps of delay on a 5 mm case at N = 32).
     - medium
     - Every source of the three-line deck starts one step in. The single-line deck keeps its source at zero, which moves its input and output times together and leaves its delays alone.
     - ``tests/test_coupled_ladder.py`` (the onsets that ngspice ran, within 0.1 ps)
     - now
   * - 27
     - The second neighbour is not small on sky130: the field solve gives c13/c12 of 0.105 to 0.187 over the four geometries, against the specification's 0.10, and a boundary-element solve agrees within 1% at minimum-pitch met1. Adding the field's c13 to both model and ladder, on 30 cases of the study draw, moved the worst ratios by 0.001 and the ngspice delays by 0.05 ps at most.
     - medium
     - The geometry gate is not included until the bound is decided; a bound of 0.20, twice the specification's, is asked for with this reason.
     - geometry bench; ``tests/test_field_second_opinion.py``; pending rows ``step1:second_neighbour`` and ``miss:record_c13``
     - now
   * - 28
     - The field solve's middle-line ground term is 1.78 to 3.15 times Magic's, past the factor of 1.5 of the second opinion.
     - low
     - None. Model and ladder read Magic's record, so comparisons hold. The boundary-element solve gives the field's value.
     - ``tests/test_field.py`` (expected to fail); pending row ``miss:field_middle_ground``
     - now
   * - 29
     - The first review's negative-delay case (5 mm, 50 ps same-direction aggressors at st = -1) is not negative at 50% in the ladder (+589.2 ps; the glitch alone peaks at 0.706 V). With a 50 ohm, 50/50 fF load and a 300 ps victim it is negative at inv_4's V_il (-1203 ps in the model).
     - low
     - The Newton and ladder tests use V_il; the 50% case stays in as a listed miss.
     - ``tests/test_coupled_ladder.py`` (expected to fail); ``tests/test_proximity.py``; pending row ``miss:negative_delay_at_half``
     - now

Review of the study
-------------------

The study put the bench's pipeline under new callers, a second input shape and a benchmark, so we tried to break those parts on concrete cases worked through the code: the ramp's placement, noise classification per shape, the Elmore node, timing with a warm cache, a killed or failed run and the report's place. The other code was not gone through again.

.. list-table:: Review of the study
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 30
     - Ramps started at the exponentials' onsets move every aggressor against the victim: a ramp crosses 50% at 0.625 of its 10 to 90% time and the exponential at 0.315, so a 450 ps aggressor against a 50 ps victim lands 124 ps off, and the shape comparison would carry an alignment error.
     - high
     - Each ramp starts where its 50% point falls on its exponential's.
     - ``tests/test_study.py`` (hand offsets of 30.95 and -77.38 ps); ``tests/test_ramp_second_opinion.py``
     - now
   * - 31
     - A ramp's same-direction glitch is not the exponential's, so an edge classified by the exponential glitch alone can score a ramp ladder that is a noise failure.
     - medium
     - Glitch ladders run for each shape, and each shape's same-direction edges are classified by its own.
     - ``tests/test_study.py`` (a glitch that reaches 30% on the ramp only)
     - now
   * - 32
     - The Elmore delay through the pi load's far node adds R_L C_L2 (19.2 ps at 120 ohm, 160 fF), while the ladder is measured at the line's far end.
     - medium
     - The first moment is taken at the line's far end, as the ladder is measured.
     - ``tests/test_study.py`` (hand sum for switch factors 0, 1 and 2)
     - now
   * - 33
     - With a warm cache the ladder time of a case reads as the cache lookup, and the speed ratio would flatter the model by orders of magnitude.
     - high
     - The benchmark reruns every deck of the quiet rising edge's doubling with the cache bypassed.
     - ``make`` (doc/results.md, speed table)
     - now
   * - 34
     - One ladder that does not settle ended the whole run with no report, because the pool raised on the first failing job.
     - medium
     - The study keeps each job's error, marks the case as failed, scores the rest, writes the report and exits with 1. The benches still fail on any failed ladder.
     - ``tests/test_study.py`` (a planted failure in one of three cases); ``tests/test_spice.py``
     - now
   * - 35
     - A run on another draw or case file would overwrite the committed ``doc/results.md``.
     - low
     - Only the study draw writes it by default, and any other run writes ``results.md`` under its build folder.
     - ``tests/test_study.py``
     - now
   * - 36
     - The proximity model takes 20 ms a case in Python, about half of it in the 20000-sample confirmation of the last crossing (a profile of one case), against 245 ms for one settled ladder, a ratio of 12 where 1000 is asked (``make`` at e8d149d).
     - medium
     - None yet. The sampling guards rows 23 and 24 and stays. Listed as ``miss:model_speed``.
     - ``make`` (doc/results.md, speed table)
     - now

Review of the driver and output parts
-------------------------------------

Rows 37 to 42 are findings 20 to 25 of the review of the driver, Liberty, output and budget parts of the plan, which ran short ngspice, numpy and OpenSTA checks before those parts were built. Rows 37 to 39 belong to the outputs step and stand in ``signoff/pending`` until it lands. Row 43 was found while building the Liberty.

.. list-table:: Review of the driver and output parts
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 37
     - The installed OpenSTA ignores ``-coupling_reduction_factor`` except at 0 (inv_4 into 1 mm of minimum-pitch met1: factors 2, 0.5 and 1e-9 all give 242.7 fF and 444.8 ps).
     - high
     - Two SPEF files with the coupling grounded at 0 and 2 times, read with ``-min`` and ``-max``.
     - ``tests/test_outputs_sta.py`` (OpenSTA's wire capacitance of each file by hand, and the victim's max path ordered x0, base, x2); ``python3 -m dacrel.outputs`` in CI reads every listed net's three SPEFs
     - now
   * - 38
     - Grounded coupling at any fixed factor cannot carry the victim's driver under opposite aggressors (three inv_4 drivers, 1 mm: 1168 ps in ngspice, 874 ps from OpenSTA at x2).
     - high
     - The SDF's IOPATH for the victim's driver comes from playback against NET.sub with the aggressors' drivers at the same alignment.
     - paths bench, 10% on the fixed path list (inv_4 into 1 mm, rising wire: OpenSTA's max path with NET.sdf within 0.05% of ngspice's greatest in the run of this step, doc/outputs.md)
     - now
   * - 39
     - Reducing the near-end admittance like a transfer gives no load (1 mm, 9 fF far end: k1 = m0 p1 = 0).
     - high
     - Reduce Y(s)/s per mode and realise series RC branches.
     - ``tests/test_outputs_macromodel.py`` (that case: 72.429 ps against 72.427 ps for a 256-section ladder on today's record); the playback bench
     - now
   * - 40
     - One side state is not the slowest for both output edges (a222oi_1 A1 with A2 = 1: the slowest rise falls 21.5% fast).
     - medium to high
     - Every sensitising state is simulated at every grid and mid-cell point, and each output edge takes its own slowest.
     - ``tests/test_nldm.py`` (the pick with unequal values in both orders, the two edges on different states); signoff's arcs check on a222oi_1 and mux2i_2
     - now
   * - 41
     - The table axes did not cover the study's nets (inv_4 into 5 mm: far-end slew 6.2 to 6.4 ns, driver loads 0.7 to 2.3 pF).
     - medium
     - Transition axis 10 ps to 10 ns and load axis 0.5 fF to 3 pF.
     - ``tests/test_cell_axes.py`` (the study's worst net against both axes); the paths bench, which counts every victim-path lookup off an axis in OpenSTA with the x0 and x2 SPEFs (``off_axis_lookups``, gated at zero in ``signoff/dacrel.toml``)
     - now
   * - 42
     - signoff's rebuilt check compares whole files with the same cells, so a two-cell sample against the six-cell library fails.
     - medium
     - The sample is its own library from the same runs, committed in ``lib/sample/``.
     - ``[[rebuilt]]`` in CI; ``tests/test_library.py`` (its cells equal the full library's)
     - now
   * - 43
     - ABC cannot map onto the six cells: its Liberty reader finds no AND2, NAND2, OR2 or NOR2, and its mapper stops on the first two-input AND node (the same with the kit's own tables for these cells), so Yosys maps no design onto the library.
     - high
     - The library also holds and2_1, characterised and signed off as the others are. ABC needs it present and did not use it in our design. nand2_1 was tried first and failed signoff's check between grid points (cell_fall from A, 33.36 against 35.64 ps at 2.35 ns and 3 fF), so it is not in the library.
     - ``tests/test_yosys_map.py`` (the design maps and is proved equivalent; a copy without and2_1 fails to map)
     - now

Review of the refinement
------------------------

Rows 44 and 45 are findings 26 and 27 of the review that took the parts of the plan changed in its third turn (grid refinement with check points, the five-line check, real cells on the lines). Its figures come from the refinement rule run on our own simulator for inv_4, nand3_2 and clkinv_1. Its findings on the drivers on the lines come into this table with that part. On the five-line check it raised no fault and found two things sound, which the five-line section below takes up. Row 46 was found while building this part, and rows 47 to 49 in the tt library that ``make lib`` wrote.

.. list-table:: Review of the refinement
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 44
     - Rounds of up to 25 values with a check point in every cell break the CI budget. inv_4 A, nand3_2 A and clkinv_1 A each reached 25 x 25 in 9 rounds and 4134 to 4206 transients an arc, and the CI sample would have taken 46 to 74 min on 2 cores.
     - high
     - An axis gains values only where its own edge midpoints miss the larger of 2% and 1 ps, the worst two a round, up to 25. A side state that is never the slowest in the first round drops out of the later rounds. CI rebuilds the sample on the committed axes in one pass, and the rounds and check points run in ``make lib`` only.
     - ``tests/test_nldm.py`` (the worst two edges in both orders, a gain just past and inside the bound, the cap, a dropped state simulated again at new grid points and checks, the one pass); CI prints the sample's transients and wall time
     - now
   * - 45
     - A check at a third of each cell passes tables whose known centres miss (inv_4 A after the rounds: 11 cell_fall centres past 5% or 2 ps, worst -6.21 ps in ngspice against -8.44 ps interpolated at 9.36 ns and 62.4 fF, while all 576 third points passed).
     - medium
     - Every simulated point off the finished grid counts, and two check points a cell at one and two thirds of its width in the logarithm of both axes, each at every side state. An arc with a point past the larger of 5% and 2 ps is left out of the library and listed as ``arc:CELL:PIN:TABLE``.
     - ``tests/test_nldm.py`` (a centre at 5.5% past with its checks inside, a check point just past and just inside); ``tests/test_library.py`` (the committed report against the library and the pending list)
     - now
   * - 46
     - The Yosys map tests hung whenever TERM was unset or dumb, as in CI: yosys-abc's line editor cut the echo of a command line longer than 80 columns, and the script path under pytest's TMPDIR made it so, after which yosys waited on the pipe for good (a TMPDIR of 36 characters or more hung, 35 passed).
     - high
     - Each yosys run gets a TMPDIR of 15 characters under /tmp, and a watchdog kills a yosys that runs 300 s and fails the test with a message.
     - ``tests/test_yosys_map.py`` (the map with TERM unset, dumb and xterm; a long TMPDIR caught by the watchdog; a stuck yosys killed)
     - now
   * - 47
     - A transition table takes the slew of the side state whose delay is slowest, and where two states' delays cross, the slew steps: mux2i_2 S fall_transition from 2070 ps at 9.15 ns to 915 ps at 9.57 ns (249 fF), a222oi_1 B1 fall_transition from 705.1 to 587.9 ps between 0.653 and 0.659 fF at 10 ns. At 9855 ps and 254.8 fF the two mux2i_2 states fall 0.06 ps apart in delay and 2179 against 935 ps in slew. No grid interpolates a step (worst ratios 17.6, 2.83, 4.01 and 2.16).
     - high
     - Open. The three arcs are left out and listed as ``arc:mux2i_2:S:*`` and ``arc:a222oi_1:B1:*``, ``B2:*``. A ``when`` arc per side state would make each table smooth, and the architecture writes each arc once without ``when``, so it needs its own review.
     - ``make lib`` of 2026-12-20 (``lib/arcs_tt.csv``); ``tests/test_library.py`` (the mux2i_2 point by a separate deck)
     - open
   * - 48
     - The refinement spends an axis on a step it cannot resolve: a222oi_1 B1 put 14 of its 18 gained transition values above 8.2 ns, reached 25, and left the cell from 4.87 to 6.58 ns unsplit, where cell_fall misses by 1.67 times the bound (1.06 for B2).
     - medium
     - Open. A rule that stops splitting an edge whose ends hold different slowest states would need its own test on a step; the arcs stay out until then.
     - ``make lib`` of 2026-12-20 (``lib/arcs_tt.csv``)
     - open
   * - 49
     - A cell with an arc left out keeps its other arcs, so a path through the left-out pin is not timed: OpenSTA 3.1.0 gave ``No paths found`` from mux2i_2 S with no warning, and ABC maps onto mux2i_2 and a222oi_1 without one.
     - medium
     - As issue 12 asks: a cell is left out whole only when no arc reaches an output. The output pin names its left-out arcs in a comment, the Liberty writer fails a function input that has neither an arc nor a left-out record, and the pending rows name each arc.
     - ``tests/test_liberty.py`` (an arc missing with no record, left out and written, left out twice, a stranger, every arc left out; the comment written)
     - now

Review of the five-line check
-----------------------------

The same review of the plan's third turn found the five-line finding itself sound (its own 64-section ladders at 150/150 fF gave 6.2 to 6.5 times the bound at 5 mm), and the c13/c12 failure, whose 5% margin lies well above the field solve's 0.8% convergence. The five-line check is covered by ``make``, whose five-line table in ``doc/geometry.md`` (``python3 -m dacrel five-line`` at 46ba6be) gives 6.80 on 5 mm of minimum-pitch met2, and in CI by the geometry bench's subset of 5 mm nets. Once the check ran, it was broken the same way by a review that had no part in building it and went on the requirements and the code: a five-line ladder written apart from the project, and the cases below worked through both. The fixes are in the check, its tests and ``doc/geometry.md``.

.. list-table:: Review of the five-line check
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 50
     - The test of quiet outer lines coupled to the inner pair built its three-line reference from the five-line ground terms alone, so the coupling of lines 2 and 4 to lines 1 and 5 vanished instead of going to ground. On 1 mm of met1_s0p14 with the inner pair switching with the victim it missed by 2.6% (212.24 against 206.95 ps at 50%), and the miss was listed against the model. The review's run put the same net with that coupling in ground at 212.25 ps.
     - medium
     - The reference takes the bus's middle three with their coupling to lines 1 and 5 as ground, and agrees within 0.01%. The listed miss is gone.
     - ``tests/test_five_line.py`` (quiet coupled outer lines against the grounded three-line ladder)
     - now
   * - 51
     - The bus with a quiet outer pair was compared with the three-line solve alone (up to 5.43 times the bound), which mixes a different cross-section with the outer lines' own response, and the first explanation had its sense wrong: quiet outer lines do not slow the inner pair against ground. With lines 1 and 5 taken as ground the three-line ladder is the slower one (5 mm of met2_s0p14 at V_il: 1202 against 1086 ps, 1.94 times the bound).
     - medium
     - A second reference, the bus's middle three with lines 1 and 5 as ground, stands beside the three-line solve, and ``doc/geometry.md`` explains the gap from both.
     - ``make`` (the ``grounded`` table in ``doc/geometry.md``); the geometry bench's ``three_line_grounded`` figures in CI
     - now
   * - 52
     - The outer pair's figure was explained as the outer pair driving the victim's coupling to its second neighbours. Most of it passes through the inner pair instead. In the review's run on 5 mm of met2_s0p14 (inner pair with the victim, rising at V_il), the figure is 1.01 with c13 and c35 as the outer pair's only coupling against 6.80 as solved, and still 5.14 with c13 and c35 moved to ground.
     - medium
     - The check runs the outer pair with c13 and c35 as its only coupling as a control (1.3 to 1.5 at 5 mm without a plane, its worst at a quiet inner pair), and the pending row and the document name both paths.
     - ``make`` (the ``direct`` table); the geometry bench's ``five_line_direct`` figures in CI
     - now
   * - 53
     - The hand check with all lines switching together is dominated by the load (936 of its 1044 ps), so it cannot see the victim's ground term: in the review's run a ladder with that term halved still lands 0.2% from the estimate, and only a doubled one falls outside the 5% (+7.9%).
     - low
     - None. The check is there for the senses, and a quiet or opposite outer pair lands 38% and 79% away. The ground terms are held on the deck's elements.
     - ``tests/test_five_line.py`` (the hand check and the deck elements)
     - now

Checked and found sound by the same review: the five-line deck against the ladder written apart from it (met2_s0p14, 5 mm, inner pair with the victim, N = 256: 1086.31 and 1455.33 ps at V_il with the outer pair quiet and against it, against the project's 1085.88 and 1455.04 ps at N = 16, ratio 6.79 against 6.80), which also agreed within 1 ps on the falling edge, the other inner scenarios, 1 mm and two geometries under the plane; N = 16 against 128 and 256 within 0.5 ps, and a ten times finer time step within 0.04 ps; the plane at the bottoms of met2 and met3, moved by one more doubling by 0.25 to 0.33% and by a gentler grading by 0.20 to 0.25%, and within 0.7% of a boundary-element solve between two planes; the single dielectric, where two dielectrics taken from Magic's overlap capacitances (eps_r of 4.08 and 4.09) moved the outer pair's figures by 0.02; the lines that switch, the thresholds per edge and the reference of every figure; and the CI subset, which holds each geometry's worst case of the outer pair. The review's scripts stayed outside the project, and Magic's extraction and the paper's own figures were not gone through again.

Drivers on the lines
--------------------

Rows 54 to 59 are findings 28 to 30 and 32 to 34 of the reviews of the plan's third turn, on the real cells on the lines, which ran short ngspice and numpy checks before this part was built. Rows 60 to 64 were found while building it. The driver study's figures are the run in ``doc/results.md``.

.. list-table:: Drivers on the lines
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 54
     - The model chain reads the slowest side state while the reference net held the thresholds' state. a222oi_1 A1, rising wire, 100 ps input, 300 fF: 4875 ps in the thresholds' state (A2 = 1, B = C = 0) against 7138 ps in the slowest state (B1 = C1 = 1), which our Liberty holds (7137.8 ps).
     - high
     - The net's side inputs, drivers and receivers alike, hold the state that our Liberty records as slowest for the wire's edge at the grid point nearest the victim driver's looked-up point. The Liberty does not name that state, so ``lib/states_tt.csv`` records it for the line pins with more than one state, each kept value held to the committed table within 1% or 0.5 ps when the record is written.
     - ``tests/test_drivers_ideal.py`` (the net's side state against the record's row at the nearest grid point, a222oi_1, mux2i_2 and inv_4, both edges); ``python3 -m dacrel.cells states``, whose check held the kept states' delays and slews at all 993 grid points of the two arcs (3972 values) to the committed tables; the plan's separate single-cell deck by hand is not written, as that check compares the single-cell decks with the tables at every grid point
     - now
   * - 55
     - Weak drivers fall off the crossing table's input axis, so the chain gives no delay: on 1 mm of met1_s0p42 with a 50 ohm, 50/50 fF pi, tau_in/tau_slow is 3.4 (inv_4), 8.0 (clkinv_1) and 40 (a222oi_1) against an axis that ended at 2.5.
     - high
     - The input axis carries on past 2.5 with its own geometric step to 50.4, the values up to 2.5 unchanged. The driver sweep over the six cells, the sample's nets and that net reaches 39.6.
     - ``tests/test_table.py`` (both sweeps inside the axes, all six cells); ``tests/test_drivers_chain.py`` (that net gives a222oi_1 a delay on both edges)
     - now
   * - 56
     - The driver study's deck cost was understated: one net deck (3 mm, 32 sections, six inv_4 cells) took 10.4 to 10.8 s, 5.4 s of it loading the models, and a222oi_1's windows are about ten times longer.
     - medium
     - The sample is the study draw's first six cases, and the run prints its deck count and CPU time.
     - ``doc/results.md`` (the driver study's run line)
     - now
   * - 57
     - The held deck and the alignment search used different spaces: on inv_4 into 3 mm of minimum-pitch met1 with a 50 ohm, 50/50 fF pi, held high, the glitch reaches 0.882 V with the aggressors aligned and 0.975 V 1 ns apart.
     - high
     - The held deck switches both aggressors together, the worst spacing for equal couplings. The alignment search of the SDF comes with the outputs.
     - ``tests/test_drivers_net.py`` (the study's held decks have both onsets at zero; that net at 0, 0.5 and 1 ns apart, each no failure)
     - now
   * - 58
     - Thresholds on the receiver's input half-classify nets: inv_4's output crosses 50% at an input of 0.79 V, so a glitch to 0.882 V crosses 50% but not V_ih and its output moves only to 0.040 V, and the bare anchor held low reaches 0.752 V, past V_il, while the receiver's output dips only to 1.61 V.
     - high
     - The class is read from the receiver's own output crossing 50%, per polarity, and each polarity is paired with the edges it breaks.
     - ``tests/test_drivers_net.py`` (the class on both sides of 50% for an inverting and a non-inverting cell; the bare anchor held low and the pi anchor held high are no failures); ``tests/test_drivers_chain.py`` (the pairing of polarities and edges); the SDF triple of the 0.882 V net comes with the outputs
     - now
   * - 59
     - The ideal-source figure came from a deck that no stage runs: on the bare anchor the far end reaches 0.550 V with real drivers, 0.904 V with an ideal victim and real aggressor drivers, 0.764 V with the study's ideal 100 ps edges and 1.010 V with an ideal victim and exponentials fitted to inv_4's near end; held low the study's edges give a false failure at 1.026 V against 0.752 V.
     - medium
     - The setups that a stage runs are cases with their expected classes (``tests/cases/drivers/noise_anchor.csv``), and the driver study counts the chain's misses and false alarms both ways. The ideal victim with real aggressor drivers is no stage's setup and is not a case.
     - ``tests/test_drivers_net.py`` (every row of the anchor file)
     - now
   * - 60
     - C_eff by charge matching on the driver's exponential shields most of a resistive net, and the real driver is slower than the Liberty at that C_eff. inv_4 into the study's case s2c000 (2.19 mm of met2_s0p42, 55.5 ohm, 105/181 fF), rising wire, 91.4 ps input: C_eff is 154.6 fF of 620.2 fF, where our Liberty gives 339 ps, while the transistor-level driver takes 552 ps from its input to its output at 50%, which the Liberty gives at 271 fF; a ramp in place of the exponential would match 216 fF. Over the sample the chain's quiet wire delay misses by up to 6.0 times the bound (buf_8) and its quiet stage delay by up to 6.5 (inv_4).
     - high
     - None in this part: the chain is the architecture's, and no gate holds its figures. The playback of the reduced net between the real cells (the outputs) is what times a path, and the miss stands in ``signoff/pending`` as ``miss:driver_chain``.
     - ``doc/results.md`` (the driver study's table); ``make drivers``
     - later
   * - 61
     - The review's figure for the study's ideal edges on the bare anchor (0.764 V held high, 1.026 V held low) had the receiver's pin at the line's end. An open line gives 0.729 and 1.071 V, which would still classify the same but fall outside the anchor's band.
     - low
     - The anchor's ideal-edge rows put the receiver's pin capacitance from our Liberty (8.23 fF) at the line's end, which gives 0.762 and 1.038 V.
     - ``tests/test_drivers_net.py`` (the anchor's study-edge rows, within 0.03 V of the review's figures)
     - now
   * - 62
     - The chain's noise class takes its aggressor exponentials from our Liberty at C_eff, not from a fit to inv_4's near end. They fall with tau = 81 ps and rise with 306 ps, where the review's fit had 368 ps, so on the bare anchor the chain reaches 0.784 V held high (a failure, caught) and 0.834 V held low (a false failure), where the review's chain stayed at 1.010 V and missed the failure.
     - medium
     - The anchor file holds the chain's own classes, and the study counts misses and false alarms per cell. The class that any later stage uses is the transistor-level one.
     - ``tests/test_drivers_net.py`` (the anchor's chain rows)
     - now
   * - 63
     - The Liberty parser raises its own ValueError on a table value that is not a number and its own parse errors on broken text, which a caller catching Liberty errors would miss.
     - low
     - The reader turns both into a Liberty error that names the file and the table.
     - ``tests/test_cell_tables.py`` (a garbled value, a wrong unit, an open cell group, no cell, a missing file)
     - now
   * - 64
     - The kit's mux2i_2 carries two timing groups without ``when`` for S (positive and negative unate), so a reader keyed by related pin keeps one of them silently.
     - low
     - The reader keeps both, and asking for the arc of such a pin is an error. No line pin is such a pin.
     - ``tests/test_cell_tables.py`` (the kit's S refused)
     - now

Review of the library repair
----------------------------

Rows 65 to 67 are findings 41 to 43 of the review of the library repair in the plan, which ran the NLDM decks at every axis corner, the refinement's side states on a222oi_1 A1 and OpenSTA on a resistive net before the repair was built. Rows 68 and 69 were found while building it.

.. list-table:: Library repair
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 65
     - One step limit of stop/1000 for every point moves small-load points by a large share of the bound, because there the stop is 30 to 400 times the output's slew: mux2i_2 S (A0 = 1, A1 = 0) fall_transition at 10 ns and 0.5 fF gives 88.66 ps against 40000 steps at reltol 1e-6, 88.72 ps at stop/4000 and 90.21 ps at stop/1000 (0.35 of the bound); clkinv_1's transitions at 10 ps and 0.5 fF move by 0.10 to 0.13 and a222oi_1 A1 cell_fall at 3.16 ns and 0.5 fF by 0.065. stop/4000 held 0.013 everywhere, and at 3 pF stop/1000 held 0.029.
     - medium
     - The step follows the point: stop/4000, or a 160th of the load's own time constant (the settling estimate's resistance times the load) where that is longer, which only a load of some femtofarads and up reaches, and never past stop/1000. An arc whose input drives an internal stage (buf_8 A, and2_1 A and B, mux2i_2 S) keeps stop/4000, because its lightly loaded inner node switches in the middle of a slow ramp: with a 125th, and2_1 A moved by 0.17 of the bound at 1 ns and 1 pF, a point between the corners. The limit was measured at every arc's axis corners and at its smallest load with a 3.16 ns input, at every side state, against 40000 steps a stop at reltol 1e-6.
     - ``python3 -m dacrel.cells.steps`` (the step-limit table in ``doc/cells.md``, every delay and slew within 0.05 of the bound); ``tests/test_nldm.py`` (the step on both sides of where the rule takes over)
     - now
   * - 66
     - A rule that re-runs a dropped side state where it comes within 2% of the kept one would still re-run it in most of a222oi_1's cells: on A1 the kept state is the slowest at all 49 first-grid points of each edge, and the dropped ones trail it by 28.7 to 29.2 ps (rising) and 4.4 to 4.9 ps (falling) from 38.7 fF up, so 2% of the delay exceeds the gap in 20 of 36 first-round cells (rising) and 18 to 24 (falling).
     - medium
     - A dropped state runs again in a first-round cell only where its least gap to the slowest kept state, over the cell's nine first-round points, is less than the gap's departure from the bilinear of the cell's corners plus 1 ps (row 68), and then at every later point and check point inside the cell.
     - ``tests/test_nldm.py`` (a constant 29 ps gap at 3 ns is not run again; a small moving gap is, in its own cells only; a gap that bends below zero between the first round's points is found; the rule just inside and past its limit; the gap from the slowest of two kept states); the transients per arc in ``doc/cells.md``
     - now
   * - 67
     - Output limits alone do not catch a receiver input past the transition axis behind a resistive wire: clkinv_1 driving ten RC sections (4.5 kohm, 1.3 pF) into inv_4 with a 10 ns input stays within its own max_capacitance (1.31 against 1.444 pF) at a 9.70 ns slew, while inv_4 A sees 11.32 ns, and OpenSTA 3.1.0 reports nothing, even with default_max_transition in the header.
     - medium
     - max_transition at the transition axis's end on every input and output pin, and max_capacitance on every output from our own transition tables. A cell written with a left-out arc is dont_use.
     - ``tests/test_liberty_limits.py`` (OpenSTA's report_check_types on that net, a SPEF of our own, reports inv_4 A at 11.32 ns and not clkinv_1's load; a222oi_1 1% past its limit is reported and 1% within is not; one max_capacitance by hand); ``tests/test_yosys_dont_use.py``
     - now
   * - 68
     - The gap's change across the cell, as the rule of row 66 first measured it, re-runs more of a222oi_1 than running every state did: its dropped states pull up through other transistors, so their gaps grow with the load (C1 rising, state 0, 140.5 to 385.5 ps across one first-round cell), and the change exceeds the least gap in 224 to 347 of each arc's 576 state, edge and cell triples. On the committed report's axes that is an estimated 247400 transients for a222oi_1 and mux2i_2 A0 and A1 against the 204980 they took with every state, and a cold ``make lib`` with it was stopped at about 1292 CPU-minutes with a222oi_1 unfinished.
     - high
     - The change becomes the gap's departure from the bilinear of the cell's four corners at its five other first-round points: a gap that follows the bilinear of positive corners cannot close inside the cell. Estimated 99936 transients on the same axes, probes included.
     - the first round of the stopped run, read back from its deck cache (``doc/cells.md``, Refinement); ``tests/test_nldm.py`` (a gap that grows with the load is not run again); the cold ``make lib`` of this issue
     - now
   * - 69
     - The departure does not see a gap that follows a plane at the first round's nine points of a cell and bends below zero only between them.
     - medium
     - Listed as ``miss:gap_rule_unseen_bend``. Every state runs at one probe a first-round cell wherever a state was dropped; the probes hold the tables to the slowest of all states within the bound, and ``lib/arcs_tt.csv`` counts the probes where a state the rule left out was slower.
     - ``tests/test_nldm.py`` (the case, an expected failure); ``rule_misses`` in ``lib/arcs_tt.csv`` from the cold ``make lib``
     - now

Review of the outputs
---------------------

Rows 70 to 75 are findings 35 to 40 of the reviews of the noise-failure classification and of the outputs in the plan, which ran three-line nets of real cells in ngspice, OpenSTA on hand-written SPEF and SDF files and 4800 reductions of the near-end admittance before this part was built. Rows 76 to 78 were found while building NET.sub, its playback and the SPEF, rows 79 to 83 while building the SDF and the timed paths, and row 84 by playback runs with both aggressors switching well ahead of the victim.

.. list-table:: Review of the outputs
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
     - when
   * - 70
     - The plan's own timed-path nets are noise failures: bare inv_4 nets held high dip to 0.542 to 0.564 V at 1 to 3 mm and the receiver switches, while with a 100 ohm, 150/150 fF pi all six cells at 1 mm hold (1.33 to 1.58 V held high, 0.06 to 0.23 V held low).
     - medium
     - The fixed net list keeps every cell on a pi-loaded net and the bare 3 mm inv_4 net as a noise failure, each with its expected class. Noise-failed paths are printed as their own figure and never skipped.
     - ``tests/cases/outputs/nets.csv``; the playback bench's ``noise_class_misses``, gated at zero (the bare net fails held high, every other net holds); ``tests/test_outputs_nets.py`` (every cell has a timed net); the paths bench prints ``noise_failures`` and names the bare net's two edges, which CI's first three nets include
     - now
   * - 71
     - The SDF summed a driver extreme and a wire extreme taken at different alignments: inv_4 into 1 mm with a 100 ohm, 150/150 fF pi came out at 2627 ps against 1947 ps in ngspice (+35%), and buf_8 +23.5%.
     - high
     - Each aggressor's onset is searched on the whole path, and the driver's IOPATH, the INTERCONNECT and the receiver's IOPATH of an extreme all come from that one deck (row 81).
     - the paths bench on ``inv_4_m1_1mm``, the first net of CI's part: OpenSTA with NET.sdf 1964.9 ps against 1964.9 ps in ngspice on the rising wire, where the greatest driver, wire and receiver parts of the playback's search, taken at different lags, sum to 2189.4 ps (+11.4%); ``tests/test_outputs_sdf.py`` (OpenSTA's min and max paths are the sums of the slots as written)
     - now
   * - 72
     - The wire's greatest delay at 50% grows without end on a net that passes the noise check (inv_4 into 3 mm, 50 ohm, 50/50 fF: 8959 ps at 8 ns of lag while the path is back at its quiet 1647 ps).
     - high
     - The wire's time ends at the far node's crossing that belongs to the receiver output's last crossing (row 79), and the search ends where the receiver no longer switches back; a search at its deck count is undecided.
     - ``tests/test_outputs_searches.py`` (that net: the playback's greatest path at 6.567 ns of lag, switched back, 7819.5 ps; at 6.638 ns the receiver holds and the path is 1660.6 ps, in the search's decks at c078950); ``tests/test_outputs_alignment.py``
     - now
   * - 73
     - The greatest path sits at a cliff, so a reference at the SDF's own alignment is decided by the sign of a 1% error (7807 ps at 6.55 ns of lag, 1647 ps at 6.60 ns).
     - high
     - The ngspice reference searches its own extreme from the playback's lag, extreme against extreme.
     - ``tests/test_outputs_searches.py`` (that net with the reference's c12 and c23 at 0.99 of the record's, within 10%); the paths bench
     - now
   * - 74
     - Weak cells slew far past the 10 ns transition axis on the plan's path nets (a222oi_1 into 1 mm with a 100 ohm, 150/150 fF pi: 16.8 ns at the receiver).
     - high
     - max_capacitance on every output from our own transition tables (row 67). The list keeps each timed net within its driver's limit, and a net past it is a design-rule violation, reported and not timed.
     - ``tests/test_outputs_nets.py`` (the check just within and just past a222oi_1's limit, and the list marks exactly its violations); the playback bench reports ``a222oi_1_m1_1mm`` (535 fF against 312 fF) and does not time it. The x2 lookups are row 77: the paths bench counts every lookup on the victim's paths in OpenSTA with NET.sdf and the x0 and x2 SPEFs whose slew or load leaves its table's axes (``off_axis_lookups``, gated at zero; none over the whole list), and ``tests/test_outputs_lookups.py`` holds that count just inside and just past each end of both axes.
     - now
   * - 75
     - The CI budget did not close with a playback row of 15 minutes, one net deck taking 9.1 to 11.1 s of which half is loading the models.
     - high
     - Each playback and reference deck runs its scenarios in one ``.control`` block with ``alter`` on the input ramps, so the models load once a deck: 44 decks for the list's 11 timed nets, 939 s of CPU from a cold cache on 6 workers.
     - ``tests/test_outputs_playback.py`` (the looped deck against the single decks); the alignment decks loop over lags in the same way (the whole path list: 201 search decks and 876 lags, 5860 s of CPU from a cold cache); CI's wall time and the paths bench's own time in the closing notes of the playback and paths steps
     - now
   * - 76
     - OpenSTA 3.1.0 grounds a coupling capacitor only on the node of the ``*D_NET`` that it is reading: with c12 written under line 1 alone, line 2 of ``inv_4_m1_1mm`` read 420.2 fF of wire instead of 533.0 fF.
     - high
     - Each coupling capacitor is listed in both of its nets, and each net's total counts it once.
     - ``tests/test_outputs_spef.py``; ``tests/test_outputs_sta.py`` (line 2's wire capacitance by hand)
     - now
   * - 77
     - Two timed nets of the list lie within their driver's max_capacitance at the coupling's own value and past it with the coupling grounded at twice, as ``NET_x2.spef`` gives OpenSTA's max path: a222oi_1 on 1 mm of met1_s0p42 (379 against 312 fF, a 12.08 ns slew at the receiver in OpenSTA) and clkinv_1 on 5 mm of met1_s0p14 (2395 against 1444 fF). No study net keeps a222oi_1 within its limit at x2.
     - medium
     - The path list leaves both nets out and gives a222oi_1 a 0.5 mm net of met1_s0p42 (241 fF at x2). The two nets stay on the net list for the playback and stand in ``signoff/pending`` as ``miss:x2_past_max_capacitance``.
     - ``tests/test_outputs_nets.py`` (every timed net at x2, these two expected failures); ``tests/test_outputs_timed_paths.py`` (every net of the path list within its limit at x2); the paths bench's ``off_axis_lookups``
     - now
   * - 78
     - The plan's hand case (72.6 against 72.9 ps) is not reproduced by the coupled lines with the neighbours' near ends grounded (55.7 ps), because their far ends float and carry charge.
     - low
     - The case is the victim alone with its couplings grounded, which the single-line admittance realises; the test says so.
     - ``tests/test_outputs_macromodel.py``
     - now
   * - 79
     - The receiver's output crosses 50% before its input does wherever the far node's edge is slow, so "the far node's last crossing before the receiver output's last" finds an earlier crossing or none. inv_4 into 1 mm with a 100 ohm, 150/150 fF pi at 8 sections, quiet rising wire: the far node crosses 50% 1189.6 ps after the victim's input and the receiver's output 1162.8 ps after it.
     - high
     - The far node's crossing is its first in the wire's direction after the last time before the receiver output's last crossing at which it lay on the far side of 50% since its first crossing; the driver output's the same. A glitch after the receiver's last crossing adds nothing, a recovery that switched the receiver back is the crossing taken, and a receiver part may be negative.
     - ``tests/test_outputs_playback.py`` (the looped deck: parts against the single decks' crossings, the quiet receiver part negative); row 72's test
     - now
   * - 80
     - ngspice prints a vector substituted with ``$&`` to six significant digits, so a ``td`` taken from the last sample before a crossing can round past it and the measure fails ("out of interval"). inv_4 into 1 mm, rising wire, opposite aggressors at 436 ps of lag: the driver output's last sample below 50% at 1413.090 ps of deck time, its crossing at 1413.574 ps.
     - medium
     - ``td`` is set 2e-5 of itself earlier than the sample, more than the rounding and less than a time step.
     - the paths bench on ``inv_4_m1_1mm`` in CI (that deck)
     - now
   * - 81
     - Taking each part's own least and greatest over the two extreme decks adds parts of different decks. inv_4 into 1 mm, rising wire: the greatest deck's receiver part is -43.3 ps and the least deck's +5.5 ps, so OpenSTA's min path came to 681.3 ps against the least deck's 730.1 ps and ngspice's 731.7 ps (6.9%).
     - high
     - Every min slot takes its part from the deck whose path is least and every max slot from the deck whose path is greatest, whichever case each deck is. A part's min slot may then exceed its max slot, which OpenSTA 3.1.0 reads as written.
     - ``tests/test_outputs_sdf.py`` (decks in both orders with unequal parts, slots from whole decks; OpenSTA's paths as the slots' sums); ``[[fault]] sdf_min_max_swapped`` against ``spec:timed_paths``
     - now
   * - 82
     - OpenSTA 3.1.0 refuses an SDF without a cell (Error 170, syntax error), which a net whose noise failure breaks both edges would have.
     - low
     - Such a net gets no SDF, and OpenSTA times it from the Liberty and the SPEFs; its paths are printed as noise failures and not compared.
     - ``tests/test_outputs_sdf.py`` (no edge, no SDF); the paths bench on ``inv_4_m1_3mm_bare`` in CI
     - now
   * - 83
     - Each aggressor's onset is searched as one lag shared by both aggressors, not as two. The listed geometries and cells are symmetric about the victim, so the extreme of a symmetric function of two onsets is taken on the diagonal; an extreme off the diagonal (a saddle there) would be missed.
     - medium
     - The search keeps one lag. After each playback search one deck runs its best lag with the two onsets moved apart by 0.5, 1 and 2 first steps (line 1 later, line 3 earlier; the other way gives the same path on these lines), and the bench prints how far past the extreme any of them went. Three spreads one way are a sample of the plane, not a search of it.
     - the paths bench's ``off_diagonal_excess_ps`` and ``off_diagonal_beyond_bound``: over the whole list every probe fell short of its extreme, the nearest by 0.79 ps (``inv_4_m1_1mm``, falling wire, greatest), in the run that wrote doc/outputs.md
     - now
   * - 84
     - NET.sub's far nodes were voltage sources, the receiver a linear capacitance: bare 3 mm net, aggressors 283 ps ahead, -8.32 against -4.31 ps.
     - high
     - Each mode a two-port; receivers draw current through Z(s).
     - the playback bench's lead runs
     - now
   * - 85
     - doc/outputs.md claimed NET.sdf for NET.v's ties; on the a222oi_1 and mux2i_2 falling wires the slots hold the playback's side state, and with NET.v's ties ngspice's paths are longer.
     - low
     - The documents name the side state.
     - none; documents only
     - now
