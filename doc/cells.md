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

Each arc is characterised with a straight-ramp input (0 to 100% in the 20 to 80% time over 0.6) and a lumped capacitor load. One deck per pin, side state and input edge sweeps a list of grid points in a `.control` loop, because loading the models costs about 5 s and a transient 0.25 to 0.43 s. Delay runs from the input's 50% to the output's 50%, and the transition is the output's 20 to 80% time. Delays may be negative at a slow input and a small load, and are kept.

Every sensitising state is simulated at every grid point and at every mid-cell point that the refinement tries. cell_rise and rise_transition take the state whose rising output is slowest at that point, and cell_fall and fall_transition the state whose falling output is slowest, because one state is rarely the slowest for both edges. Each arc is written once, without `when`. mux2i_2 S is non-unate, so each output edge takes the slowest of both input edges over both states.

The input transition axis runs from 10 ps to 10 ns and the load axis from 0.5 fF to 3 pF for every cell. inv_4 into 5 mm of minimum-pitch met1 slews 6.2 to 6.4 ns at the far end and loads its driver with up to 2.3 pF, and `tests/test_cell_axes.py` holds the study's worst net against both axes. The grid starts from seven geometric points per axis. Wherever a simulated mid-cell value misses bilinear interpolation by more than the larger of 2% and 1 ps, the cell's centre is added to the axes, up to 15 points per axis. The 1 ps floor keeps the rule finite where a delay crosses zero. A table that reaches the cap keeps its measured worst mid-cell miss in `lib/arcs_tt.csv`.

The run of `python3 -m dacrel.cells lib --corner tt` that wrote the committed library gave the grids below. Every table reached the cap of 15 points on both axes. The miss shown is at the cell centre that lies furthest past the refinement bound, so its absolute figure is in ps at that point (`lib/arcs_tt.csv` also gives it relative to the simulated value).

| cell | pin | sense | states | grid | worst mid-cell miss, cell_rise / rise_transition / cell_fall / fall_transition (ps) |
|---|---|---|---|---|---|
| buf_8 | A | positive_unate | 1 | 15 x 15 | 3.93 / 0.747 / 4.28 / 18.1 |
| inv_4 | A | negative_unate | 1 | 15 x 15 | 67.9 / 30.1 / 11.2 / 12.5 |
| nand3_2 | A | negative_unate | 1 | 15 x 15 | 36.2 / 12.3 / 7.15 / 11.4 |
| nand3_2 | B | negative_unate | 1 | 15 x 15 | 35 / 11.7 / 7.48 / 20.1 |
| nand3_2 | C | negative_unate | 1 | 15 x 15 | 34 / 29.9 / 7.1 / 23.6 |
| a222oi_1 | A1 | negative_unate | 9 | 15 x 15 | 3.02 / 2.07 / 2.61 / 362 |
| a222oi_1 | A2 | negative_unate | 9 | 15 x 15 | 10.5 / 75.3 / 2.3 / 1.09 |
| a222oi_1 | B1 | negative_unate | 9 | 15 x 15 | 94.1 / 40.7 / 3.51 / 52.3 |
| a222oi_1 | B2 | negative_unate | 9 | 15 x 15 | 3.58 / 3.21 / 4.58 / 28.6 |
| a222oi_1 | C1 | negative_unate | 9 | 15 x 15 | 105 / 49.7 / 11.7 / 367 |
| a222oi_1 | C2 | negative_unate | 9 | 15 x 15 | 102 / 49.4 / 12.3 / 44.1 |
| mux2i_2 | A0 | negative_unate | 2 | 15 x 15 | 154 / 79 / 6.41 / 28.1 |
| mux2i_2 | A1 | negative_unate | 2 | 15 x 15 | 154 / 79 / 6.41 / 28.1 |
| mux2i_2 | S | non_unate | 2 | 15 x 15 | 5.57 / 5.37 / 83.6 / 528 |
| clkinv_1 | A | negative_unate | 1 | 15 x 15 | 56.7 / 13.9 / 3.72 / 373 |
| and2_1 | A | positive_unate | 1 | 15 x 15 | 4.01 / 0.899 / 4.11 / 0.601 |
| and2_1 | B | positive_unate | 1 | 15 x 15 | 4.08 / 0.983 / 4.55 / 7.44 |

Twenty of the 68 tables keep a worst centre past the larger of 5% and 2 ps. Thirteen are cell_fall tables, one for every inverting arc but mux2i_2 S, where the falling delay passes through zero at slow inputs (inv_4 A: 11.2 ps, 27%). The others are mux2i_2 S rise_transition and fall_transition (528 ps, 27.8%), the cell_rise of buf_8 and of both and2_1 arcs, whose rising delay passes through zero at slow inputs in the same way (down to -380 and -450 ps at 10 ns and 0.5 fF), and a222oi_1 B1 and B2 fall_transition. They are listed together as `miss:nldm_midcell`. `signoff` checks each table at one grid point, one point between grid points and any sharp bend, and passed all 190 of its arcs items on this library in that same run.

## Capacitance, leakage and power

Pin capacitance is the charge drawn from the input's source over a full swing divided by the swing, rise and fall separately, at a 100 ps transition into 10 fF, and the largest over the pin's sensitising states. `capacitance` is the larger of the two. Leakage is the power delivered by VPWR and VPB at every input vector, with gmin at 1e-18 S, because ngspice's default of 1e-12 S adds about 1.8 pA for each reverse-biased junction (13.9 against 0.89 pW for inv_4 with A low). `cell_leakage_power` is the mean over the vectors. `internal_power` tables come from the supply charge over each NLDM run, less the leakage over the same window and, for a rising output, less the load's C V^2.

## Comparison with the kit

`signoff` compares every delay and slew table with the kit's own tt tables for the same cells. Its reference check on the committed library, run with `signoff run signoff/dacrel.toml --only liberty,arcs,reference,logic` before the commit that closes this step, gave a median error of 12.4% over 6004 entries, against the bound of 25% for plain netlists, and mux2i_2 lies furthest at 20.9%. The kit's tables are never read by the project. Our pin capacitances come out 5 to 20% below the kit's (inv_4 A 8.23 fF against 9.00 fF), and our leakage is of the same order (inv_4 5.89 pW against 4.46 pW), figures read off the kit's file once for this comparison and not used anywhere.
