# Cells

The six sky130_fd_sc_hd cells that drive and receive the lines (buf_8, inv_4, nand3_2, a222oi_1, mux2i_2 and clkinv_1) are characterised from the kit's SPICE netlists and the combined device models at tt (1.8 V, 25 C), the same netlist and models that `signoff` simulates. Nothing is taken from the kit's Liberty but the header's threshold attributes (50% delay thresholds, 20 to 80% slew thresholds). `python3 -m dacrel.cells lib --corner tt` (`make lib`) writes `lib/dacrel_hd__tt_025C_1v80.lib`, its sample `lib/sample/dacrel_hd_sample__tt_025C_1v80.lib` and the report `lib/arcs_tt.csv`. `python3 -m dacrel.cells thresholds --all --csv FILE` writes `lib/thresholds_tt.csv`. All four files are generated and committed with their generator.

The library also holds and2_1, which drives no line. ABC's Liberty reader needs a two-input AND, NAND, OR or NOR gate before it maps onto a library, and without one `abc -liberty` stops on the first two-input node of any design (`tests/test_yosys_map.py` cuts and2_1 out of a copy and shows it). With and2_1 present, a small design of our own with all six functions maps onto our cells with no warning and is proved equivalent to its source, with the cell functions read from our Liberty. nand2_1 was tried first and left out, because `signoff` found its cell_fall from A 6.4% (2.28 ps) under ngspice between grid points, at 2.35 ns and 3 fF, where the falling delay of a one-stage gate is near zero. and2_1 passed every arcs item.

## Truth tables and side states

Each cell's truth table is our own run: one deck takes a DC operating point at every input vector (64 for a222oi_1), and every output must settle within 10% of a rail. The Liberty `function` is a minimal sum of that table, or the complement of one where that is shorter, and a test evaluates each function back against its table.

A side state sensitises a pin when the output follows or inverts the pin there. The truth table gives every such state, and nothing is typed per cell. For a222oi_1 A1 there are nine (A2 = 1, and neither the B pair nor the C pair both high). The unity-gain thresholds use the sensitising states with the fewest side inputs high, all of them where several tie, so mux2i_2 S is swept at A0/A1 = 1/0 and at 0/1. The timing tables use every sensitising state.

## Unity-gain thresholds

Each input is swept from 0 to 1.8 V in 1 mV steps, and V_il and V_ih are the input voltages where |dV_out/dV_in| = 1. A curve whose gain never reaches one is an error that names the pin and the state (a222oi_1 A1 with B1 = B2 = 1 holds Y low, and its largest gain is 3e-8). A slow transient ramp of inv_4 A over 18 us agrees with the DC sweep within 0.04 mV.

The table is `lib/thresholds_tt.csv`, from `python3 -m dacrel.cells thresholds --all` in the working tree that became the commit closing this step, and CI rebuilds it and holds it equal to the committed file.

| cell | pin | side state | V_il (V) | V_ih (V) | peak gain |
|---|---|---|---|---|---|
| buf_8 | A | none | 0.7849 | 0.8101 | 325.4 |
| inv_4 | A | none | 0.6959 | 0.8757 | 18.5 |
| nand3_2 | A | B=1 C=1 | 0.7075 | 0.8887 | 18.3 |
| nand3_2 | B | A=1 C=1 | 0.7238 | 0.8847 | 32.3 |
| nand3_2 | C | A=1 B=1 | 0.7214 | 0.8804 | 35.2 |
| a222oi_1 | A1 | A2=1 B1=0 B2=0 C1=0 C2=0 | 0.6947 | 0.8577 | 31.4 |
| a222oi_1 | A2 | A1=1 B1=0 B2=0 C1=0 C2=0 | 0.7127 | 0.8541 | 81.2 |
| a222oi_1 | B1 | A1=0 A2=0 B2=1 C1=0 C2=0 | 0.6926 | 0.8546 | 29.7 |
| a222oi_1 | B2 | A1=0 A2=0 B1=1 C1=0 C2=0 | 0.7108 | 0.8508 | 72.5 |
| a222oi_1 | C1 | A1=0 A2=0 B1=0 B2=0 C2=1 | 0.6907 | 0.8699 | 18.9 |
| a222oi_1 | C2 | A1=0 A2=0 B1=0 B2=0 C1=1 | 0.7090 | 0.8652 | 38.1 |
| mux2i_2 | A0 | A1=0 S=0 | 0.6895 | 0.8687 | 19.0 |
| mux2i_2 | A1 | A0=0 S=1 | 0.6895 | 0.8687 | 19.0 |
| mux2i_2 | S | A0=0 A1=1 | 0.7116 | 0.8542 | 77.2 |
| mux2i_2 | S | A0=1 A1=0 | 0.7861 | 0.8098 | 557.4 |
| clkinv_1 | A | none | 0.7526 | 0.9308 | 18.7 |

buf_8, and mux2i_2 S with A0/A1 = 1/0, pass the input through two stages (at that state S reaches Y through the cell's internal inverter of S), so their pairs lie 25 mV apart and their peak gains run to several hundred.

## Timing tables

Each arc is characterised with a straight-ramp input (0 to 100% in the 20 to 80% time over 0.6) and a lumped capacitor load. One deck per pin, side state and input edge sweeps up to 256 points in a `.control` loop, because loading the models costs about 5 s of CPU a deck (4.6 s for a one-point a222oi_1 deck, 6.4 s for mux2i_2) and a transient 0.13 to 0.41 s after it (decks of 64 points of the stopped run of 2026-12-21, timed one at a time). Delay runs from the input's 50% to the output's 50%, and the transition is the output's 20 to 80% time. Delays may be negative at a slow input and a small load, and are kept.

cell_rise and rise_transition take, at each point, the side state whose rising output is slowest there, and cell_fall and fall_transition the state whose falling output is slowest, because one state is rarely the slowest for both edges. Each arc is written once, without `when`. mux2i_2 S is non-unate, so each output edge takes the slowest of both input edges over both states.

The input transition axis runs from 10 ps to 10 ns and the load axis from 0.5 fF to 3 pF for every cell. inv_4 into 5 mm of minimum-pitch met1 slews 6.2 to 6.4 ns at the far end and loads its driver with up to 2.3 pF, and `tests/test_cell_axes.py` holds the study's worst net against both axes.

### Step limit

A point's transient runs to a stop that allows for the ramp, half a nanosecond of the cell's own delay and eight time constants of a pessimistic pull resistance (30 kohm over the drive strength) into the load and 10 fF of the cell's own. At a large load most of that window is the output's slow settling, and a step of stop/4000 spends most of its steps there. The step is therefore stop/4000, or a 160th of the load's time constant (the same resistance times the load) where that is longer, which a load past 6 to 40 fF reaches (depending on the cell and the input) and which never passes stop/1000. At 3 pF a point takes about 1300 steps. A slow input into a light load keeps the fine step, because the output's edge can still be fast there (mux2i_2 S falls in 88 ps at 10 ns and 0.5 fF). An arc whose input drives an internal stage (buf_8 A, and2_1 A and B, mux2i_2 S) keeps stop/4000 everywhere, because the inner node switches in the middle of a slow ramp: with a 125th for every arc, and2_1 A missed by 0.17 of the bound at 1 ns and 1 pF.

`python3 -m dacrel.cells.steps` holds the rule to decks of 40000 steps a stop at reltol 1e-6, at every arc and side state at the four corners of the axes and at 3.16 ns and 0.5 fF, and at each arc's first state on twelve points between 100 ps and 3 ns and 0.3 and 3 pF. Every delay and slew must stay within 0.05 of the accuracy bound (the larger of 5% and 2 ps), or the command fails. The table gives each arc's worst point in the run from the working tree that brought the rule in (1088 points, 19 min 53 s on 3 workers beside a cold `make lib`; the references of the corners, and of the interior of six arcs, came from the deck cache of an earlier run of the same reference decks). The worst is inv_4 A at 300 ps and 3 pF, 0.049 of the bound (2522.38 against 2528.55 ps).

| cell | pin | points | worst delay ratio | worst slew ratio | where (state, input edge, ps, fF) | steps a stop there |
|---|---|---|---|---|---|---|
| buf_8 | A | 34 | 0.0046 | 0.0032 | none, rise, 100, 3000 | 4000 |
| inv_4 | A | 34 | 0.0488 | 0.0174 | none, rise, 300, 3000 | 1291 |
| nand3_2 | A | 34 | 0.0128 | 0.0023 | B=1 C=1, rise, 100, 1000 | 1300 |
| nand3_2 | B | 34 | 0.0102 | 0.0021 | A=1 C=1, fall, 100, 300 | 1346 |
| nand3_2 | C | 34 | 0.0103 | 0.0027 | A=1 B=1, fall, 100, 300 | 1346 |
| a222oi_1 | A1 | 114 | 0.0197 | 0.0054 | A2=1 B1=0 B2=0 C1=0 C2=0, rise, 100, 300 | 1335 |
| a222oi_1 | A2 | 114 | 0.0135 | 0.0060 | A1=1 B1=0 B2=0 C1=0 C2=0, rise, 100, 300 | 1335 |
| a222oi_1 | B1 | 114 | 0.0188 | 0.0042 | A1=0 A2=0 B2=1 C1=0 C2=0, rise, 100, 300 | 1335 |
| a222oi_1 | B2 | 114 | 0.0126 | 0.0043 | A1=0 A2=0 B1=1 C1=0 C2=0, rise, 100, 300 | 1335 |
| a222oi_1 | C1 | 114 | 0.0185 | 0.0043 | A1=0 A2=0 B1=0 B2=0 C2=1, rise, 1000, 3000 | 1288 |
| a222oi_1 | C2 | 114 | 0.0119 | 0.0047 | A1=0 A2=0 B1=0 B2=0 C1=1, rise, 100, 300 | 1335 |
| mux2i_2 | A0 | 44 | 0.0196 | 0.0048 | A1=0 S=0, rise, 300, 3000 | 1288 |
| mux2i_2 | A1 | 44 | 0.0196 | 0.0049 | A0=0 S=1, rise, 300, 3000 | 1288 |
| mux2i_2 | S | 44 | 0.0039 | 0.0129 | A0=1 A1=0, fall, 1e+04, 0.5 | 4000 |
| clkinv_1 | A | 34 | 0.0243 | 0.0062 | none, rise, 1000, 3000 | 1288 |
| and2_1 | A | 34 | 0.0139 | 0.0072 | B=1, fall, 1000, 3000 | 4000 |
| and2_1 | B | 34 | 0.0184 | 0.0122 | A=1, fall, 1000, 3000 | 4000 |

### Refinement

The grid starts from seven geometric points per axis. The first round simulates the grid, the midpoint of every grid edge and every cell centre, at every sensitising state. After it, a state that was never the slowest for an output edge at any of those points drops out for that edge. Each later round looks at the edge midpoints alone. A transition interval whose midpoints (one per load) miss linear interpolation between the edge's ends by more than the larger of 2% and 1 ps is a candidate, and the two worst candidates of each axis are split at their midpoints. The round then simulates the new edge midpoints and cell centres, with the states kept. Rounds stop when no edge misses or when every axis that still misses holds 25 values. The 1 ps floor keeps the rule finite where a delay crosses zero, and looking at each axis's own edges keeps a table that is linear along one axis from spending values on it.

A dropped state comes back only where it could overtake. For each cell of the first grid we take its gap to the slowest kept state at the cell's nine first-round points (corners, edge midpoints, centre), and the gap's departure from the bilinear of its four corners at the five other points. Where the least of the nine gaps is less than that departure plus 1 ps, the dropped state is simulated again at every later point inside that cell: the grid points and off-grid points that the rounds added, and the check points. A gap that follows the bilinear of positive corners has its least value at a corner, so it cannot close inside the cell; a gap that bends can close by about as much as it bends at the points simulated. Two check points in every cell, at one and two thirds of its width in the logarithm of both axes, are simulated with the kept states and the dropped states that the rule brings back there.

The rule first asked for the gap's change across the cell (its largest less its least) in place of the departure. On the first round of the cold run stopped on 2026-12-21 (the deck cache of that run, read back with the rule applied to each arc's 169 points at every state), a222oi_1's gaps grow with the load, because the dropped states pull up through other transistors: C1 rising, dropped state 0, from 140.5 to 385.5 ps across one cell and from 5.5 to 24.6 ns across the last. The change exceeds the least gap there in 224 to 347 of the 576 state, edge and cell triples of each a222oi_1 arc, and on the final axes of the committed report that rule would have taken an estimated 247400 transients for a222oi_1 and mux2i_2 A0 and A1, more than the 204980 they took when every state ran at every later grid point and check point. The departure flags 0 (A1, A2), 18 and 19 (B1, B2) and 110 to 113 (C1, C2) triples, where falling gaps of 0.3 to 5 ps lie within the 1 ps margin and the departure; the estimate for those arcs on the same axes is 99936 transients with the probes below. The estimates came from a script kept outside the project. A 2% rule would bring most of a222oi_1 back too: on A1 the nearest dropped states trail the kept one by an almost constant 28.7 to 29.2 ps (rising) and 4.4 to 4.9 ps (falling) from 38.7 fF up, which is less than 2% of delays of a few nanoseconds.

The departure rule does not see a gap that follows a plane at the nine points and bends only between them; `tests/test_nldm.py` holds such a case (corner gaps of 2 to 10 ps, -3 ps a quarter of the way along the load) as an expected failure, listed as `miss:gap_rule_unseen_bend`. So that a real arc would show such a bend, every state runs at one probe a first-round cell, at the middle of both axes in the logarithm, wherever a state was dropped. The probes join the check points in holding the tables to the bound, with every state picked from, and `lib/arcs_tt.csv` counts the probes at which a state that the rule does not run there is slower than every state it runs (`rule_misses`, with the largest excess in `rule_excess_ps`).

For the line pins, `python3 -m dacrel.cells states` simulates every state at every grid point (see below) and stops if a kept value misses the table, so a dropped state slower than the table anywhere on those arcs would stop it.

### Accuracy between grid points

A finished table is held to every point off its grid that was simulated (the edge midpoints and cell centres of every round) and to its check points. Each must lie within the larger of 5% and 2 ps of bilinear interpolation on the finished grid, the lookup that OpenSTA makes. The check points alone would not do, because the interpolation error of a smooth table at a third of a cell is at most 0.89 of the error at its centre, and less in a wide cell (0.45 where the cell spans a factor of 10). An arc with any table past the bound is left out of the library and listed in `signoff/pending` as `arc:CELL:PIN:TABLE` with its worst point, and a cell left with no arc is left out whole.

`lib/arcs_tt.csv` gives, for each arc and table, the grid and the number of rounds, the transients the arc took, the states kept for each edge, the count of points held off the grid and of check points, how many lie past the bound, the worst ratio (miss over the bound) with its point, its ngspice and interpolated values, whether the arc is written, and the axes themselves. `tests/test_library.py` reads the committed file and fails when a written table has a worst ratio above 1 or a left-out arc has no pending row. That test is the gate for points between grid points.

CI does not refine. `make sample` simulates inv_4 and nand3_2 once on the axes of the committed report, at every state, and signoff's `[[rebuilt]]` holds the resulting sample library to `lib/sample/`, its figures within 1%. It prints its transient count and wall time: 4550 transients and 632 s on 2 cores in CI on a clean clone of a0d9041 (2026-12-21), within a whole CI run of 2018 s, against 733 s at 89ac5d3 (a quiet machine) and 1202 s at 3396abf for the same 4550 transients in decks of 64 points.

### The tt library

The committed library, sample and report come from `make lib` run cold on a clean clone of 83f891e, the commit that brings in the rule above and the probes, in its own folder with an empty deck cache, on 8 workers, under `/usr/bin/time -v`, on 2026-12-21 from 11:17 to 12:59 UTC, with short test runs beside it on the machine. It took 45909.5 s of user and 1556.4 s of system CPU, 791 CPU-minutes, in 1 h 42 min 12 s wall (773% of a core), and that covers both of its steps: the library (155778 NLDM transients, written at 12:54) and the side-state record (10146 transients, which wrote `lib/states_tt.csv` again byte for byte). The library of 2026-12-20 took 262664 NLDM transients and, by the estimate then, about 2054 CPU-minutes for the library step alone; this run took 59% of its transients and about 39% of its CPU, the rest of the saving coming from the step limit and from decks of up to 256 points instead of 64 (about 5 s of CPU to load the models, once a deck).

Every single-state arc and mux2i_2 S took the same grid and the same number of transients as before: their rounds run every state, so only the step limit touched them. Their tables moved within the step limit's measurement (the worst ratios below match the earlier run's to two digits). The dropped-state rule brought a222oi_1 from 186116 to 84622 transients and mux2i_2 A0 and A1 from 9432 to 6736 each, on the same grids, and at no probe was a state that the rule left out slower than the states it ran.

The worst ratio is the largest miss over the bound (the larger of 5% and 2 ps) among a table's off-grid points, check points and probes, so a value above 1 is a miss. States kept are those left in the rounds for the rising and the falling output, of the sensitising states. "Before" is the transients of the library of 2026-12-20. The table is read from `lib/arcs_tt.csv`.

| cell | pin | states kept (rise, fall, of) | grid | rounds | transients | before | probes | rule misses (rise, fall) | cell_rise | rise_transition | cell_fall | fall_transition | written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | A | 1, 1, 1 | 19 x 20 | 8 | 4254 | 4254 | 0 | 0, 0 | 0.72 | 0.23 | 0.19 | 0.54 | yes |
| inv_4 | A | 1, 1, 1 | 23 x 25 | 10 | 6522 | 6522 | 0 | 0, 0 | 0.33 | 0.45 | 0.88 | 0.36 | yes |
| nand3_2 | A | 1, 1, 1 | 23 x 25 | 10 | 6522 | 6522 | 0 | 0, 0 | 0.33 | 0.38 | 0.70 | 0.38 | yes |
| nand3_2 | B | 1, 1, 1 | 22 x 25 | 10 | 6230 | 6230 | 0 | 0, 0 | 0.22 | 0.35 | 0.83 | 0.22 | yes |
| nand3_2 | C | 1, 1, 1 | 23 x 25 | 10 | 6522 | 6522 | 0 | 0, 0 | 0.22 | 0.34 | 0.64 | 0.17 | yes |
| a222oi_1 | A1 | 1, 1, 9 | 21 x 21 | 8 | 8314 | 25026 | 36 | 0, 0 | 0.12 | 0.11 | 0.59 | 0.37 | yes |
| a222oi_1 | A2 | 1, 1, 9 | 20 x 19 | 8 | 7606 | 21678 | 36 | 0, 0 | 0.11 | 0.11 | 0.58 | 0.48 | yes |
| a222oi_1 | B1 | 1, 2, 9 | 25 x 25 | 10 | 14530 | 38199 | 36 | 0, 0 | 0.37 | 0.53 | **1.67** | **4.01** | no |
| a222oi_1 | B2 | 1, 2, 9 | 25 x 25 | 10 | 14844 | 38049 | 36 | 0, 0 | 0.26 | 0.45 | **1.06** | **2.16** | no |
| a222oi_1 | C1 | 1, 1, 9 | 23 x 25 | 10 | 20190 | 32826 | 36 | 0, 0 | 0.13 | 0.25 | 0.63 | 0.32 | yes |
| a222oi_1 | C2 | 1, 1, 9 | 23 x 23 | 9 | 19138 | 30338 | 36 | 0, 0 | 0.13 | 0.16 | 0.69 | 0.49 | yes |
| mux2i_2 | A0 | 1, 1, 2 | 23 x 24 | 10 | 6736 | 9432 | 36 | 0, 0 | 0.20 | 0.24 | 0.69 | 0.37 | yes |
| mux2i_2 | A1 | 1, 1, 2 | 23 x 24 | 10 | 6736 | 9432 | 36 | 0, 0 | 0.20 | 0.24 | 0.69 | 0.37 | yes |
| mux2i_2 | S | 2, 2, 2 | 25 x 25 | 10 | 14212 | 14212 | 0 | 0, 0 | 0.77 | **2.83** | 0.68 | **17.64** | no |
| clkinv_1 | A | 1, 1, 1 | 19 x 25 | 11 | 5354 | 5354 | 0 | 0, 0 | 0.37 | 0.40 | 0.66 | 0.42 | yes |
| and2_1 | A | 1, 1, 1 | 19 x 18 | 7 | 3814 | 3814 | 0 | 0, 0 | 0.84 | 0.25 | 0.16 | 0.35 | yes |
| and2_1 | B | 1, 1, 1 | 20 x 19 | 8 | 4254 | 4254 | 0 | 0, 0 | 0.72 | 0.25 | 0.13 | 0.26 | yes |

14 of the 17 arcs (56 of 68 tables) are written, every written table within 0.88 of the bound, and the same three arcs are left out with the same worst points as in the library of 2026-12-20. On the library of 2026-12-20, the two points of the random probe that opened issue 12 lay inside it: and2_1 A cell_rise at 6.96 ns and 10.1 fF interpolates to -38.72 ps against the probe's -37.34 ps in ngspice (ratio 0.69), and mux2i_2 A0 cell_fall at 4.62 ns and 12.2 fF to 102.61 ps against 103.95 ps (0.26). The probe gave its points to three figures, so these are the nearest points and not its exact ones.

Three arcs are left out and stand in `signoff/pending` under `arc:`, with their worst points:

* mux2i_2 S keeps both side states for each edge. The state whose output is slowest changes across the grid between A0/A1 = 0/1 and 1/0, and the two states' slews differ, so the transition tables step where the delays cross: rise_transition from 51.2 ps at 194.6 ps to 63.0 ps at 208.1 ps (0.91 fF), fall_transition from 2070 ps at 9.15 ns to 915 ps at 9.57 ns (249 fF). A step is not interpolated by any grid, and the worst ratios are 2.83 and 17.6. At the worst point of fall_transition (9855 ps, 254.8 fF) a separate deck with a piecewise-linear input and its own measures (`tests/cases/cells/mux2i_2_S_hand.sp`, run by `tests/test_library.py`) gives falling delays of 2359.18 ps (A0/A1 = 0/1, S rising) and 2359.24 ps (1/0, S falling), 0.06 ps apart, and slews of 2179.1 and 935.1 ps. The slower state's slew is the report's ngspice figure (935.2 ps), and the table's 1760 ps lies between the two states' slews.
* a222oi_1 B1 and B2 keep two falling states, and fall_transition steps the same way (B1 at 10 ns, between the grid points at 0.653 and 0.659 fF: delays -476.63 and -476.13 ps, slews 705.1 and 587.9 ps; worst ratios 4.01 and 2.16). The refinement then spends its transition values on the step: B1 gained 14 of its 18 values above 8.2 ns, so its cell from 4.87 to 6.58 ns was never split, and cell_fall misses there by 1.67 (B1) and 1.06 (B2) times the bound where the delay crosses zero.

The cells themselves stay in the library with their other arcs, and the output pin of each says in a comment which arcs are left out. A path through a222oi_1 B1 or B2 or through mux2i_2 S is not timed with this library. On a netlist of one mux2i_2 between ports, OpenSTA 3.1.0 with the library of 2026-12-20 gave `No paths found` for `report_checks -from` S and printed nothing for `check_setup -verbose`, while the path from A0 was timed (a single run outside CI). Each cell with a left-out arc is written with `dont_use : true`, so that Yosys and ABC do not map onto it; it stays in the library for a netlist that already uses it, and such a netlist can hold an untimed pin. `tests/test_yosys_dont_use.py` maps a222oi_1's own function onto our library: ABC takes one a222oi_1 when the flag is taken out of a copy, and none with it. Design review rows 47 to 49 give the cause and what would bring these arcs in: `when` arcs per side state for the transition tables, or a refinement that stops splitting at a step. Neither is built.

### Side states of the grid points

Each arc is written once, without `when`, and at each grid point holds the side state whose output is slowest there, one state for the rise tables and one for the fall tables. The driver study needs that state to build its nets, and the Liberty does not name it, so `python3 -m dacrel.cells states` (`make states`, and the last step of `make lib`) writes `lib/states_tt.csv`: for each line pin with more than one sensitising state (a222oi_1 A1 with nine, mux2i_2 A0 with two) it simulates every state at every grid point of the committed axes with the library's own decks, keeps the slowest for each output edge, and stops if a kept value misses the committed table by more than 1% or 0.5 ps. The committed record was written by that command, with the code of the commit that adds the record, in 13 min 31 s wall on 5 workers (62 min of CPU) from a cold deck cache, and every kept value met the committed tables. The cold `make lib` of 2026-12-21 ran the command again on its new library (10146 transients, 5 min 22 s wall on 8 workers) and wrote the same file byte for byte, every kept value within 1% or 0.5 ps of the new tables. It holds one state for each edge at every grid point: a222oi_1 A1 rises slowest with A2 = B1 = C1 = 1 and falls slowest with every side input but A2 low, and mux2i_2 A0 rises slowest with A1 = 1 and falls slowest with A1 = 0 (S = 0 in both).

### Design limits

Each output's `max_capacitance` is the largest load at which none of its rise_transition and fall_transition tables, as the file prints them, passes the end of the input transition axis (10 ns) anywhere on that axis. The crossing is interpolated between the two loads around it and rounded down to the six digits the file prints. Bilinear lookup is linear in the input transition between grid rows, so the rows alone decide. An output that never reaches 10 ns keeps the end of the load axis (3 pF). Every input and output pin carries `max_transition` at 10 ns, and the library gives no `default_max_transition`.

The committed library states these limits (the tables of the library of 2026-12-20, read back and written again by `tests/test_liberty_limits.py`, gave the same figures to within 0.03%: nand3_2 1.88363, a222oi_1 0.312116, mux2i_2 0.94003 and clkinv_1 1.44427 pF):

| cell | output | max_capacitance (pF) |
|---|---|---|
| buf_8 | X | 3 |
| inv_4 | Y | 3 |
| nand3_2 | Y | 1.88345 |
| a222oi_1 | Y | 0.312113 |
| mux2i_2 | Y | 0.940006 |
| clkinv_1 | Y | 1.44389 |
| and2_1 | X | 0.952412 |

The study's worst net (2.3 pF) lies within inv_4's limits and past those of every other cell but buf_8; `tests/test_cell_axes.py` holds the study's worst net to inv_4's limits as the committed library states them.

OpenSTA 3.1.0 checks a receiver's input only through the pin's own `max_transition`. In `tests/test_liberty_limits.py`, clkinv_1 at a 10 ns input transition drives ten RC sections of 450 ohm and 130 fF into inv_4 A (`tests/cases/cells/limits_rc_net.v` and `limits_rc_net.spef.txt`). On the library that test writes, `report_check_types -max_capacitance -max_slew -violators` reported inv_4 A at 11.32 ns against 10 ns (slack -1.32 ns), while clkinv_1 Y stayed within its own limits: 1.308 pF against 1.444 pF, and slews of 8.53 ns rising and 9.70 ns falling. On the library of 2026-12-20, which stated 3 pF on every output and no input `max_transition`, the same script reported no violator.

## Capacitance, leakage and power

Pin capacitance is the charge drawn from the input's source over a full swing divided by the swing, rise and fall separately, at a 100 ps transition into 10 fF, and the largest over the pin's sensitising states. `capacitance` is the larger of the two. Leakage is the power delivered by VPWR and VPB at every input vector, with gmin at 1e-18 S, because ngspice's default of 1e-12 S adds about 1.8 pA for each reverse-biased junction (13.9 against 0.89 pW for inv_4 with A low). `cell_leakage_power` is the mean over the vectors. `internal_power` tables come from the supply charge over each NLDM run, less the leakage over the same window and, for a rising output, less the load's C V^2.

## Comparison with the kit

`signoff` compares every delay and slew table with the kit's own tt tables for the same cells. Its reference check on the committed library, in CI on a clean clone of a0d9041 (2026-12-21), gave a median error of 10.8% over 9968 entries, as it did on the library of 2026-12-20 at 3396abf, against the bound of 25% for plain netlists, and mux2i_2 lies furthest at 19.4%. The library before issue 12 (at most 15 points an axis, every arc written) gave 12.4% over 6004 entries. The kit's tables are never read by the project. Our pin capacitances come out 5 to 20% below the kit's (inv_4 A 8.23 fF against 9.00 fF), and our leakage is of the same order (inv_4 5.89 pW against 4.46 pW), figures read off the kit's file once for this comparison and not used anywhere.
