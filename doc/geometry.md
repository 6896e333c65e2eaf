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

`tests/test_field.py` holds every five-line solve to the form of a Maxwell matrix and to the mirror symmetry of the cross-section, and compares it with the three-line solve. Adding a grounded conductor can only raise each self term and lower each coupling, because the new potential lies at or below the old one everywhere. The middle three lines of five are the three-line cross-section with lines 1 and 5 added as grounded conductors, so the tests hold their self terms at or above the three-line ones and their couplings at or below, within the 1% the grid is settled to. Their nearest couplings fall by 5 to 8% without the plane and by 2 to 3% under it, and the tests allow 10%. Lines 3 to 5 of five are likewise the three-line cross-section with lines 1 and 2 added, so the victim's coupling to its second neighbour, c35, can only be smaller than the three-line c13. We hold it above half of it, because lines 1 and 2 stand on the far side of the victim and take only the field that wrapped round its open side. It comes out at 0.63 to 0.77 of the three-line c13 without the plane (0.0090 against 0.0136 fF/um at minimum-pitch met1) and 0.77 to 0.92 under it. With the plane above, every coupling falls and every self term rises, and the plane takes a larger share of the second neighbour's coupling than of the nearest. A wide plate between the substrate and the plane gives the two parallel plates within 2%.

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

"Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah), the paper that the method follows, keeps three lines because in its five-line simulation switching lines 1 and 5 had a negligible effect on the delay of line 3 (Section 2, Figure 2-3). Its pair of 3.32 and 57.09 pF/m gives c13/c12 = 0.058. Our cross-sections give 0.105 to 0.187, so we repeat the simulation itself on them.

Five equal lines carry the five-line solve's terms in an ngspice ladder (`dacrel/spice/decks/five_line_ladder.sp`, rendered by `dacrel/spice/five_line.py`). Each line's ground capacitance is its row sum of the 5x5 matrix, and every pair of lines is coupled at matching nodes, the third and fourth neighbours included. The ladder doubles its sections, caches its decks and runs on the pool as the three-line ladder does. With lines 1 and 5 uncoupled and quiet it gives the three-line ladder's delay to the last digit on every scenario and edge of 1 mm of minimum-pitch met1 (`tests/test_five_line.py`).

| parameter | values |
|---|---|
| geometry | the four drawn ones, each without and with the plane above |
| length | 1, 3 and 5 mm |
| load | pi of 100 ohm and 150/150 fF on every line |
| inputs | 100 ps exponential edges (10 to 90%), all starting together |
| inner pair (lines 2 and 4) | quiet, same direction, opposite direction |
| outer pair (lines 1 and 5) | quiet, same direction, opposite direction |
| victim (line 3) | rising at inv_4's V_il and falling at its V_ih, both also at 50% |

The figure is the largest change in the victim's delay that the outer pair causes, over the larger of 5% and 2 ps of the delay with the outer pair quiet, so a value above one moves the victim past the project's bound. Three controls stand beside it:

| comparison | what it separates |
|---|---|
| direct | the outer pair switching with c13 and c35 as its only coupling, every other coupling of lines 1 and 5 moved to ground (the Maxwell diagonal kept), against the same bus with it quiet. This is the part of the effect that the second-neighbour coupling carries by itself |
| group | the bus with its outer pair quiet against the three-line ladder on the three-line solve of the same cross-section, a group of three with open sides, the kind of net that the proximity model describes |
| grounded | the bus with its outer pair quiet against the three-line ladder on the bus's own middle three, with lines 1 and 5 taken as ground, so that the inner pair carries its coupling to them as ground capacitance |

`make` writes the tables below with `python3 -m dacrel five-line` and leaves every change in `build/five_line/changes.csv`.

<!-- five-line table: written by python3 -m dacrel five-line, do not edit by hand -->

Written by `python3 -m dacrel five-line` at 46ba6be with ngspice-45: 864 five-line and 288 three-line nets, each ladder doubled until it settled, on 6 workers in 149 s from an empty deck cache. A rising victim is measured at inv_4's V_il (0.3866 of vdd), a falling one at its V_ih (0.4865), and both at the header's 50%.

Largest change in the victim's delay, the outer pair switching, against the same bus with it quiet, over the larger of 5% and 2 ps of the reference:

| geometry | plane above | 1 mm | 3 mm | 5 mm | worst case, reference to delay |
|---|---|---|---|---|---|
| met1_s0p14 | no | 1.16 | 4.18 | 6.57 | 5 mm, inner same, outer opposite, rise at 0.387: 1101 to 1463 ps |
| met1_s0p14 | yes | 0.77 | 2.81 | 4.19 | 5 mm, inner same, outer opposite, rise at 0.387: 1272 to 1538 ps |
| met1_s0p42 | no | 0.58 | 1.92 | 3.06 | 5 mm, inner same, outer opposite, rise at 0.387: 984 to 1135 ps |
| met1_s0p42 | yes | 0.21 | 0.68 | 1.03 | 5 mm, inner same, outer opposite, rise at 0.387: 1300 to 1367 ps |
| met2_s0p14 | no | 1.19 | 4.29 | 6.80 | 5 mm, inner same, outer opposite, rise at 0.387: 1086 to 1455 ps |
| met2_s0p14 | yes | 0.88 | 3.23 | 4.93 | 5 mm, inner same, outer opposite, rise at 0.387: 1188 to 1480 ps |
| met2_s0p42 | no | 0.64 | 2.11 | 3.38 | 5 mm, inner same, outer opposite, rise at 0.387: 962 to 1125 ps |
| met2_s0p42 | yes | 0.28 | 0.96 | 1.50 | 5 mm, inner same, outer opposite, rise at 0.387: 1156 to 1243 ps |

Largest change in the victim's delay, the outer pair switching with c13 and c35 its only coupling, against that bus with it quiet, over the larger of 5% and 2 ps of the reference:

| geometry | plane above | 1 mm | 3 mm | 5 mm | worst case, reference to delay |
|---|---|---|---|---|---|
| met1_s0p14 | no | 0.50 | 1.01 | 1.31 | 5 mm, inner quiet, outer opposite, rise at 0.387: 2278 to 2428 ps |
| met1_s0p14 | yes | 0.22 | 0.44 | 0.55 | 5 mm, inner quiet, outer opposite, rise at 0.387: 2384 to 2450 ps |
| met1_s0p42 | no | 0.45 | 1.01 | 1.35 | 5 mm, inner quiet, outer opposite, rise at 0.387: 1565 to 1671 ps |
| met1_s0p42 | yes | 0.14 | 0.30 | 0.38 | 5 mm, inner quiet, outer opposite, rise at 0.387: 1762 to 1796 ps |
| met2_s0p14 | no | 0.53 | 1.09 | 1.41 | 5 mm, inner quiet, outer opposite, rise at 0.387: 2259 to 2419 ps |
| met2_s0p14 | yes | 0.29 | 0.59 | 0.75 | 5 mm, inner quiet, outer opposite, rise at 0.387: 2313 to 2400 ps |
| met2_s0p42 | no | 0.51 | 1.15 | 1.54 | 5 mm, inner quiet, outer opposite, rise at 0.387: 1548 to 1667 ps |
| met2_s0p42 | yes | 0.20 | 0.43 | 0.57 | 5 mm, inner quiet, outer opposite, rise at 0.387: 1657 to 1704 ps |

Largest change in the victim's delay, the bus with its outer pair quiet, against the three-line ladder on the three-line solve, over the larger of 5% and 2 ps of the reference:

| geometry | plane above | 1 mm | 3 mm | 5 mm | worst case, reference to delay |
|---|---|---|---|---|---|
| met1_s0p14 | no | 0.94 | 3.49 | 4.99 | 5 mm, inner same, rise at 0.387: 881 to 1101 ps |
| met1_s0p14 | yes | 0.50 | 1.76 | 2.34 | 5 mm, inner same, rise at 0.387: 1138 to 1272 ps |
| met1_s0p42 | no | 0.35 | 1.14 | 1.71 | 5 mm, inner same, rise at 0.387: 907 to 984 ps |
| met1_s0p42 | yes | 0.07 | 0.21 | 0.30 | 5 mm, inner same, rise at 0.387: 1281 to 1300 ps |
| met2_s0p14 | no | 1.00 | 3.74 | 5.43 | 5 mm, inner same, rise at 0.387: 854 to 1086 ps |
| met2_s0p14 | yes | 0.61 | 2.21 | 3.02 | 5 mm, inner same, rise at 0.387: 1032 to 1188 ps |
| met2_s0p42 | no | 0.41 | 1.36 | 2.08 | 5 mm, inner same, rise at 0.387: 872 to 962 ps |
| met2_s0p42 | yes | 0.11 | 0.37 | 0.53 | 5 mm, inner same, rise at 0.387: 1126 to 1156 ps |

Largest change in the victim's delay, the bus with its outer pair quiet, against the three-line ladder on the bus's middle three with lines 1 and 5 as ground, over the larger of 5% and 2 ps of the reference:

| geometry | plane above | 1 mm | 3 mm | 5 mm | worst case, reference to delay |
|---|---|---|---|---|---|
| met1_s0p14 | no | 0.07 | 0.80 | 1.87 | 5 mm, inner same, rise at 0.387: 1214 to 1101 ps |
| met1_s0p14 | yes | 0.03 | 0.46 | 1.03 | 5 mm, inner same, rise at 0.387: 1341 to 1272 ps |
| met1_s0p42 | no | 0.02 | 0.18 | 0.47 | 5 mm, inner same, rise at 0.387: 1008 to 984 ps |
| met1_s0p42 | yes | 0.00 | 0.04 | 0.10 | 5 mm, inner same, rise at 0.387: 1306 to 1300 ps |
| met2_s0p14 | no | 0.07 | 0.83 | 1.94 | 5 mm, inner same, rise at 0.387: 1202 to 1086 ps |
| met2_s0p14 | yes | 0.04 | 0.56 | 1.28 | 5 mm, inner same, rise at 0.387: 1269 to 1188 ps |
| met2_s0p42 | no | 0.02 | 0.21 | 0.55 | 5 mm, inner same, rise at 0.387: 989 to 962 ps |
| met2_s0p42 | yes | 0.01 | 0.06 | 0.17 | 5 mm, inner same, rise at 0.387: 1165 to 1156 ps |

Field terms of the five-line solve in fF/um (lines 4 and 5 mirror 2 and 1):

| geometry | plane above | c1g | c2g | c3g | c12 | c23 | c13 | c24 | c14 | c15 | c35/c34 | three-line c13/c12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met1_s0p14 | no | 0.03682 | 0.01450 | 0.01339 | 0.12966 | 0.12385 | 0.00899 | 0.00655 | 0.00410 | 0.00411 | 0.073 | 0.105 |
| met1_s0p14 | yes | 0.08565 | 0.04566 | 0.04459 | 0.11977 | 0.11743 | 0.00418 | 0.00342 | 0.00141 | 0.00087 | 0.036 | 0.044 |
| met1_s0p42 | no | 0.04159 | 0.02227 | 0.02069 | 0.05410 | 0.05072 | 0.00686 | 0.00563 | 0.00274 | 0.00217 | 0.135 | 0.164 |
| met1_s0p42 | yes | 0.10271 | 0.07671 | 0.07556 | 0.03997 | 0.03921 | 0.00234 | 0.00216 | 0.00056 | 0.00017 | 0.060 | 0.064 |
| met2_s0p14 | no | 0.03136 | 0.01208 | 0.01110 | 0.12911 | 0.12287 | 0.00952 | 0.00677 | 0.00460 | 0.00497 | 0.077 | 0.116 |
| met2_s0p14 | yes | 0.06671 | 0.03175 | 0.03051 | 0.12248 | 0.11931 | 0.00540 | 0.00434 | 0.00189 | 0.00138 | 0.045 | 0.057 |
| met2_s0p42 | no | 0.03484 | 0.01788 | 0.01640 | 0.05490 | 0.05094 | 0.00767 | 0.00615 | 0.00329 | 0.00268 | 0.151 | 0.187 |
| met2_s0p42 | yes | 0.07936 | 0.05382 | 0.05252 | 0.04440 | 0.04320 | 0.00320 | 0.00286 | 0.00095 | 0.00043 | 0.074 | 0.082 |

<!-- end of five-line table -->

### What it means for the three-line model

The outer pair moves the victim past the bound on every geometry at 5 mm, on all but the relaxed spacings under a plane at 3 mm, and on both minimum pitches without a plane even at 1 mm. The worst case is always the inner pair switching with the victim and the outer pair against it. On 5 mm of minimum-pitch met2 the rising delay at V_il goes from 1086 to 1455 ps, 6.8 times the bound. A plane above lowers the figure but leaves it at 4.2 to 4.9 at minimum pitch, and brings the relaxed spacings to 1.0 and 1.5 at 5 mm.

Most of that effect does not pass through the second-neighbour coupling. Lines 1 and 5 couple to lines 2 and 4 as strongly as those couple to the victim (c12 = 0.129 against c23 = 0.123 fF/um at minimum-pitch met2), so an outer pair switching against the inner pair slows the inner pair, and the inner pair then helps the victim less. With c13 and c35 as the outer pair's only coupling the figure falls to 1.3 to 1.5 at 5 mm without a plane, and its worst case moves to a quiet inner pair. So the c13/c12 check of step 1 and the five-line figure answer different questions: c13 alone moves the victim by up to 1.5 times the bound, and the outer pair acting through the inner pair by up to 6.8.

A quiet outer pair matters as well, and the two three-line references show why. Against the three-line solve, whose outer lines have one open side and a ground term of 0.034 to 0.044 fF/um without a plane, the bus is slower by up to 5.4 times the bound (5 mm of minimum-pitch met2, inner pair with the victim, 854 against 1086 ps at V_il). In a bus the inner lines also carry their coupling to lines 1 and 5, so when they switch with the victim they are slower and help it less. Taking lines 1 and 5 as ground puts that coupling into the inner lines' ground term, and the bus then comes within 1.94 times the bound at 5 mm and 0.07 at 1 mm, with the grounded three-line ladder the slower one (1202 against 1086 ps), because quiet resistive lines follow the inner pair part of the way. The test with lines 1 and 5 quiet, coupled to their nearest neighbours only and every coupling beyond the nearest at zero, agrees with the grounded three-line ladder within the doubling's tolerance on 1 mm, where the quiet lines stay close to ground.

The proximity model's figures therefore hold for a victim whose nearest neighbours are the edges of a group of three. Where the outer pair moves the victim past the bound they hold only while the second neighbours stay quiet, and in a minimum-pitch bus the aggressors' ground terms must come from the bus and not from a group of three. Even then a quiet outer pair leaves the victim up to 1.94 times the bound away at 5 mm, so a team timing long minimum-pitch buses needs five lines in the model or a margin taken from these tables. `step1:second_neighbour` in `signoff/pending` keeps the c13/c12 figure and the five-line ratio. The tables are findings of the study and gate nothing.

### Hand check

With all five lines switching together the coupling capacitors carry little charge, so the victim is a single line with only its own ground term. Sakurai's 50% formula for a distributed line into a lumped load, 0.377 RC + 0.693 R C_L, plus tau (1 - ln 2) for the lag of the exponential input, gives 1043.6 ps on 5 mm of minimum-pitch met2 (R = 4500 ohm, C = 55.5 fF from the victim's five-line ground term of 0.0111 fF/um, C_L = 300 fF, tau = 45.5 ps). The five-line ladder gives 1069.3 ps, 2.5% above. The same net is 1442 ps with the outer pair quiet and 1868 ps with it against the victim, 38% and 79% away, so the 5% that `tests/test_five_line.py` allows catches a quiet or swapped outer pair. Both edges give the same delay at 50%, as a linear net must. The load dominates this estimate (936 of its 1044 ps), so it checks the senses and not the ground term, which `tests/test_five_line.py` holds on the deck's elements instead.

### In CI

The geometry bench runs the 5 mm nets with the inner pair switching with the victim, every geometry without and with the plane, both edges and both thresholds (96 five-line and 32 three-line nets). It prints, for each geometry, `GEOMETRY_five_line_ratio` and `GEOMETRY_five_line_ratio_covered` (with the plane), the three controls as `GEOMETRY_five_line_direct_ratio`, `GEOMETRY_three_line_group_ratio` and `GEOMETRY_three_line_grounded_ratio` with their `_covered` forms, and the worst of each over all geometries, such as `five_line_worst_ratio`. Every geometry's worst case of the outer pair and of both three-line references lies in that subset. The direct path's worst case lies outside it, at a quiet inner pair, so CI's direct figures are up to 0.32 lower than the table's. No spec row holds any of them.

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
| `GEOMETRY_five_line_direct_ratio`, `GEOMETRY_three_line_group_ratio`, `GEOMETRY_three_line_grounded_ratio`, each with `_covered` | the three controls of the five-line check on the same nets, over the bound |
| `five_line_worst_ratio` and the other `_worst_ratio` figures | the largest of each of those over the geometries |
| `five_line_nets`, `three_line_nets` | nets simulated, each a ladder doubled until it settled |

It exits with zero whenever it computed its figures, whatever they are, and with 1 and a message on stderr when the record or the technology file is missing or garbled, a ratio has a Magic term of zero below it, a solve does not settle, or a ladder fails or does not settle. Its four settled solves and four wide-box solves took 2.2 to 2.7 s on one core of the 8-core machine here, shared with other jobs. With the five-line subset the whole command took 55 s on 2 cores of an otherwise idle machine from an empty deck cache, 45 s of it in the 128 ladders and the rest in the field solves and inv_4's DC sweep (a clean clone of babf8c0, `taskset -c 0,1`). In CI it takes a few seconds, because the bench's own test in pytest has already filled the cache.
