# Study results

This file is written by `python3 -m dacrel study`. It was made at commit e8d149d on the draw of seed 2 (100 cases), with ngspice-45 and 6 workers. Every scored edge is in `build/study/edges.csv`, and `build/study/cases.csv` holds one row a case, scenario and edge at 50% of the swing. The histograms are `build/study/*.png`. None of those files is committed.

An error is the model's delay minus the ngspice ladder's, in ps and signed, as the paper's histograms give it. The ladders are the three-line ladders of the proximity bench, driven by exponential inputs unless a table says ramp. Each case runs with quiet neighbours, with same-direction and with opposite-direction aggressors, for a rising and a falling victim. The worst ratio is |error| over the larger of 5% of the ngspice delay and 2 ps.

## At 50% of the swing

| method | scenario | edges | mean (ps) | sigma (ps) | median abs (ps) | worst (ps) | worst ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| proximity | quiet | 200 | 0.01 | 1.18 | 0.42 | -5.8 | 0.109 |
| proximity | same | 200 | -0.81 | 2.85 | 0.18 | -15.5 | 0.453 |
| proximity | opposite | 200 | 0.14 | 0.63 | 0.09 | 4.2 | 0.059 |
| two_pole_mode | quiet | 200 | -2.30 | 2.41 | 1.65 | -10.2 | 0.124 |
| two_pole_mode | same | 200 | -3.17 | 3.84 | 2.30 | -15.4 | 0.489 |
| two_pole_mode | opposite | 200 | 1.19 | 1.13 | 1.00 | 4.3 | 0.058 |
| per_hij | quiet | 200 | 7.95 | 59.02 | 35.38 | 182.4 | 1.376 |
| per_hij | same | 200 | -44.47 | 40.13 | 33.91 | -181.4 | 2.457 |
| per_hij | opposite | 200 | 45.03 | 61.61 | 31.26 | 254.8 | 1.212 |
| quiet_line | quiet | 200 | 81.37 | 78.40 | 62.23 | 313.1 | 3.486 |
| quiet_line | same | 200 | 603.73 | 429.92 | 501.09 | 1960.5 | 48.351 |
| quiet_line | opposite | 200 | -647.70 | 482.79 | 482.95 | -2277.9 | 9.223 |
| elmore | quiet | 200 | 495.39 | 311.94 | 420.83 | 1275.8 | 10.384 |
| elmore | same | 200 | 1017.75 | 663.56 | 871.60 | 2789.9 | 68.807 |
| elmore | opposite | 200 | -233.67 | 291.30 | 141.68 | -1285.8 | 6.057 |
| elmore_switch | quiet | 200 | 495.39 | 311.94 | 420.83 | 1275.8 | 10.384 |
| elmore_switch | same | 200 | 167.27 | 140.06 | 138.53 | 524.5 | 11.233 |
| elmore_switch | opposite | 200 | 616.81 | 397.70 | 540.13 | 1680.0 | 9.303 |

In these linear networks a falling edge is the mirror image of a rising one at 50%, and the ladders' rising and falling delays there agree within 0.580 ps, so each delay is counted twice in this table.

## At inv_4's unity-gain thresholds

Rising edges are scored at V_il (0.6959 V) and falling edges at V_ih (0.8757 V), from inv_4's own DC sweep at tt. The Elmore methods give a 50% delay only and are not scored here.

| method | scenario | edges | mean (ps) | sigma (ps) | median abs (ps) | worst (ps) | worst ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| proximity | quiet | 200 | 0.06 | 1.23 | 0.48 | -6.0 | 0.140 |
| proximity | same | 200 | -0.76 | 2.82 | 0.19 | -15.6 | 0.514 |
| proximity | opposite | 200 | 0.29 | 0.70 | 0.20 | 5.0 | 0.089 |
| two_pole_mode | quiet | 200 | -3.22 | 3.47 | 2.08 | -16.5 | 0.227 |
| two_pole_mode | same | 200 | -2.85 | 5.35 | 2.41 | 34.2 | 2.074 |
| two_pole_mode | opposite | 200 | 0.51 | 1.46 | 0.62 | 4.6 | 0.083 |
| per_hij | quiet | 200 | -10.42 | 59.08 | 36.92 | 198.8 | 2.011 |
| per_hij | same | 200 | -49.07 | 42.72 | 37.89 | -220.2 | 4.511 |
| per_hij | opposite | 200 | 33.57 | 62.77 | 33.58 | 255.7 | 1.822 |
| quiet_line | quiet | 200 | 83.63 | 80.70 | 62.57 | 336.7 | 5.062 |
| quiet_line | same | 200 | 558.56 | 409.27 | 480.61 | 1987.3 | 109.372 |
| quiet_line | opposite | 200 | -606.11 | 458.55 | 482.20 | -2318.8 | 9.714 |

## Exponential against ramp inputs

The model is always driven by the exponential fitted to each edge's 10 to 90% time. The ramp ladders are driven by ramps of the same 10 to 90% time, each placed to cross 50% when its exponential does, so the aggressors keep their alignment. At 50% of the swing:

| comparison | scenario | edges | mean (ps) | sigma (ps) | median abs (ps) | worst (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| proximity against exponential ladders | quiet | 200 | 0.01 | 1.18 | 0.42 | -5.8 |
| proximity against exponential ladders | same | 200 | -0.81 | 2.85 | 0.18 | -15.5 |
| proximity against exponential ladders | opposite | 200 | 0.14 | 0.63 | 0.09 | 4.2 |
| proximity against ramp ladders | quiet | 200 | 38.49 | 18.20 | 38.21 | 72.9 |
| proximity against ramp ladders | same | 200 | 34.87 | 14.95 | 33.68 | 70.0 |
| proximity against ramp ladders | opposite | 200 | 38.34 | 16.40 | 37.76 | 69.4 |
| exponential ladder minus ramp ladder | quiet | 200 | 38.48 | 18.17 | 38.48 | 72.5 |
| exponential ladder minus ramp ladder | same | 200 | 35.68 | 14.83 | 33.94 | 69.4 |
| exponential ladder minus ramp ladder | opposite | 200 | 38.20 | 16.37 | 37.73 | 69.3 |

## Counts

| count | value |
| --- | --- |
| one-pole models, proximity | 16 of 300 |
| one-pole models, two_pole_mode | 16 of 300 |
| one-pole models, per_hij | 84 of 300 |
| one-pole models, quiet_line | 0 of 100 |
| negative delays at 50%, quiet, ngspice / proximity model | 0 / 0 |
| negative delays at 50%, same, ngspice / proximity model | 0 / 0 |
| negative delays at 50%, opposite, ngspice / proximity model | 0 / 0 |
| noise failures (same-direction glitch alone reaches a gated threshold) | 0 |
| cases without a delay, proximity | 0 |
| cases without a delay, two_pole_mode | 0 |
| cases without a delay, per_hij | 0 |
| cases without a delay, quiet_line | 0 |
| cases without a delay, elmore | 0 |
| cases without a delay, elmore_switch | 0 |
| cases whose ladders failed | 0 |
| cases scored | 100 |

## The paper's figures

The paper's figures are quoted for comparison only, from "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity", Section 4. Its lines were aluminium wires 0.7 um wide and 0.7 um apart, 0.5 to 2 um over the ground plane, and its reference was HSPICE, so neither the sizes nor the errors carry over to sky130. Its quiet figures are for the method of its Section 3.1 with a rising victim. Of its Table 4-2 the reference text holds only the greatest and least error of the model that ignores proximity, for rising (same direction) and falling (opposite) neighbours. The matching figures here are at 50% with a rising victim.

| figure | paper | quiet_line here | proximity here |
| --- | --- | --- | --- |
| quiet, rising victim, mean (ps) | -1.13 | 81.37 | 0.00 |
| quiet, rising victim, sigma (ps) | 0.41 | 78.60 | 1.18 |
| same, rising victim, greatest error (ps) | 89.28 | 1959.92 | 0.95 |
| same, rising victim, least error (ps) | 1.89 | 36.18 | -15.54 |
| opposite, rising victim, greatest error (ps) | -1.11 | -40.22 | 4.22 |
| opposite, rising victim, least error (ps) | -99.19 | -2277.87 | -0.63 |

## Speed

Both times were measured in this run on the quiet rising edge of each of the 100 cases. The model time is one evaluation of the proximity model (moments, reduction and every scored crossing) after the crossing table was built. The ladder times are fresh ngspice runs of the same decks with the cache bypassed, 6 at a time, one thread each. Building the crossing table took 18.2 s once for the run, and the study's own ladders, cached ones included, took 134 s of wall time.

| figure | per case |
| --- | --- |
| proximity model | 20.00 ms |
| settled ladder (one ngspice run) | 245 ms |
| whole doubling (every ladder until it settled) | 405 ms |
| settled ladder over model | 12 |
| whole doubling over model | 20 |

## Not run

- Separate loads on the three lines, as the paper draws them. The study shares one pi load among the lines (listed in signoff/pending as study:unequal_loads).
- Real drivers and receivers. The inputs are ideal exponential or ramp sources, and only inv_4's unity-gain thresholds come from a cell.
- The model driven by a ramp. It is driven by the fitted exponential in every comparison.
- Elmore at any threshold but 50%.

Histograms written in this run: `build/study/proximity.png`, `build/study/two_pole_mode.png`, `build/study/per_hij.png`, `build/study/quiet_line.png`, `build/study/elmore.png`, `build/study/elmore_switch.png`, `build/study/proximity_ramp.png`.
