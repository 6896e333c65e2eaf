# Geometry

Every interconnect figure in Dacrel starts from three parallel, equally spaced wires on one metal layer. Magic draws and extracts them, and the per-unit-length resistance and capacitance go into one record (`layouts/rc_record.csv`) that the models and the ngspice ladders both read. A 2-D field solve of the same cross-section answers what Magic's model cannot, the coupling between the two outer lines, and gives a second opinion on Magic's own terms.

## Drawn geometries

`dacrel/geometry/draw.tcl` draws one layout per file from the table in `dacrel/geometry/table.py`. Line 2 is the middle line (the victim), and each line carries a label at both ends (`line2_a`, `line2_b`).

| geometry | layer | width (um) | spacing (um) | lengths (um) |
|---|---|---|---|---|
| met1_s0p14 | met1 | 0.14 | 0.14 | 100, 200 |
| met1_s0p42 | met1 | 0.14 | 0.42 | 100, 200 |
| met2_s0p14 | met2 | 0.14 | 0.14 | 100, 200 |
| met2_s0p42 | met2 | 0.14 | 0.42 | 100, 200 |

The kit's Magic technology file sets the minimum width and spacing of both layers at 0.14 um (rules met1.1, met1.2, met2.1 and met2.2 in its DRC section), so 0.14 um is the minimum pitch on both. `tests/test_geometry.py` runs Magic's `drc(full)` style on every committed layout and expects no error, and it expects errors on a met2 line narrowed to 0.12 um.

## Extraction

The layouts are redrawn and extracted with

    python3 -m dacrel.geometry draw       # writes layouts/*.mag
    python3 -m dacrel.geometry extract    # writes layouts/rc_record.csv

Both accept `--out`. The fixed build writes to `build/geometry/` and signoff compares those files byte for byte with the committed ones, which is why `draw.tcl` stamps every cell with a fixed timestamp. One script, `dacrel/geometry/extract.tcl`, extracts every layout of both layers with style `ngspice()`. It leaves out resistance extraction and `port makeall` because with them the ground term of an outer line came out as ground plus coupling. R is therefore the lumped resistance on each `node` line of the .ext file, which Magic works out from the sheet resistance and the shape of the wire.

Per-unit-length values are the difference between the 200 um and the 100 um layout divided by 100 um. The end fringes are the same in both layouts, so they cancel. For met1 at minimum pitch the outer line has 4.615 fF to ground at 100 um, and the difference gives 0.0460 fF/um.

## Record

`python3 -m dacrel.geometry extract` wrote these rows. Lines 1 and 3 are the outer lines, and the layouts are symmetric, so c1g equals c3g and c12 equals c23.

| geometry | r (ohm/um) | c1g = c3g (fF/um) | c2g (fF/um) | c12 = c23 (fF/um) | c13 (fF/um) |
|---|---|---|---|---|---|
| met1_s0p14 | 0.900 | 0.0460 | 0.00733 | 0.1128 | 0 |
| met1_s0p42 | 0.900 | 0.0497 | 0.0146 | 0.0657 | 0 |
| met2_s0p14 | 0.900 | 0.0414 | 0.00480 | 0.1136 | 0 |
| met2_s0p42 | 0.900 | 0.0437 | 0.00947 | 0.0694 | 0 |

### Hand checks

Both layers have a sheet resistance of 125 mohm/sq in the technology file, so a 0.14 um line should have 0.893 ohm/um. Magic rounds each node's resistance to whole ohms (89 ohm at 100 um and 179 ohm at 200 um), and the record's 0.900 ohm/um is 0.8% high on every line of every geometry (`r_error_pct` of the geometry bench). `tests/test_geometry.py` holds this within 2%.

The ground term of an outer line is compared with Sakurai and Tamaru's line over a plane, taking half the fringe term because the neighbour shields one side, and silicon dioxide as the dielectric. The estimate is 0.0399 fF/um for met1 and 0.0358 fF/um for met2, and Magic's outer ground terms lie 1.15 to 1.24 times above it, well inside the factor of 2 that `tests/test_geometry.py` holds. Ground plus coupling, which the double-counting run gave, falls outside that factor on all four geometries, so the check catches that slip. At minimum pitch the coupling is also compared with the facing sidewalls as a parallel plate (0.0888 fF/um for 0.36 um thick metal), and Magic's c12 lies between that plate and 1.5 times it on both layers.

### Why Magic's c13 is zero

Magic couples two wires only through facing sidewalls, with a capacitance per unit length of the form C_side/(s + offset) (for met1 the technology file gives 44 aF/um and an offset of 0.25 um, which reproduces c12 = 0.1128 fF/um at s = 0.14 um). Line 2 stands between lines 1 and 3, so they have no facing edge and Magic writes no `cap` line for that pair. The record's c13 is that zero, not a measurement. The models and the ladders read the record as it is, and the field solve below answers the question of the second neighbour instead.

## Field solve

`dacrel/geometry/field.py` solves Laplace's equation on the cross-section of N conductors of given widths and spacings, at a given height above the substrate and of a given thickness. It returns the Maxwell capacitance matrix per unit length in fF/um. For each geometry of the record the height and thickness come from the `height` line of the layer in the technology file's `ngspice` extract style (1.3761 and 0.36 um for met1, 2.0061 and 0.36 um for met2).

### Dielectric

The technology file carries no permittivity. It does carry the area capacitance of each layer to the substrate (`defaultareacap`), which is a parallel plate across the layer's height, so we take the one dielectric that reproduces it, eps_r = C_area h / eps0. For met1 that is 25.78 aF/um^2 times 1.3761 um over 8.854 aF/um, or 4.007, and for met2 17.5 aF/um^2 times 2.0061 um gives 3.965. Both are read at run time, and `tests/test_field.py` checks the met1 value against this hand calculation. The ratio c13/c12 does not depend on eps_r in a uniform dielectric, so this choice moves the ground and coupling terms but not the second-neighbour figure.

### Grid and boundaries

The substrate is a grounded plane at height zero. The two sides and the lid of a grounded box stand 40 um from the outermost conductor edges and 40 um above the conductor tops. Conductors are held at fixed potentials, and every other node is free. The grid is rectangular and graded. Every conductor edge, the plane and the layer's top and bottom are grid lines, the step at each of them is the smallest feature (0.14 um here) over 4 times 2 to the refinement, and steps grow by 1.2 from there up to 2 um. Each edge of the grid carries a finite-volume conductance, eps times its dual face over its length. One sparse LU factorisation (`scipy.sparse.linalg.splu`) serves one solve per conductor at 1 V with the others at 0 V, and the net flux out of each conductor gives one column of the Maxwell matrix.

The matrix is the Schur complement of a symmetric, diagonally dominant network, so it comes out symmetric with negative off-diagonals and positive row sums. `field.check_maxwell` holds every solve to that. A ground term is a row sum, and a coupling is the negated off-diagonal.

### Convergence

The solve starts at refinement 0 and doubles the fine step count until no ground or coupling term moves by 1% or more, up to 4 doublings, and a solve that is still moving by then is an error. All four geometries settle at refinement 2 (a finest step of 0.00875 um, 137 to 153 by 90 to 93 grid lines), where the last doubling moved them by 0.50 to 0.78% (`GEOMETRY_grid_change_pct` of the geometry bench). Doubling the box margin to 80 um moves no term by more than 0.21% (`GEOMETRY_box_change_pct`), and `tests/test_field.py` holds both one more doubling and the wider box under 1%. It also holds a gentler grading (growth 1.1, steps up to 1 um) under 1% for met2_s0p42.

The solver is checked on a wide plate. Two plates 20 and 40 um wide, 0.2 um above the plane, share the same fringe, so their difference must be the parallel plate eps W/h of the extra 20 um, and `tests/test_field.py` holds it within 2%.

### Five lines and the plane above

The same solver takes any number of lines. For the second-neighbour check below we solve five equal lines at each geometry's pitch, which gives the 5x5 Maxwell matrix of a bus in which the victim (line 3) has two neighbours on each side. Dense routing at right angles on the next metal layer up is taken as a grounded plane at that layer's bottom, 2.0061 um over met1 (the bottom of met2) and 2.7861 um over met2 (the bottom of met3), both read from the technology file (`LAYER_ABOVE` in `dacrel/geometry/table.py` names the layer). The plane replaces the lid of the box, and the grid is fine at it as at the conductors. The gap up to it is 0.27 um over met1 and 0.42 um over met2. We keep the dielectric of the layer below throughout, so a solve with the plane estimates what routing above does and is not an extraction of it. Every five-line solve, with and without the plane, settles at refinement 2, as the three-line ones do.

`tests/test_field.py` holds every five-line solve to the form of a Maxwell matrix and to the mirror symmetry of the cross-section, and compares it with the three-line solve. Adding a grounded conductor can only raise each self term and lower each coupling, because the new potential lies at or below the old one everywhere. The middle three lines of five are the three-line cross-section with lines 1 and 5 added as grounded conductors, so the tests hold their self terms at or above the three-line ones and their couplings at or below, within the 1% the grid is settled to. Their nearest couplings move by 5 to 8%, and the tests allow 10%. Lines 3 to 5 of five are likewise the three-line cross-section with lines 1 and 2 added, so the victim's coupling to its second neighbour, c35, can only be smaller than the three-line c13. We hold it above half of it, because lines 1 and 2 stand on the far side of the victim and take only the field that wrapped round its open side. It comes out at 0.63 to 0.77 of the three-line c13 (0.0090 against 0.0136 fF/um at minimum-pitch met1). With the plane above, every coupling falls and every self term rises, and the plane takes a larger share of the second neighbour's coupling than of the nearest. A wide plate between the substrate and the plane gives the two parallel plates within 2%.

Under the plane the three-line c13/c12 is 0.044 to 0.082, inside the specification's 0.10. The gate stays on the drawn geometry, which has no routing above it.

### Figures against Magic

`python3 -m dacrel.bench geometry` gave these figures, each at the settled refinement. Ratios are the field solve over Magic's record.

| geometry | c12 (fF/um) | c12 / Magic | c1g (fF/um) | c1g / Magic | c2g (fF/um) | c2g / Magic | c13 (fF/um) | c13/c12 |
|---|---|---|---|---|---|---|---|---|
| met1_s0p14 | 0.1302 | 1.154 | 0.0395 | 0.857 | 0.0177 | 2.41 | 0.0136 | 0.105 |
| met1_s0p42 | 0.0544 | 0.829 | 0.0439 | 0.884 | 0.0261 | 1.78 | 0.0089 | 0.164 |
| met2_s0p14 | 0.1298 | 1.142 | 0.0342 | 0.825 | 0.0151 | 3.15 | 0.0151 | 0.116 |
| met2_s0p42 | 0.0554 | 0.797 | 0.0374 | 0.856 | 0.0218 | 2.30 | 0.0103 | 0.187 |

The couplings agree with Magic within a factor of 1.26 and the outer ground terms within 1.22, inside the factor of 1.5 of the second opinion. The middle line's ground term does not. The field solve gives 1.78 to 3.15 times Magic's value, and the four cases in `tests/test_field.py` fail and are listed as misses (`miss:field_middle_ground`). Magic takes the middle line's ground term as its area capacitance plus a fringe that the neighbours mostly shield, while the solve lets the narrow line's field spread under its neighbours to the plane.

A boundary-element solve checks the finite-difference one at minimum-pitch met1 (`tests/test_field_second_opinion.py`). It puts line charges on flat panels around each conductor, takes the plane as an image and leaves the space above and to the sides open, so it shares nothing with the grid but the cross-section. It gives c12 = 0.1290 fF/um, c13/c12 = 0.1051, c1g = 0.0392 and c2g = 0.0176 fF/um, against 0.1302, 0.1047, 0.0395 and 0.0177 from the grid, and the test holds them within 2 to 3%. The middle line's larger ground term and the second-neighbour coupling are therefore properties of the cross-section, not of the grid.

The second-neighbour coupling is 10 to 19% of the nearest coupling, and largest at the relaxed spacing, where the middle line shields least. The bench's `second_neighbour_ratio` is 0.187 (met2_s0p42), above the specification's limit of 0.10, so the record's c13 of zero leaves out a coupling that the field solve finds on every drawn geometry. The gate on that figure (`signoff/gates/geometry.toml`) is therefore not included in `signoff/dacrel.toml`, and `step1:second_neighbour` in `signoff/pending` carries the figure. The cause is the cross-section itself. Our lines sit 1.38 um (met1) and 2.01 um (met2) over the substrate at a pitch of 0.28 to 0.56 um, so much of the field of an outer line passes over the victim to the far line before it reaches the plane. The paper's lines (0.7 um wide at 0.7 um spacing, 0.5 to 2 um over the plane) had the plane far closer for their pitch.

## Second neighbours in a bus

The paper keeps three lines because, in its five-line simulation, switching lines 1 and 5 had a negligible effect on the delay of line 3 (Section 2, Figure 2-3). Its pair of 3.32 and 57.09 pF/m gives c13/c12 = 0.058. Our cross-sections give 0.105 to 0.187, so we repeat the simulation itself on them.

Five equal lines carry the five-line solve's terms in an ngspice ladder (`dacrel/spice/decks/five_line_ladder.sp`, rendered by `dacrel/spice/five_line.py`). Each line's ground capacitance is its row sum of the 5x5 matrix, and every pair of lines is coupled at matching nodes, the third and fourth neighbours included. The ladder doubles its sections, caches its decks and runs on the pool exactly as the three-line ladder does. With lines 1 and 5 uncoupled and quiet it gives the three-line ladder's delay to the last digit on every scenario and edge of 1 mm of minimum-pitch met1 (`tests/test_five_line.py`).

| parameter | values |
|---|---|
| geometry | the four drawn ones, each without and with the plane above |
| length | 1, 3 and 5 mm |
| load | pi of 100 ohm and 150/150 fF on every line |
| inputs | 100 ps exponential edges (10 to 90%), all starting together |
| inner pair (lines 2 and 4) | quiet, same direction, opposite direction |
| outer pair (lines 1 and 5) | quiet, same direction, opposite direction |
| victim (line 3) | rising at inv_4's V_il and falling at its V_ih, both also at 50% |

The figure is the largest change in the victim's delay that the outer pair causes, over the larger of 5% and 2 ps of the delay with the outer pair quiet, so a value above one moves the victim past the project's bound. Beside it, the five-line net with the outer pair quiet is compared with the three-line ladder on the three-line solve of the same cross-section, which is the net that the proximity model describes. `make` writes the tables below with `python3 -m dacrel five-line` and leaves every change in `build/five_line/changes.csv`.

<!-- five-line table: written by python3 -m dacrel five-line, do not edit by hand -->
<!-- end of five-line table -->

### What it means for the three-line model

The outer pair moves the victim past the bound on every geometry at 5 mm and on all but the relaxed spacings under a plane at 3 mm. The worst case is always the inner pair switching with the victim and the outer pair against it. With its nearest neighbours moving along, the victim keeps only its small ground term and its coupling to the second neighbours, and the outer pair drives that coupling. On 5 mm of minimum-pitch met2 the rising delay at V_il goes from 1084 to 1453 ps, 6.8 times the bound. A plane above lowers the figure but leaves it at 4.2 to 4.9 at minimum pitch, and brings the relaxed spacings to 1.0 and 1.5 at 5 mm.

A quiet outer pair matters as well. Lines 1 and 5 are resistive lines held at their near ends, not ground, and their coupling loads the inner pair. With the inner pair switching with the victim, the loaded inner pair lags and helps the victim less, so the victim in the bus is slower than in the three-line net, by up to 5.4 times the bound (5 mm of minimum-pitch met2, 853 against 1084 ps at V_il). The test that keeps lines 1 and 5 coupled to their neighbours and quiet, with every coupling beyond the nearest at zero, misses the three-line ladder by 2.6% at 1 mm, and stays in as the listed miss `miss:five_line_quiet_outer_pair`.

The proximity model's figures therefore hold for a victim whose neighbours are the edges of a group of three, and, where the outer pair moves the victim past the bound, only while the second neighbours stay quiet. In a minimum-pitch bus of 3 mm or more even quiet second neighbours move the victim past the bound, so a team timing such a bus needs five lines in the model or a margin taken from these tables. `step1:second_neighbour` in `signoff/pending` keeps the c13/c12 figure and the five-line ratio. Both tables are findings of the study and gate nothing.

### Hand check

With all five lines switching together the coupling capacitors carry little charge, so the victim is a single line with only its own ground term. Sakurai's 50% formula for a distributed line into a lumped load, 0.377 RC + 0.693 R C_L, plus tau (1 - ln 2) for the lag of the exponential input, gives 1043.8 ps on 5 mm of minimum-pitch met2 (R = 4500 ohm, C = 55.5 fF from the victim's five-line ground term of 0.0111 fF/um, C_L = 300 fF, tau = 45.5 ps). The five-line ladder gives 1069.3 ps, 2.5% above. The same net is 1442 ps with the outer pair quiet and 1868 ps with it against the victim, 38% and 79% away, so the 5% that `tests/test_five_line.py` allows catches a quiet or swapped outer pair. Both edges give the same delay at 50%, as a linear net must.

### In CI

The geometry bench runs the 5 mm nets with the inner pair switching with the victim, every geometry without and with the plane, both edges and both thresholds (48 five-line and 16 three-line nets). Every geometry's worst case in the tables lies in that subset. It prints `five_line_worst_ratio` over all of them and, for each geometry, `GEOMETRY_five_line_ratio` and `GEOMETRY_five_line_ratio_covered` (with the plane), with `GEOMETRY_quiet_outer_ratio` and `_covered` beside them. No spec row holds them.

## Geometry bench

`python3 -m dacrel.bench geometry` reads `layouts/rc_record.csv` (or `--record`) and the kit's technology file, runs the settled field solve of every geometry in the record and the five-line subset above, and prints `name = number` lines.

| figure | meaning |
|---|---|
| `geometries` | geometries in the record |
| `second_neighbour_ratio` | largest field c13/c12 over the geometries |
| `r_error_pct` | largest \|r - sheet/width\| over sheet/width, in percent, over geometries and lines |
| `field_coupling_factor` | largest factor between the field's c12 or c23 and Magic's, either way |
| `field_ground_factor` | largest factor between a field ground term and Magic's, either way |
| `GEOMETRY_refinement`, `_grid_change_pct`, `_box_change_pct` | where the solve settled and how far its last doubling and a doubled box moved it |
| `GEOMETRY_c13_over_c12` | field c13/c12 |
| `GEOMETRY_field_c12_ff_per_um` and the other field terms | field solve, fF/um |
| `GEOMETRY_field_c12_over_magic` and the other ratios | field over Magic, couplings and each line's ground term |
| `GEOMETRY_r_error_pct` | the resistance error of that geometry's worst line |
| `GEOMETRY_c13_over_c12_covered` | field c13/c12 with the plane above |
| `GEOMETRY_five_c35_over_c34`, `_covered` | the victim's second-neighbour over nearest coupling, five-line solve |
| `GEOMETRY_five_line_ratio`, `_covered` | the outer pair's largest change of the victim's delay over the bound, 5 mm nets with the inner pair switching with the victim |
| `GEOMETRY_quiet_outer_ratio`, `_covered` | the same nets with the outer pair quiet against the three-line ladder, over the bound |
| `five_line_worst_ratio`, `quiet_outer_worst_ratio` | the largest of those two figures over the geometries |
| `five_line_nets`, `three_line_nets` | nets simulated, each a ladder doubled until it settled |

It exits with zero whenever it computed its figures, whatever they are, and with 1 and a message on stderr when the record or the technology file is missing or garbled, a ratio has a Magic term of zero below it, a solve does not settle, or a ladder fails or does not settle. Its four settled solves and four wide-box solves took 2.2 to 2.7 s on one core of the 8-core machine here, shared with other jobs, and the whole command about 3.1 to 3.7 s.
