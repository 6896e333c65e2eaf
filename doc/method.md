# Method

This note describes how the quiet single line is timed, from the extracted record to a delay, and how each choice was made. The coupled lines follow the same path per mode and are added in a later step. The method is the one in "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah), cited here as the paper.

## Geometry

Three parallel met1 lines are drawn by `dacrel/geometry/draw.tcl`, one layout per file, at 0.14 um width, 0.14 um and 0.42 um spacing, and 100 um and 200 um length. One fixed script (`dacrel/geometry/extract.tcl`) extracts every layout. Per-unit-length values are the difference of the two lengths over 100 um, which cancels the end fringes. `python3 -m dacrel.geometry extract` writes `layouts/rc_record.csv`.

| geometry | r (ohm/um) | c1g = c3g (fF/um) | c2g (fF/um) | c12 = c23 (fF/um) | c13 (fF/um) |
|---|---|---|---|---|---|
| met1_s0p14 | 0.900 | 0.0460 | 0.00733 | 0.1128 | 0 |
| met1_s0p42 | 0.900 | 0.0497 | 0.0146 | 0.0657 | 0 |

Magic rounds each node's resistance to whole ohms (89 ohm at 100 um and 179 ohm at 200 um), so r comes out at 0.900 ohm/um against 0.893 ohm/um for 125 mohm/sq over 0.14 um. The 0.8% difference is inside the 2% that `tests/test_geometry.py` holds, and the ladder and the model read the same record, so it moves no comparison. Magic couples only facing edges, so c13 is its zero, not a measurement; the field solve of a later step answers it.

The quiet-line model is one wire with the grounded capacitance c = c2g + c12 + c23 (0.233 fF/um at minimum pitch).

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

Both readings were run on the tuning draw (seed 1, 40 cases, rising and falling) against the single-line ladders, by `make tune` (`python3 -m dacrel tune`). The choice was made on the worst error ratio at the gated 50% threshold, with the stress thresholds as the tie-break.

| reading | worst ratio, 50% | worst error, 50% (ps) | median error, 50% (ps) | worst ratio, 30% and 70% | worst error, 30% and 70% (ps) | fit errors | one-pole modes |
|---|---|---|---|---|---|---|---|
| matches m2 | 0.072 | 9.18 | 2.95 | 0.160 | 13.09 | 0 | 0 |
| keeps the pole product | 0.0053 | 0.35 | 0.077 | 0.121 | 9.94 | 0 | 0 |

The second reading is better on every figure, so `P2_READING` in `dacrel/lines/reduce.py` is `pole_product`. The first reading stays in the code for the study. The study draw (seed 2) was not used for this choice.

### One-pole limit and fit errors

When m2^2 <= m1 m3 or p2 <= 0, the mode behaves as a lumped load behind a light line and its second pole has no physical meaning. It then takes the one-pole limit k2 = 0, p1 = -m2/m3, k1 = m0 p1, and the bench counts it. Note that any sum of decaying exponentials with positive residues satisfies m2^2 <= m1 m3 (Cauchy and Schwarz), so a distributed line reaches two poles only through its fast residue of opposite sign. A zero m3, p1 <= 0, or poles closer than one part in 10^9 give no model, which is a fit error. It is counted and gated at zero, and no other model stands in for it.

## Input and delay

Each input is the exponential 1 - exp(-t/tau) fitted to the driver's 10 to 90% time, tau = t_r/ln 9. The response to it has a closed form for every pole, with the case tau = 1/p taken as its limit.

Delay is measured from the input's crossing of the threshold to the far end's last crossing of the same threshold. A falling edge at a threshold x of the supply covers 1 - x of its swing. The bench gates the 50% threshold that the kit's tt Liberty header gives, and reports 30% and 70% as a stress figure.

The crossing is found from a table and one Newton step (the paper, Section 3.1). The table holds t_x/tau_slow over four axes: the threshold fraction, tau_fast/tau_slow, tau_z/tau_slow and tau_in/tau_slow. Normalising by the slower pole, whichever of p1 and p2 it is, and allowing negative tau_z covers every model that the study produces. A one-pole model sits at tau_fast/tau_slow = 0 and tau_z = 0. The table is filled by a bracketed solve of the normalised response and read by multilinear interpolation, and a query outside an axis is an error, never clamped.

| axis | range | points |
|---|---|---|
| threshold fraction | 0.10 to 0.90 | 17, even |
| tau_fast/tau_slow | 0 to 0.20 | 17, even |
| tau_z/tau_slow | -0.12 to 0.02 | 15, even |
| tau_in/tau_slow | 0.004 to 2.5 | 31, geometric |

The axes were sized from `dacrel/study/sweep.py`, which runs both readings over both geometries, 1 to 5 mm, 50 to 500 ps and the pi loads' whole range (972 models). It gave tau_fast/tau_slow from 0 to 0.148, tau_z/tau_slow from -0.094 to 0 and tau_in/tau_slow from 0.0054 to 1.65, with 22 models at the one-pole limit. `tests/test_table.py` reruns the sweep and fails if an extreme leaves the axes.

The table's guess lies within 0.1% of the bracketed root across the sweep, and one Newton step takes it within one part in 10^6, which `tests/test_table.py` checks at three points.

## Reference

The reference is an ngspice ladder of N pi sections rendered from the record and the case, never from the model. N starts at 8 and doubles until every measured delay changes by less than the larger of 0.5% and 0.1 ps. Past 1024 sections the case is an error. The source is an EXP written with its second edge far past the stop time, and every deck measures the source at the stop time so a source that fell back is caught. Results are cached by the SHA-256 of the deck, the ngspice version line and the content of every included file.

A second calculation checks the ladder and the model at one point. A numerical inverse Laplace transform of the exact distributed line (hyperbolic functions, pi load and exponential input) gives 2223.51 ps at 50% for 4.511 mm of minimum-pitch met1 with a 100 ohm, 100/100 fF load and a 60 ps input. The settled ladder (N = 16) gives 2223.29 ps and the model 2223.40 ps.
