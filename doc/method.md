# Method

This note describes how a victim line is timed, from the extracted record to a delay, and how each choice was made. The quiet single line comes first, and the coupled lines then follow the same path mode by mode. The method is the one in "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah), cited here as the paper.

## Geometry

Three parallel lines are drawn in Magic on met1 and met2, at 0.14 um width, 0.14 um and 0.42 um spacing, and 100 um and 200 um length, and one fixed script extracts them. Per-unit-length values are the difference of the two lengths over 100 um, which cancels the end fringes. doc/geometry.md covers the drawing, the extraction, the hand checks and the field solve.

| geometry | r (ohm/um) | c1g = c3g (fF/um) | c2g (fF/um) | c12 = c23 (fF/um) | c13 (fF/um) |
|---|---|---|---|---|---|
| met1_s0p14 | 0.900 | 0.0460 | 0.00733 | 0.1128 | 0 |
| met1_s0p42 | 0.900 | 0.0497 | 0.0146 | 0.0657 | 0 |
| met2_s0p14 | 0.900 | 0.0414 | 0.00480 | 0.1136 | 0 |
| met2_s0p42 | 0.900 | 0.0437 | 0.00947 | 0.0694 | 0 |

Magic rounds each node's resistance to whole ohms, so r comes out at 0.900 ohm/um against 0.893 ohm/um for 125 mohm/sq over 0.14 um. The ladder and the model read the same record, so this moves no comparison. Magic couples only facing edges, so c13 is its zero, not a measurement. The field solve gives c13/c12 of 0.105 to 0.187, which is listed in `signoff/pending`.

The quiet-line model is one wire with the grounded capacitance c = c2g + c12 + c23 (0.233 fF/um on met1 at minimum pitch).

## Moments

The line obeys d2V/dx2 = s r c V. With x normalised to the length, each moment V_k is a polynomial, found by integrating r c l^2 V_(k-1) twice and adding a linear term. The near end is an ideal source (V_0(0) = 1, V_k(0) = 0) and the far end meets the load, I_k(l) = sum_i V_i(l) Y_(k-i). The slope of the linear term is the one unknown at each order, and the far-end balance gives it. For a pi load (C_L1 at the line, R_L, C_L2), Y_1 = C_L1 + C_L2 and Y_k = (-R_L)^(k-1) C_L2^k.

An open line returns the series of sech(sqrt(s r c l^2)) (m1 = -X/2, m2 = 5X^2/24, m3 = -61X^3/720, m4 = 1385X^4/40320 with X = r c l^2), and a capacitor load gives m1 = -(r c l^2/2 + r l C_L). Both are tests.

## Reduction

Each transfer function is written as k1/(s + p1) + k2/(s + p2), poles as positive decay rates. The first pole and the residues come from the paper's direct formulas (Section 3.1):

    p1 = -m2/m3
    k1 = p1^2 (m0 + m1 p2)/(p1 - p2)
    k2 = -p2^2 (m0 + m1 p1)/(p1 - p2)

The residues follow from matching m0 and m1 for any p2. Equation 3.16 for p2 is damaged in our copy, where only the determinant m0 m2 - m1^2 survives. Two readings fit it.

The first reading asks the model to match m2 as well. With a = k1/p1 and b = k2/p2, the conditions are a + b = m0, a/p1 + b/p2 = -m1 and a/p1^2 + b/p2^2 = m2. Solving the first two for a and b and putting them in the third with p1 = -m2/m3 gives

    p2 = (m0 m3 - m1 m2)/(m2^2 - m1 m3)

which is also the pole sum p1 + p2 of the [1/2] Pade approximant.

The second reading keeps the Pade approximant's pole product. The Pade denominator 1 + b1 s + b2 s^2 satisfies m2 + b1 m1 + b2 m0 = 0 and m3 + b1 m2 + b2 m1 = 0, so 1/b2 = (m0 m2 - m1^2)/(m1 m3 - m2^2), and with the first pole fixed

    p2 = (m0 m2 - m1^2)/((m1 m3 - m2^2) p1)

This reading holds the surviving determinant as its numerator. For an open line (X = r c l^2) both give p1 = 2.459/X against the exact 2.467/X. The first gives p2 = 18.67/X and the second 16.27/X, against the exact 22.21/X.

### Choice on the tuning draw

Both readings were run on the tuning draw (seed 1, 40 cases, rising and falling) against the single-line ladders, by `make tune` (`python3 -m dacrel tune`). The choice was made on the worst error ratio at the gated 50% threshold, with the stress thresholds as the tie-break. The first run drew from the two met1 geometries. The second drew from all four, after met2 was added and the one-pole rule below was changed, and the choice stands.

| reading | draw | worst ratio, 50% | worst error, 50% (ps) | median error, 50% (ps) | worst ratio, 30% and 70% | worst error, 30% and 70% (ps) | fit errors | one-pole modes |
|---|---|---|---|---|---|---|---|---|
| matches m2 | met1 | 0.072 | 9.18 | 2.95 | 0.160 | 13.09 | 0 | 0 |
| keeps the pole product | met1 | 0.0053 | 0.35 | 0.077 | 0.121 | 9.94 | 0 | 0 |
| matches m2 | met1 and met2 | 0.074 | 8.70 | 2.26 | 0.163 | 12.45 | 0 | 0 |
| keeps the pole product | met1 and met2 | 0.0042 | 0.30 | 0.074 | 0.127 | 9.30 | 0 | 0 |

The second reading is better on every figure, so `P2_READING` in `dacrel/lines/reduce.py` is `pole_product`. The first reading stays in the code for the study. The study draw (seed 2) was not used for this choice.

### One-pole limit and fit errors

When p2 <= 0 the mode behaves as a lumped load behind a light line and its second pole has no physical meaning. It then takes the one-pole limit k2 = 0, p1 = -m2/m3, k1 = m0 p1, and the bench counts it. The same limit is taken where m2^2 and m1 m3 agree to one part in 10^9, because a single pole gives m2^2 = m1 m3 and p2 is then a quotient of round-off.

The first release also took the one-pole limit wherever m2^2 < m1 m3. Any sum of decaying exponentials with positive residues satisfies that (Cauchy and Schwarz), and a heavy pi load gives such a response, its own R_L C_L2 pole beside the line's. The review of the coupled lines showed the cost. On a 1.34 mm met1 line at 0.42 um spacing with a 126 ohm, 64/242 fF load (case 37 of a seed-3 draw), the common mode's moments give m2^2 < m1 m3 and p2 = 4.1e10 1/s against exact poles of 2.4e9 and 1.2e11 1/s. The one-pole limit put the same-direction delay at 273.2 ps against 258.1 ps in ngspice (ratio 1.17), and two poles gave 258.2 ps. The limit is therefore kept only for p2 <= 0. On the tuning draw the gated figures of both the line and the proximity model are unchanged by this, and the proximity model's stress figure falls from 0.733 to 0.450. The crossing table's fast and zero axes were widened for the positive zeros that such models bring (see below). A zero m3, p1 <= 0, or poles closer than one part in 10^9 give no model, which is a fit error. It is counted and gated at zero, and no other model stands in for it.

## Input and delay

Each input is the exponential 1 - exp(-t/tau) fitted to the driver's 10 to 90% time, tau = t_r/ln 9. The response to it has a closed form for every pole, with the case tau = 1/p taken as its limit.

Delay is measured from the input's crossing of the threshold to the far end's last crossing of the same threshold. A falling edge at a threshold x of the supply covers 1 - x of its swing. The bench gates the 50% threshold that the kit's tt Liberty header gives, and reports 30% and 70% as a stress figure.

The crossing is found from a table and one Newton step (the paper, Section 3.1). The table holds t_x/tau_slow over four axes: the threshold fraction, tau_fast/tau_slow, tau_z/tau_slow and tau_in/tau_slow. Normalising by the slower pole, whichever of p1 and p2 it is, and allowing negative tau_z covers every model that the study produces. A one-pole model sits at tau_fast/tau_slow = 0 and tau_z = 0. The table is filled by a bracketed solve of the normalised response and read by multilinear interpolation, and a query outside an axis is an error, never clamped.

| axis | range | points |
|---|---|---|
| threshold fraction | 0.10 to 0.90 | 17, even |
| tau_fast/tau_slow | 0 to 0.65 | 35, step 0.0125 to 0.20, then 0.025 |
| tau_z/tau_slow | -0.12 to 1.04 | 41, step 0.01 to 0.02, then 0.04 |
| tau_in/tau_slow | 0.004 to 2.5 | 31, geometric |

The axes were sized from `dacrel/study/sweep.py`, which runs both readings over the geometries of the record, 1 to 5 mm, 50 to 500 ps and the pi loads' whole range (1944 models on the four geometries). It gives tau_fast/tau_slow from 0 to 0.627, tau_z/tau_slow from -0.094 to 1.001 and tau_in/tau_slow from 0.0054 to 1.65, with 38 models at the one-pole limit. The chosen reading alone stays within 0.277 and 0.296 on the first two axes, so the coarser stretches beyond serve `make tune`'s other reading. The table takes about 25 s to build on one core. `tests/test_table.py` reruns the sweep and fails if an extreme leaves the axes.

The table's guess lies within 0.1% of the bracketed root across the sweep, and one Newton step takes it within one part in 10^6, which `tests/test_table.py` checks at three points.

## Reference

The reference is an ngspice ladder of N pi sections rendered from the record and the case, never from the model. N starts at 8 and doubles until every measured delay changes by less than the larger of 0.5% and 0.1 ps. Past 1024 sections the case is an error. The source is an EXP written with its second edge far past the stop time, and every deck measures the source at the stop time so a source that fell back is caught. Results are cached by the SHA-256 of the deck, the ngspice version line and the content of every included file.

A second calculation checks the ladder and the model at one point. A numerical inverse Laplace transform of the exact distributed line (hyperbolic functions, pi load and exponential input) gives 2223.51 ps at 50% for 4.511 mm of minimum-pitch met1 with a 100 ohm, 100/100 fF load and a 60 ps input. The settled ladder (N = 16) gives 2223.29 ps and the model 2223.40 ps.

## Coupled lines

The victim is line 2, between two aggressors. The three lines obey d2V/dx2 = s R C V with R = r I (equal widths give equal r) and the Maxwell matrix

    C = [[c1g + c12 + c13, -c12, -c13], [-c12, c2g + c12 + c23, -c23], [-c13, -c23, c3g + c13 + c23]]

built from the record (the paper, Section 3.2). Because R is a multiple of the identity, the eigenvectors of C diagonalise R C, so T is orthogonal and T^-1 = T^T. Each mode k is a single line with per-unit-length capacitance lambda_k/r, and its moments come from the single-line recursion with the shared pi load. The load is a multiple of the identity, so it commutes with T and the modes stay independent through both ends. Unequal r would couple the modes at the far end, and `line_resistance` refuses it. The transfer from line j to line i is then H_ij = sum_k T_ik (T^-1)_kj H_k.

At minimum pitch on met1 the modes have 0.032, 0.159 and 0.360 fF/um. The fastest is close to the three lines moving together, which charges little but the ground terms, and the slowest is the victim moving against both neighbours, which charges the whole coupling.

The paper's vector recursion is also built (`vector_transfer_moments`). It carries V_k(x) as a polynomial with 3x3 matrix coefficients, column j being the response to a unit source on line j, and meets the far end with the same current balance as the single line. It gives m0 of a coupling term as an exact zero, which the paper's per-H_ij variant needs. `tests/test_coupled.py` holds the two recursions to 1e-12 on m0 to m5 of every H_ij, for pi, capacitor and open loads and with c13 zero and not, and holds three identical lines with identical inputs to the single line with its ground capacitance only.

### Reduction per mode

Each mode is reduced on its own, never the mixture in H22. The rule reads only the mode's moments:

1. Fit three poles from m0 to m5 (the [2/3] Pade approximant: the cubic denominator cancels m3 to m5, and the residues then match m0 to m2). Keep the fit when all three poles are real, decaying and distinct.
2. Otherwise take the paper's direct two-pole formulas, with the `pole_product` reading of equation 3.16.
3. Below that, the one-pole limit, as for the single line.

A FitError from the last order tried is a fit error of the case. Time is scaled by -m1/m0 before the Pade system is solved, so the small system stays well conditioned with moments near 1e-45 s^5. A pole is taken as real when its imaginary part is under 1e-9 of its modulus.

The three-pole fit fails where a short line sits behind a heavy load: there the common mode's Pade fit has a pole that grows (1 mm, 90 ohm, 120/210 fF) or a complex pair, and the two-pole formulas take over. The count of modes at each order is printed by the bench.

### Choice on the tuning draw

The rule was fixed on the tuning draw (seed 1, 40 cases, quiet, same and opposite, rising and falling) against the three-line ladders, by `make tune` (`python3 -m dacrel tune`). The figures are worst error ratios at the gated thresholds (inv_4's V_il rising, V_ih falling, and 50%).

| reduction | quiet | same | opposite | 30% and 70% | modes at 3, 2, 1 poles |
|---|---|---|---|---|---|
| three poles where real and decaying, two otherwise | 0.082 | 0.339 | 0.030 | 0.450 | 98, 17, 5 |
| the same, with the first release's one-pole rule | 0.082 | 0.339 | 0.030 | 0.733 | 98, 16, 6 |
| two poles per mode (the paper's formulas) | 0.262 | 1.93 | 0.025 | 3.27 | 0, 115, 5 |
| two poles per H_2j (the paper's own variant) | 1.96 | 4.37 | 1.24 | 5.84 | 0, 89, 31 (of H_2j) |

Only the first two meet the bound in every scenario, so `ORDERS = (3, 2)` in `dacrel/lines/reduce.py`. The two variants stay in the bench under their own names, and no row gates them. The per-H_ij variant fails because H22 mixes the fast common mode with the slow modes, and a two-pole fit of the mixture lands far from either, with errors up to 166 ps on this draw. The study draw was not used for any of these choices.

## Onsets and inputs

Each aggressor's onset is drawn as st/Delta(1), from -1 to 0.5, negative when the aggressor starts first. The bench runs the quiet three-line ladders first and turns st/Delta(1) into seconds with the rising victim's quiet ngspice delay at 50%, once per case (`aligned` in `dacrel/study/cases.py`). The model and the deck then read the same `onsets_s` of the same case, and `tests/test_proximity_bench.py` parses the aggressor delays out of the rendered deck and compares them with the model's inputs.

Every input is an exponential with tau = t_r/ln 9 from its own 10 to 90% time. A rising victim's waveform is the sum over lines j and modes k of swing_j T_2k (T^-1)_kj times the closed-form response of mode k to line j's edge, shifted to its onset. Quiet aggressors have no swing, same-direction ones +1 and opposite ones -1. A falling victim is the mirror image of a rising one at the threshold 1 - x, which the ladders confirm (`tests/test_coupled_ladder.py`).

## Coupled delay

The crossing is found by Newton from the quiet-line guess (the table and one step of the single-line model, the paper's Delta(1)), inside a bracket that starts at the earliest onset, before the victim's input crosses, and ends ten slowest time constants past the last onset and input. Where a step would leave the bracket, or the slope is not positive, the step bisects instead. Each evaluation narrows the bracket by the sign of the error, and the solve stops when a step moves less than 1e-17 s. A Newton step that short is taken before the bracket is tested, because near the root round-off can put it on a bracket end, and a bisection from there cost 32 evaluations on one study case. At most 50 evaluations are allowed, and more is a fit error.

The output time is the last crossing, because an opposite aggressor can pull the victim back. The waveform is therefore sampled once at 20,000 points across the bracket. If any sample after the Newton root lies at or below the threshold, the solve is repeated between the last such sample and the next one. All thresholds of a case and scenario share the samples. `tests/test_proximity.py` covers a glitch that crosses one half three times, guesses before and after the last crossing, a negative delay, the iteration count just at and one below what a solve needs, and a victim that never reaches its threshold.

A second calculation checks the model at one point per scenario. `tests/test_exact_coupled.py` inverts the exact modal transfer functions (hyperbolic functions, pi load, exponential inputs with their onsets) with the fixed Talbot contour for 3 mm of minimum-pitch met1, a 100 ohm 100/100 fF load, a 200 ps victim and 100 ps aggressors, where the quiet delay is 1030.3 ps.

| scenario | onset st/Delta(1) | threshold | model (ps) | exact (ps) |
|---|---|---|---|---|
| quiet | | 0.5 | 1030.34 | 1030.31 |
| same | -0.3 | 0.5 | 391.74 | 391.86 |
| opposite | 0.2 | 0.5 | 1975.19 | 1975.19 |
| same | -0.6 | 0.386 | 195.50 | 194.82 |

## Three-line reference

The three-line ladder splits each line into N pi sections, with the ground capacitance at the section ends and the coupling between matching nodes of neighbouring lines (halved at the end nodes, as the ground terms are). It is rendered from the record's per-unit-length terms, never from the model's Maxwell matrix. Every line meets the same pi load. Quiet aggressors are DC sources at 0 V, and switching ones are EXP sources with TD2 and TAU2 past the stop time. ngspice treats an EXP delay of zero as one time step, so every source starts one step in, and each deck measures every source at the stop time. The stop time takes the slowest mode from a Gershgorin bound on the capacitance matrix. N doubles from 8 as for the single line.

## Proximity bench

`python3 -m dacrel.bench proximity` runs the study draw (seed 2, 100 cases) in three scenarios and both edges, 600 ladders, and scores 1200 gated edges per method: the rising victim at inv_4's V_il (0.6959 V, 0.3866 of the supply), the falling one at V_ih (0.8757 V), and both at the header's 50%. The thresholds come from `python3 -m dacrel.cells thresholds`, a DC sweep of inv_4 at tt in 1 mV steps. 30% and 70% are printed as a stress figure that no row gates. Edges whose far end crosses before the victim's input (negative ngspice delay) are counted as `early_edges`, with their own worst ratio.

A net whose same-direction glitch alone reaches a threshold has no delay there, only a functional noise failure, as the SDF rule of the architecture says. Near that point the last crossing is ill-conditioned: in the review's case on 4.4 mm of met2 the model's waveform turned 0.3 mV above V_il and ngspice's dipped below it, giving -445 and -6 ps, and a ladder 2 um longer never settled. The bench therefore runs a glitch ladder for every case and edge, with the victim held at its starting rail and the aggressors switching in its direction, settled to 0.5 mV of its peak. Where the peak reaches a threshold, that same-direction edge is counted in `noise_failures` and neither simulated nor scored. The ladder's peak agrees with the model's own glitch within 0.2 mV on a 3 mm case (`tests/test_coupled_ladder.py`).

The results on the study draw, from the CI run of the commit that closes issue 3, are below. Ratios are the worst over the gated edges.

| method | quiet | same | opposite | fit errors | 30% and 70% |
|---|---|---|---|---|---|
| proximity model | 0.140 | 0.514 | 0.089 | 0 | 0.598 |
| two poles per mode | 0.227 | 2.07 | 0.083 | 0 | 3.39 |
| two poles per H_2j | 2.01 | 4.51 | 1.82 | 0 | 6.65 |

The proximity model used three poles on 227 modes, two on 57 and the one-pole limit on 16 of the 300. No gated edge was early and no net was a noise failure.

## The study

`make` runs `python3 -m dacrel study`, which puts every method on the same 100 cases of the study draw and scores each against the same cached three-line ladders. The pipeline is the proximity bench's own (`dacrel/study/run.py`), run in batches of ten cases with one progress line on stderr after each batch. The bench calls it with the three coupled methods and exponential ladders only, so both read the same ladders and their figures at the gated thresholds agree.

| method | what it computes |
|---|---|
| `proximity` | the gated model, each mode at three, two or one poles |
| `two_pole_mode` | two poles per mode, the paper's formulas |
| `per_hij` | two poles per H_2j, the paper's own variant (Section 3.2) |
| `quiet_line` | the single line with its coupling grounded (Section 3.1), the same in every scenario |
| `elmore` | the first moment of the victim's far end with the coupling grounded, as a 50% delay |
| `elmore_switch` | the same with the coupling scaled by 0 for same-direction and 2 for opposite-direction aggressors |

The Elmore delay is taken at the line's far end, where the ladder is measured, so the pi load's series resistor is off its path: r l (c l / 2 + C_L1 + C_L2). It gives one number, so it is scored at 50% only.

Each case is also run with ramp sources of the same 10 to 90% time. A ramp reaches 50% at 0.625 of that time after its start and the fitted exponential at ln 2 / ln 9 = 0.315 of it, so with equal starts a 450 ps aggressor against a 50 ps victim would move 124 ps against the victim. Each ramp therefore starts where its 50% point falls on its exponential's, and the aggressors keep the alignment that st/Delta(1) gave them. The model stays on the exponential in every comparison, so the study shows the reduction error against the exponential ladders and the waveform-shape error against the ramp ladders. A same-direction edge is classified as a noise failure by the glitch of its own input shape. `tests/test_ramp_second_opinion.py` holds two ramp ladders to an exact inversion of the distributed lines within 0.04%.

The speed figure times, on every case's quiet rising edge, one evaluation of the proximity model against fresh ngspice runs of the same decks with the cache bypassed. It is a benchmark printed in the report, not a test. The crossing table is built once per run and is timed apart.

The study writes `build/study/edges.csv` (every scored edge of every method and input shape), `build/study/cases.csv` (one row a case, scenario and edge at 50%, every method beside both ladders), `build/study/study_cases.csv` (the cases in the format that `--cases` reads back) and one histogram a method, and `doc/results.md`. A ladder that fails marks its case as failed, the other cases are still scored, and the command exits with 1 after writing the report. A rerun after a kill finds every finished ladder in the cache.

## Drivers on the lines

`python3 -m dacrel drivers` (`make drivers`, part of `make`) puts each of the six cells on the study draw's first six nets: three copies of the cell drive the three lines, each line ends in the case's pi load, and a copy of the same cell sits at the far node of each pi as the receiver, its output loaded with 5 fF. Each cell drives through one pin (`LINE_PINS` in `dacrel/cells/states.py`): A, and A1 for a222oi_1 and A0 for mux2i_2, whose S arc has its transition tables left out of the library. Side inputs of drivers and receivers hold one state, the one that our Liberty records as slowest for the victim wire's edge at the grid point nearest the victim driver's looked-up point (its input slew and C_eff, nearest in the logarithm of each axis). The Liberty itself does not say which state a grid point holds, so `python3 -m dacrel.cells states` records it in `lib/states_tt.csv`: every side state is simulated at every grid point of the committed axes with the library's own decks, the slowest is kept, and a kept value that misses the committed table by more than 1% or 0.5 ps stops the command. The record covers a222oi_1 A1 and mux2i_2 A0. The other line pins have one sensitising state each and need no rows.

The drivers' inputs are ramps of the case's three transition times, taken as the Liberty's 20 to 80% slew (so each ramp spans its slew over 0.6), each 50% point at its line's onset. The onsets come from the study's alignment: st/Delta(1) times the ideal-source quiet rising ladder's delay at 50%. The deck (`dacrel/spice/decks/driver_net.sp`) takes the kit's netlists and combined models at tt, one thread, reltol 1e-4 and a step of at most 1/10000 of the stop, and is cached like every deck. Its section count is the settled count of the ideal-source ladder of the same case, scenario, edge and thresholds. Its stop is a hand estimate from our Liberty at the line's whole capacitance (delay plus ten exponential time constants of each switching driver) plus ten of the lines' slowest time constants. Every far node and receiver output is read at the stop, and a node more than 0.2% of the supply from its rail doubles the stop, at most twice before the net is reported as not run.

Wire delay runs from the victim driver's output pin to the receiver's input pin, stage delay from the driver's input at 50% to the receiver's input pin. Both are taken at the cell's own V_il (rising wire) or V_ih (falling wire) from `lib/thresholds_tt.csv` and at the header's 50%, each as the last crossing.

The model chain reads no ngspice waveform. For each switching line, the near end's driving-point admittance moments y1 to y3 (the single-line recursion with the coupling grounded and the pi load, the receiver's pin capacitance from our Liberty for the victim wire's edge added to C_L2 of all three lines, which the modes need to share) give a pi, C_far = y2^2/y3, R = -y3^2/y2^3, C_near = y1 - C_far. C_eff is the capacitance that draws the same charge as that pi up to the driver's 50% crossing, with the driver's output the exponential 1 - exp(-t/tau) whose tau is the Liberty's slew at C_eff over ln 4. It starts from the total, and each step looks up the slew again until C_eff moves by less than 1%, at most 50 steps. The exponential takes its 20 to 80% slew and its 50% delay from our Liberty at C_eff, so it is fitted to two points 60% of the swing apart. No cell's V_il and V_ih pair enters the fit, and the rule for a pair closer than 10% of the swing (buf_8, mux2i_2 S) has nothing to act on. The proximity model then carries the three exponentials to the pi's far node, each mode's moments multiplied by 1/(1 + s R_L C_L2) before its reduction, and Newton starts from the quiet far-node model's table crossing. Weak drivers make slow inputs, so the crossing table's input axis carries on past 2.5 with the same geometric step to 50.4; the driver sweep (`dacrel/drivers/sweep.py`, the six cells on the sample's nets and the design review's 1 mm a222oi_1 net) reaches 39.6, and `tests/test_table.py` holds both sweeps inside the axes.

A quiet victim is held by its own driver. Each net also runs once per polarity with the victim's input held and both aggressors switching together, and fails when the glitch alone carries the receiver's output across 50%. A failure held high leaves the rising wire without its greatest delay (opposite) and the falling wire without its least (same), and held low the reverse. Those edges are counted and not scored. The chain's class holds the victim with an ideal source and drives the aggressors with its Liberty exponentials, and fails where the far node reaches the receiver's V_ih (held high) or V_il (held low).

The interconnect-free practice on the quiet nets takes the kit's shipped cell delay at the net's total capacitance (the line with its coupling grounded, the pi and the kit's own pin capacitance of the receiver) plus the line's Elmore delay to the receiver's pin, and compares it with the transistor-level stage delay at 50%. The kit's tables are read for this comparison only and written nowhere. Its load axis ends at 65.9 fF, so every lookup on these nets is carried on linearly from the last two points, as OpenSTA does, and the report counts them.
