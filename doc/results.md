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

<!-- driver study: written by python3 -m dacrel drivers, do not edit by hand -->

## Real drivers on the lines

Written by `python3 -m dacrel drivers --workers 8 --cache-dir build/drivers_cold18` at 83f891e with uncommitted changes with ngspice-45, on the first 6 cases of the study draw (seed 2) and the cells buf_8, inv_4, nand3_2, a222oi_1, mux2i_2, clkinv_1: 288 net decks (288 run, 0 from the deck cache) and 222 ideal-source ladders, 3382 s of CPU in ngspice and its workers, 447 s wall on 8 workers.

Wire delay runs from the victim driver's output pin to the receiver's input pin (the pi's far node), stage delay from the driver's input at 50% to the receiver's input pin, each at the cell's own V_il (rising wire) or V_ih (falling wire) and at the header's 50%. The error is the model chain's delay less the transistor-level net's; a ratio above one is past the larger of 5% and 2 ps. No gate holds these figures. An edge that a noise failure of its net breaks, or for which the chain gave no delay, is counted and not scored.

| cell | scenario | thresholds | scored | wire mean (ps) | wire sigma | wire worst (ps) | wire worst ratio | stage mean (ps) | stage sigma | stage worst (ps) | stage worst ratio | noise-broken | chain without a delay |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | quiet | own V_il/V_ih | 12 | -133.9 | 63.2 | -224.8 | 6.01 | -121.6 | 63.9 | -209.3 | 4.85 | 0 | 0 |
| buf_8 | quiet | header 50% | 12 | -139.9 | 82.0 | -264.4 | 5.76 | -139.9 | 95.8 | -257.6 | 5.22 | 0 | 0 |
| buf_8 | same | own V_il/V_ih | 12 | -42.9 | 30.7 | -88.4 | 3.82 | 0.9 | 40.0 | -101.5 | 3.00 | 0 | 0 |
| buf_8 | same | header 50% | 12 | -48.8 | 43.7 | -118.1 | 4.13 | -7.2 | 49.9 | -134.1 | 3.47 | 0 | 0 |
| buf_8 | opposite | own V_il/V_ih | 12 | -204.2 | 110.5 | -410.3 | 6.61 | -323.4 | 217.7 | -672.3 | 7.95 | 0 | 0 |
| buf_8 | opposite | header 50% | 12 | -175.6 | 100.7 | -410.4 | 4.75 | -339.1 | 257.7 | -731.1 | 7.94 | 0 | 0 |
| inv_4 | quiet | own V_il/V_ih | 12 | -177.1 | 94.0 | -365.8 | 5.90 | -206.2 | 93.8 | -341.1 | 5.34 | 0 | 0 |
| inv_4 | quiet | header 50% | 12 | -166.9 | 107.2 | -417.8 | 4.82 | -294.0 | 191.6 | -543.3 | 6.48 | 0 | 0 |
| inv_4 | same | own V_il/V_ih | 12 | -57.7 | 63.1 | -190.4 | 6.30 | 56.0 | 79.3 | 186.7 | 4.28 | 0 | 0 |
| inv_4 | same | header 50% | 12 | -66.9 | 71.8 | -208.6 | 4.30 | 26.0 | 99.5 | -214.8 | 4.07 | 0 | 0 |
| inv_4 | opposite | own V_il/V_ih | 12 | -201.8 | 160.3 | -620.2 | 5.84 | -667.8 | 546.3 | -1583.4 | 9.65 | 0 | 0 |
| inv_4 | opposite | header 50% | 12 | -124.4 | 116.1 | -428.7 | 3.86 | -767.3 | 660.2 | -1819.6 | 9.80 | 0 | 0 |
| nand3_2 | quiet | own V_il/V_ih | 12 | -62.1 | 104.8 | -313.8 | 3.82 | -327.4 | 226.9 | -793.7 | 4.55 | 0 | 0 |
| nand3_2 | quiet | header 50% | 12 | -29.1 | 79.3 | -197.5 | 2.28 | -458.1 | 194.0 | -821.8 | 4.65 | 0 | 0 |
| nand3_2 | same | own V_il/V_ih | 12 | -87.1 | 75.4 | -243.5 | 4.45 | 441.8 | 237.8 | 874.6 | 12.18 | 0 | 0 |
| nand3_2 | same | header 50% | 12 | -68.4 | 66.7 | -190.3 | 3.21 | 425.9 | 263.8 | 870.0 | 11.49 | 0 | 0 |
| nand3_2 | opposite | own V_il/V_ih | 12 | -14.4 | 189.2 | -420.2 | 4.77 | -2152.5 | 741.4 | -3493.8 | 9.90 | 0 | 0 |
| nand3_2 | opposite | header 50% | 12 | 77.3 | 123.9 | 328.9 | 4.65 | -2379.8 | 714.2 | -3468.0 | 9.90 | 0 | 0 |
| a222oi_1 | quiet | own V_il/V_ih | 12 | 48.4 | 27.1 | 102.3 | 1.75 | 306.6 | 732.0 | 1368.0 | 3.30 | 0 | 0 |
| a222oi_1 | quiet | header 50% | 12 | 40.5 | 26.8 | 94.7 | 1.65 | -72.9 | 298.9 | -718.9 | 3.07 | 0 | 0 |
| a222oi_1 | same | own V_il/V_ih | 12 | -23.8 | 30.2 | -60.6 | 1.91 | 3643.4 | 2981.7 | 9188.5 | 30.37 | 0 | 0 |
| a222oi_1 | same | header 50% | 12 | -20.5 | 27.3 | -63.6 | 1.96 | 4141.2 | 3606.6 | 11030.0 | 28.11 | 0 | 0 |
| a222oi_1 | opposite | own V_il/V_ih | 12 | 17.7 | 48.8 | -105.7 | 1.17 | -7633.2 | 7551.7 | -20319.6 | 11.22 | 0 | 0 |
| a222oi_1 | opposite | header 50% | 12 | 2.1 | 46.8 | -126.5 | 1.41 | -8010.5 | 8030.1 | -21297.1 | 10.45 | 0 | 0 |
| mux2i_2 | quiet | own V_il/V_ih | 12 | -41.4 | 96.3 | -288.0 | 3.36 | -162.2 | 388.0 | -666.3 | 5.50 | 0 | 0 |
| mux2i_2 | quiet | header 50% | 12 | -29.4 | 112.2 | -298.5 | 3.54 | -364.5 | 198.3 | -638.4 | 5.36 | 0 | 0 |
| mux2i_2 | same | own V_il/V_ih | 12 | -68.1 | 60.7 | -205.0 | 3.59 | 912.0 | 874.3 | 2542.2 | 23.24 | 0 | 0 |
| mux2i_2 | same | header 50% | 12 | -55.2 | 59.8 | -199.9 | 3.60 | 1001.1 | 993.3 | 2997.1 | 21.20 | 0 | 0 |
| mux2i_2 | opposite | own V_il/V_ih | 12 | 4.5 | 189.4 | -358.2 | 3.66 | -2735.4 | 2225.8 | -6796.3 | 10.97 | 0 | 0 |
| mux2i_2 | opposite | header 50% | 12 | -10.3 | 193.3 | -378.6 | 3.94 | -2974.8 | 2516.2 | -7389.0 | 10.56 | 0 | 0 |
| clkinv_1 | quiet | own V_il/V_ih | 12 | -7.4 | 75.6 | -208.0 | 2.50 | -261.5 | 236.6 | -780.9 | 3.63 | 0 | 0 |
| clkinv_1 | quiet | header 50% | 12 | 21.8 | 49.5 | -110.1 | 1.59 | -401.8 | 239.5 | -847.1 | 4.13 | 0 | 0 |
| clkinv_1 | same | own V_il/V_ih | 12 | -61.6 | 67.1 | -208.5 | 3.91 | 757.8 | 343.0 | 1528.8 | 16.28 | 0 | 0 |
| clkinv_1 | same | header 50% | 12 | -40.0 | 50.7 | -141.4 | 2.81 | 760.7 | 376.2 | 1560.9 | 16.08 | 0 | 0 |
| clkinv_1 | opposite | own V_il/V_ih | 12 | 30.3 | 240.9 | 457.5 | 7.00 | -2660.7 | 1098.3 | -4704.3 | 10.12 | 0 | 0 |
| clkinv_1 | opposite | header 50% | 12 | 117.6 | 176.7 | 472.7 | 7.27 | -2945.1 | 1026.6 | -4782.8 | 10.10 | 0 | 0 |

Noise with real holding drivers: the victim's input held, both aggressors switching together. A net fails when the glitch alone carries the receiver's output across 50%. The chain's class holds the victim with an ideal source and drives the aggressors with its Liberty exponentials; it fails where the far node's glitch reaches the receiver's V_ih (held high) or V_il (held low).

| cell | held | nets | fail at transistor level | far node (V), least to greatest | chain (ideal holding source) fails | chain misses | chain false alarms |
|---|---|---|---|---|---|---|---|
| buf_8 | high | 6 | 0 | 1.263 to 1.599 | 0 | 0 | 0 |
| buf_8 | low | 6 | 0 | 0.128 to 0.395 | 0 | 0 | 0 |
| inv_4 | high | 6 | 0 | 1.210 to 1.574 | 0 | 0 | 0 |
| inv_4 | low | 6 | 0 | 0.109 to 0.346 | 0 | 0 | 0 |
| nand3_2 | high | 6 | 0 | 1.341 to 1.636 | 0 | 0 | 0 |
| nand3_2 | low | 6 | 0 | 0.158 to 0.441 | 0 | 0 | 0 |
| a222oi_1 | high | 6 | 0 | 0.973 to 1.473 | 0 | 0 | 0 |
| a222oi_1 | low | 6 | 0 | 0.066 to 0.187 | 0 | 0 | 0 |
| mux2i_2 | high | 6 | 0 | 1.103 to 1.530 | 0 | 0 | 0 |
| mux2i_2 | low | 6 | 0 | 0.075 to 0.225 | 0 | 0 | 0 |
| clkinv_1 | high | 6 | 0 | 1.366 to 1.647 | 0 | 0 | 0 |
| clkinv_1 | low | 6 | 0 | 0.153 to 0.433 | 0 | 0 | 0 |

The interconnect-free practice on the quiet nets: the kit's shipped cell delay at the net's total capacitance plus the line's Elmore delay to the receiver's pin, against the transistor-level stage delay at 50%, beside our chain's. The kit's tables are read for this comparison only; a lookup past the kit's load axis is carried on linearly from its last two points, as OpenSTA does.

| cell | quiet edges | kit delay + Elmore: mean error (ps) | worst (ps) | worst (%) | our chain: mean error (ps) | worst (ps) | worst (%) | kit lookups extrapolated |
|---|---|---|---|---|---|---|---|---|
| buf_8 | 12 | 603.2 | 933.0 | 55.4 | -139.9 | -257.6 | 26.1 | 0 of 12 |
| inv_4 | 12 | 628.2 | 933.0 | 60.8 | -294.0 | -543.3 | 32.4 | 12 of 12 |
| nand3_2 | 12 | 823.4 | 1486.6 | 43.2 | -458.1 | -821.8 | 23.3 | 12 of 12 |
| a222oi_1 | 12 | 563.2 | 1203.7 | 25.7 | -72.9 | -718.9 | 15.3 | 12 of 12 |
| mux2i_2 | 12 | 1512.7 | 2514.2 | 55.8 | -364.5 | -638.4 | 26.8 | 12 of 12 |
| clkinv_1 | 12 | 864.8 | 1784.9 | 40.1 | -401.8 | -847.1 | 20.7 | 12 of 12 |

<!-- end of driver study -->
