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

## Geometry bench

`python3 -m dacrel.bench geometry` reads `layouts/rc_record.csv` (or `--record`) and the kit's technology file, runs the settled field solve of every geometry in the record, and prints `name = number` lines.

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

It exits with zero whenever it computed its figures, whatever they are, and with 1 and a message on stderr when the record or the technology file is missing or garbled, a ratio has a Magic term of zero below it, or the solve does not settle. Its four settled solves and four wide-box solves took 2.2 to 2.7 s on one core of the 8-core machine here, shared with other jobs, and the whole command about 3.1 to 3.7 s.
