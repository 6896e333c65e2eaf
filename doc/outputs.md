# Outputs

The study's models leave the kit as files that other tools read. For each net of a fixed list we write the reduced lines as an ngspice subcircuit (`NET.sub`), the distributed lines as SPEF for OpenSTA (`NET.spef`, with two copies whose coupling is grounded at 0 and at twice its value), and a structural Verilog netlist of the net's nine cells (`NET.v`). OpenSTA and Yosys never read `NET.sub`, so we play it back in ngspice between the net's own cells and hold it to the full ladder with the same cells. The playback then searches the aggressors' alignment for the victim's least and greatest path, and `NET.sdf` carries both into OpenSTA, which we hold to ngspice's own extremes on whole timed paths.

| file | content | reader |
|---|---|---|
| `build/outputs/NET.sub` | the three lines with their loads, reduced mode by mode as two-ports: far-node transfer, near-end admittance and far-node impedance | ngspice |
| `build/outputs/NET.spef` | each line as N pi sections, ground capacitance on every node, coupling as `*CAP` between nets | OpenSTA `read_spef` |
| `build/outputs/NET_x0.spef`, `NET_x2.spef` | the same lines with the coupling grounded at 0 and at twice its value | OpenSTA `read_spef -min`, `-max` |
| `build/outputs/NET.v` | three drivers, three lines (`line1` to `line3`) and three receivers | OpenSTA, Yosys |
| `build/outputs/NET.sdf` | the victim's path at its least and greatest alignment: the driver's IOPATH, the INTERCONNECT and the receiver's IOPATH, each (min:typ:max) | OpenSTA `read_sdf` |

`python3 -m dacrel.outputs` writes the first four for every net of `tests/cases/outputs/nets.csv`, and `python3 -m dacrel.bench playback` runs the comparison that signoff gates. `python3 -m dacrel.bench paths` writes `NET.sdf` and times the paths of `tests/cases/outputs/paths.csv`. `make` runs both commands with `--doc`, which refreshes the tables at the end of this page.

## The net list

Each net is three copies of one cell driving three parallel lines of one drawn geometry into three more copies of it, each receiver's output loaded with 5 fF. Line 2 is the victim. The list fixes the load (a pi on each line, or none), the inputs' 20 to 80% slew, and the aggressors' onsets for the same-direction and the opposite-direction deck as st/Delta(1), as the study draws them. Delta(1) is the quiet rising delay of the ideal-source ladder of the same net at 50%. It also holds each net's expected noise class, held high and held low.

| net | cell | lines | load | why it is there |
|---|---|---|---|---|
| `inv_4_m1_1mm` and the same for buf_8, nand3_2, mux2i_2, clkinv_1 | each | 1 mm of met1_s0p14 | 100 ohm, 150/150 fF | every cell at 1 mm; all hold the noise check (design review row 70) |
| `a222oi_1_m1_1mm` | a222oi_1 | 1 mm of met1_s0p14 | 100 ohm, 150/150 fF | 535 fF against a222oi_1's max_capacitance of 312 fF, so a design-rule violation, reported and not timed |
| `a222oi_1_m1r_1mm` | a222oi_1 | 1 mm of met1_s0p42 | 50 ohm, 50/50 fF | the lightest study net, 248 fF |
| `a222oi_1_m1r_0p5mm` | a222oi_1 | 0.5 mm of met1_s0p42 | 50 ohm, 50/50 fF | a222oi_1's timed path, within its limit with the coupling doubled (241 fF) |
| `inv_4_m1_3mm` | inv_4 | 3 mm of met1_s0p14 | 50 ohm, 50/50 fF | passes the noise check close to failing (the receiver's output moves to 0.04 V held high) |
| `clkinv_1_m1_5mm` | clkinv_1 | 5 mm of met1_s0p14 | 50 ohm, 50/50 fF | the weakest driver on the longest line |
| `inv_4_m2_4mm`, `buf_8_m2_4mm` | inv_4, buf_8 | 4 mm of met2_s0p14 | 100 ohm, 150/150 fF | met2 |
| `inv_4_m1_3mm_bare` | inv_4 | 3 mm of met1_s0p14 | none, the receiver at the line's end | a noise failure held high |

A net is a design-rule violation when the victim's driver drives more than its output's max_capacitance in our Liberty: the line with its couplings grounded, the pi's two capacitors and the receiver pin's larger capacitance. Two timed nets pass at the coupling's own value but not with it doubled, as `NET_x2.spef` gives OpenSTA for the max path (a222oi_1 at 379 fF, clkinv_1 at 2395 fF). The path list leaves them out, and they stand in `signoff/pending` as `miss:x2_past_max_capacitance`. a222oi_1 gets a 0.5 mm net instead, the only one on the list shorter than the study's 1 mm.

## NET.sub

The subcircuit has seven ports: the three near ends, the three far nodes (the pi's far node, or the line's end on a bare net) and ground. The three lines share one load, which commutes with T, so every mode of R C is a single line of its own and is reduced alone. The receivers are not in the model: their cells sit at the far nodes in the playback and in any deck that uses `NET.sub`, and draw their own current from it, so their input charge, which is not a linear capacitance, loads the lines as it does in the ladder (design review row 84).

Each mode is the line with its load as a two-port from its near end to its far node, in the hybrid form that a near end held at a voltage and a far node fed by a current take: i_near = Y(s) v_near - H(s) i_far and v_far = H(s) v_near + Z(s) i_far, with i_far flowing into the far node. The moments of all three come from the chain matrix [[A, B], [C, D]] of the line and its load as power series in s (`far_port_moments` in `dacrel/lines/moments.py`): H = 1/A, the far node's transfer with the far node open; Y = C/A, the near end's admittance with the far node open; and Z = B/A, the far node's impedance with the near end grounded. The same H stands in both equations because the chain matrix's determinant is 1.

H is reduced as the proximity model reduces it, three poles where the Pade fit of m0 to m5 gives real decaying ones and the paper's two poles otherwise. Modal inputs u = T^-1 v are B-sources on the near-end voltages, and each pole is a state node (a current source k u into 1 pF with a conductance of p pF). A subcircuit of transfers alone draws no current, so the drivers would switch unloaded (an H-only model left inv_4 into 1 mm 38 to 83% short, driver input to receiver output, design review row 18). Y(s) itself has y_0 = 0 and its direct two-pole fit has no load at all, so we reduce Y(s)/s, whose m0 is the mode's whole capacitance, to three poles by the Pade fit of y_1 to y_6. Y = s sum k_i/(s + p_i) is then three series RC branches (R_i = 1/k_i, C_i = k_i/p_i) on the modal voltage. Z(s), whose z_0 is the line's and the pi's resistance, goes to three poles by the Pade fit of z_0 to z_5, and Z = sum k_i/(s + p_i) is three parallel RC sections in series (R_i = k_i/p_i, C_i = 1/k_i). Each far port sits behind a zero-volt source that senses its current; the modal far current j = T^-1 i_far flows through the mode's Z sections into a source of H u, and the far nodes are T times the modal nodes. Three more state nodes on j give H j, which leaves the mode's near-end current, and the near-end port currents are T times the modal currents. A branch or section with a negative R or C is an error that names the net and the mode.

Three checks hold the subcircuit to what it was built from (`tests/test_outputs_macromodel.py`). Its own AC response in ngspice at twelve frequencies up to 0.08 of the slowest pole, driven in turn on lines 1 and 2 with the far nodes open, gives m0 to m3 of every Y_ij and H_ij, and fed a current in turn at far nodes 1 and 2 with the near ends grounded, every Z_ij at the far nodes and H_ij at the near ends; all lie within 1e-5 of the moments the reduction started from (7.7e-7 at 5260afa). The hand case of the plan, 1 mm of minimum-pitch met1 with its couplings grounded, 9 fF at the far end and a 700 ohm step source, gives a near-end delay of 72.429 ps through the three branches against 72.427 ps for a 256-section ladder. The plan's figures were 72.6 and 72.9 ps on an earlier record (r = 0.893 against today's 0.9 ohm/um). A branch or a section forced negative raises. `tests/test_moments.py` holds the two-port's H and Y to the moment recursion, and its Z to the tanh series of an open line and to a lumped ladder behind a pi.

## Playback

The playback deck (`dacrel/spice/decks/net_scenarios.sp`) is the driver study's net deck with the interconnect left open: three drivers with their side inputs at the state that our Liberty records as slowest for the wire's edge, the interconnect, and three receivers. One deck per net and wire edge runs quiet, same, opposite and the hold that this edge's polarity would break (held high with the rising deck, held low with the falling one) in its `.control` block. Each scenario sets the three input ramps with `alter` and runs its own transient, so the kit's models load once. The reference deck is the same template with the three ladders, their coupling and their loads in place of `NET.sub`, at the section count on which the ideal-source ladders of that net and edge settled. A test holds the looped deck to the driver study's single decks on one net (`tests/test_outputs_playback.py`).

Beside the list's own onsets, the bench runs the lead runs of `tests/cases/outputs/leads.csv`, in which both aggressors switch in the victim's direction with their inputs' 50% points ahead of the victim input's, which pulls the victim's delay near zero, where the bound's 2 ps floor binds: the bare 3 mm net's falling wire 283, 377 and 471 ps ahead and its rising wire 869 ps ahead, and `inv_4_m1_3mm`'s falling wire 796 and 929 ps ahead. Each lead edge runs in a playback and a reference deck of its own, at the most sections that the edge's scenario ladders and the ideal-source ladders at the lead onsets settled at.

The bench compares the playback with the reference from the victim driver's input at 50% to the receiver's input at 50% and at the cell's own V_il (rising wire) or V_ih (falling), and to the receiver's output at 50%, each over the larger of 5% and 2 ps. A point at which the receiver's output crosses 50% more than once in one deck and once in the other is a class mismatch, and so is a hold that fails in one deck only. The bench prints `worst_error_ratio`, `class_mismatches` and `points` over the receiver's input, which signoff gates (`signoff/gates/playback.toml`); `worst_output_ratio` over its output, which `signoff/dacrel.toml` gates at 1 (`playback_output`); and `noise_class_misses`, the holds whose class differs from the list's, which `signoff/dacrel.toml` gates at zero. At 5260afa (`python3 -m dacrel.bench playback --workers 6`, 54 decks) the worst input ratio was 0.678, at `inv_4_m1_3mm`'s V_ih with the aggressors 929 ps ahead (40.53 ps in the ladder against 39.15 ps, where the far node lingers between 50% and V_ih), the worst on the list's own onsets 0.032, and the worst output ratio 0.042, with no class mismatch over 156 input and 78 output points. With the near-end currents taken out of `NET.sub` (`tests/faults/admittance_dropped.patch`) the worst ratio rose to 107.0 in signoff's fault run at 5260afa, at the lead runs.

## SPEF and Verilog

Each line is split into the same pi sections as the reference ladder: R/N in series, the ground capacitance C/N at each node with halves at the ends, and the coupling between matching nodes of neighbouring lines. N is the most sections that the ideal-source ladders of the net settled at. The driver's output pin is the line's first node and the receiver's input pin its last (the pi's far node behind R_L). Names come through a `*NAME_MAP`, and the units are ns, fF and ohm. OpenSTA 3.1.0 grounds a coupling capacitor only on the node of the `*D_NET` that it is reading, so each coupling capacitor is listed in both of its nets (with it in one net only, line 2 of `inv_4_m1_1mm` read 420.2 fF of wire instead of 533.0 fF). The copies drop the coupling (`_x0`) or put twice each coupling capacitor to ground on both of its nodes (`_x2`).

The Verilog ties each side input to its level in the victim's rising-wire state. Our arcs carry no `when`, so the ties decide no delay that the Liberty gives. NET.sdf's slots come from the playback decks, whose cells sit at the slowest state for the wire's edge, so on the falling wire of the a222oi_1 and mux2i_2 nets the SDF times a222oi_1 at A2 = 1 with the rest low and mux2i_2 at A1 = 0, not NET.v's ties, with which ngspice's falling-wire paths are longer.

`dacrel/outputs/paths.tcl` reads our Liberty, the Verilog and the SPEF (or `-min` x0 and `-max` x2), sets the inputs' slew and 5 fF on each output, and reports every driver's min and max path to its receiver's output, both edges, with `report_checks -unconstrained`. Any line with "warning" or "error" fails the run. A SPEF that names an unknown net fails it (`Warning 1650`), as `tests/test_outputs_sta.py` shows. At one section, OpenSTA's wire capacitance of line 2 on `inv_4_m1_1mm` is 307.331, 532.971 and 758.611 fF for x0, the base file and x2, as the record gives by hand.

## The alignment search

Both aggressor inputs take one lag, their 50% points that long after the victim input's. The listed geometries are symmetric about the victim and all three lines carry the same cell, so the path is a symmetric function of the two onsets and we search its diagonal. The path runs from the victim driver's input at 50% to its receiver's output at its last 50% crossing. Same-direction aggressors give the least path and opposite ones the greatest. Each deck is the playback deck of the net with one scenario run at several lags in its `.control` block, so the models load once a deck.

The first deck runs five lags, two steps either side of the seed, where the step is a quarter of the quiet playback path and the seed is the lag at which the proximity model with our Liberty's exponentials makes the stage (driver input to receiver pin) least or greatest. While the extreme lies at an end of the lags run, the next deck adds four lags past that end at 1, 2, 4 and 8 steps, and the step grows 16 times. A greatest path needs one more thing before it counts as bracketed: the highest lag run must leave the receiver unswitched, because while the receiver still switches back a later lag may pull it back later still. Once bracketed, two decks of four lags each narrow the bracket, evenly on both sides of a smooth extreme, or all above the best lag where the best lag switched back and the next did not (a cliff). A search has at most six decks, and one that has not bracketed its extreme by then is undecided.

The path is split at two crossings. Let T be the receiver output's last 50% crossing. The far node's crossing is its first crossing in the wire's direction after the last time before T at which it lay on the far side of 50% since its first crossing, and the driver output's crossing is found the same way. A glitch after T that the receiver ignores adds no wire time, while a pull-back before T that switched the receiver back is the crossing taken. The receiver's output often crosses 50% before its input does (inv_4's output crosses at an input of 0.79 V), so the receiver part is often negative, and the rule still finds the input's crossing (design review row 79).

`inv_4_m1_3mm` shows the cliff. With opposite-direction aggressors on its rising wire, the playback's path grows from 4951.6 ps at 2.231 ns of lag to 7819.5 ps at 6.567 ns, each switching the receiver back, and at 6.638 ns the receiver holds and the path is 1660.6 ps, as with the neighbours resting high (the quiet deck, whose neighbours rest low, gives 1784.4 ps; the search's decks at c078950). The far node's dip keeps crossing 50% at every later lag, so a wire measured to the far node's last crossing would grow without end.

The ngspice reference searches its own extreme in the same way on the full ladder, from the playback's best lag with a step of half the playback's final bracket (at least 2% of the quiet path) and one narrowing deck. A 1% change in the coupling moves the cliff by more than the bracket, so comparing ngspice at the playback's own lag would let the sign of a 1% model error decide the result; extreme is compared with extreme (`tests/test_outputs_searches.py` holds that net with a reference whose c12 and c23 are 0.99 of the record's).

After each playback search, one deck runs the best lag with the two onsets moved apart by 0.5, 1 and 2 steps each way. The bench prints how far those probes went past the extreme, which is the check on searching the diagonal alone (design review row 83).

## SDF

`NET.sdf` (SDF 3.0, times in ps) annotates the victim's path: the driver's IOPATH, the INTERCONNECT from the driver's output pin to the receiver's input pin, and the receiver's IOPATH, each as a (min:typ:max) triple for the rise and the fall of its output. The writer is given the path's parts from the deck of each extreme and never assumes which aggressor case is which. Every min slot takes its part from the deck whose path is least and every max slot from the deck whose path is greatest, so OpenSTA's sum along the path is a path that the circuit takes. Taking each part's own least and greatest would add parts of different alignments: on `inv_4_m1_1mm`'s rising wire that gives a min path of 681.2 ps against the least deck's 731.7 ps (design review row 81; the search's decks at c078950). A part's min slot can therefore exceed its max slot, and any slot may be negative. typ is the quiet playback's, which OpenSTA ignores.

A triple is written whole or not at all, since OpenSTA reads an empty max slot such as `(-120.0:300.0:)` without a warning and falls back to its own wire delay. A net whose noise check fails on a polarity gets `()` for the edges that polarity breaks: held high breaks the rising wire's greatest and the falling wire's least, and a triple needs both, so the bare 3 mm net gets no entry and, with no cell left to annotate, no SDF (OpenSTA refuses an SDF without a cell). Its paths are printed as noise failures. sdf-timing reads every SDF that the tests write back to the values written, and OpenSTA reads it after the two SPEFs with no warning (`tests/test_outputs_sdf.py`).

## Timed paths

For each net of the path list, OpenSTA reads our Liberty, `NET.v`, `read_spef -min NET_x0.spef`, `read_spef -max NET_x2.spef` and `read_sdf NET.sdf`, and reports the victim's min and max path from `a2` to `y2` for each output edge. The SDF gives every delay on that path; the SPEFs give only the slews that OpenSTA looks up with. Stock OpenSTA, for comparison, reads our Liberty and `NET.spef` alone. The bench holds OpenSTA with `NET.sdf` to ngspice's least and greatest on the full ladder with the real aggressor drivers and prints `worst_error_pct`, the largest |OpenSTA - ngspice| over ngspice in percent, which signoff gates at 10% (`signoff/gates/paths.toml`). It also prints `undecided` (gated at zero), `noise_failures`, `paths` and `off_axis_lookups`, the lookups on the victim's paths whose input slew or driven capacitance in OpenSTA's report lies outside the table's axes, which `signoff/dacrel.toml` gates at zero. With the writer's slots swapped (`tests/faults/sdf_min_max_swapped.patch`) the max path becomes the least, which `spec:timed_paths` must catch; signoff's fault run at 5260afa caught it at 178.6%.

The path list gives every cell a net within its max_capacitance at x2: the five 1 mm nets, a222oi_1's 0.5 mm net, the two 4 mm met2 nets, inv_4 on 3 mm and the bare 3 mm net. CI times its first three (`inv_4_m1_1mm`, the weak `clkinv_1_m1_1mm` and the bare noise failure), and `make` all ten.

## A worked net

`inv_4_m1_1mm` is three inv_4 driving 1 mm of met1_s0p14, each line ending in a 100 ohm, 150/150 fF pi, into three more inv_4 (NET.sub's figures from `reduce_lines` at 5260afa, the paths from `python3 -m dacrel.outputs --doc` and `python3 -m dacrel.bench paths --doc` as their blocks below name). The three modes of R C carry 332, 459 and 660 fF of line and pi, and their slowest poles are 3.48, 3.07 and 2.57 per ns in the transfer, the admittance and the far-node impedance alike. The first mode's admittance is three branches of 894 ohm with 321 fF, 2331 ohm with 2.5 fF and 140 ohm with 8.5 fF, and its far-node impedance, 1000 ohm at DC (900 ohm of line and the pi's 100 ohm), three sections of 975 ohm with 294 fF, 24.9 ohm with 308 fF and 0.1 ohm with 44 pF. The ideal-source ladders of the net settled at 16 sections, so each line of `inv_4_m1_1mm.spef` has 17 nodes and the far node, and line 2 totals 532.97 fF: (0.00733 + 2 x 0.11282) fF/um over 1000 um, and the pi's 300 fF.

On a rising victim wire the quiet path, from the victim driver's input at 50% to its receiver's output at 50%, is 1162.7 ps in ngspice with the full ladder and in the playback and 1130.4 ps in OpenSTA with `NET.spef`. Same-direction neighbours at the list's onsets take ngspice to 755.0 ps and opposite ones to 1934.8 ps. OpenSTA's `read_spef -min` of `NET_x0.spef` and `-max` of `NET_x2.spef` give 681.2 and 1555.1 ps, so grounded coupling misses the opposite-direction path by 20%. Over the net's twelve points at the receiver's input and six at its output the playback lands within 0.001 of the bound. The playback's search puts the least path at 731.7 ps (aggressors 388 ps early) and the greatest at 1964.9 ps (597 ps late), OpenSTA with `NET.sdf` gives 731.7 and 1964.9 ps, and ngspice's own search 731.7 and 1964.9 ps. Summing the greatest driver, wire and receiver parts that the playback's search met at different lags (436, 1017 and 1308 ps) would give 2189.4 ps, 11.4% long.

## Results

The table below compares the quiet path from OpenSTA with `NET.spef` with ngspice's quiet path on the same net. In the run below, stock OpenSTA lands 2.9% short to 5.9% long of ngspice on the five 1 mm nets of minimum-pitch met1 and up to 9.8% long on a222oi_1's net, while on the long nets it runs long by up to 18.2% (inv_4 on 3 mm), 21.0 to 23.4% (clkinv_1 on 5 mm) and 22.0% (the bare 3 mm net). The ngspice same and opposite paths show the spread that no single SPEF can carry, which the SDF below carries.

<!-- outputs: written by python3 -m dacrel.outputs --doc, do not edit by hand -->

Written by `python3 -m dacrel.outputs --doc` at c078950 with ngspice-45 and OpenSTA (`sta`), on the 13 nets of tests/cases/outputs/nets.csv: 48 scenario decks (0 run, 48 from the deck cache), 9 s of CPU in ngspice, 2 s wall.

Playback figures of this run, at the list's own onsets (the lead runs are the playback bench's): worst ratio 0.032 of the bound over 144 points at the receiver's input and 0.020 over 72 at its output, on 12 nets, 0 class mismatches, 1 noise failure and 1 design-rule violation.

| net | wire | ngspice quiet | playback quiet | OpenSTA NET.spef | OpenSTA x0 / x2 | ngspice same | ngspice opposite | playback worst ratio |
|---|---|---|---|---|---|---|---|---|
| inv_4_m1_1mm | rise | 1162.7 | 1162.7 | 1130.4 | 681.2 / 1555.1 | 755.0 | 1934.8 | 0.001 |
| inv_4_m1_1mm | fall | 788.2 | 788.1 | 820.1 | 550.7 / 1082.5 | 541.0 | 937.3 | 0.001 |
| buf_8_m1_1mm | rise | 884.5 | 884.4 | 858.6 | 583.8 / 1108.3 | 629.6 | 1279.5 | 0.002 |
| buf_8_m1_1mm | fall | 818.1 | 818.1 | 851.1 | 652.8 / 1036.6 | 645.8 | 969.8 | 0.002 |
| nand3_2_m1_1mm | rise | 2148.3 | 2148.2 | 2204.3 | 1338.8 / 3029.8 | 1415.9 | 3450.8 | 0.000 |
| nand3_2_m1_1mm | fall | 2631.9 | 2631.8 | 2742.9 | 1648.7 / 3801.8 | 1702.3 | 4096.0 | 0.000 |
| mux2i_2_m1_1mm | rise | 4027.9 | 4027.9 | 4151.7 | 2528.8 / 5730.0 | 2577.4 | 7252.8 | 0.000 |
| mux2i_2_m1_1mm | fall | 2064.6 | 2064.5 | 2186.3 | 1356.5 / 2982.6 | 1374.7 | 2316.8 | 0.000 |
| clkinv_1_m1_1mm | rise | 2611.1 | 2611.1 | 2693.9 | 1632.8 / 3708.6 | 1679.7 | 3947.2 | 0.000 |
| clkinv_1_m1_1mm | fall | 3348.9 | 3348.8 | 3460.3 | 2072.0 / 4800.7 | 2118.4 | 5414.8 | 0.000 |
| a222oi_1_m1_1mm | rise | design-rule violation, not run | | 12229.2 | 7376.7 / 17062.3 | | | |
| a222oi_1_m1_1mm | fall | design-rule violation, not run | | 4303.0 | 2693.8 / 5855.5 | | | |
| a222oi_1_m1r_1mm | rise | 5926.5 | 5926.4 | 6081.6 | 3191.4 / 8894.2 | 3421.2 | 11654.3 | 0.000 |
| a222oi_1_m1r_1mm | fall | 2077.1 | 2077.1 | 2279.9 | 1301.6 / 3210.4 | 1307.0 | 2298.7 | 0.000 |
| a222oi_1_m1r_0p5mm | rise | 4383.3 | 4383.2 | 4471.5 | 3012.2 / 5894.9 | 3069.8 | 7274.8 | 0.000 |
| a222oi_1_m1r_0p5mm | fall | 1594.2 | 1594.2 | 1721.9 | 1232.6 / 2195.6 | 1178.6 | 1727.5 | 0.000 |
| inv_4_m1_3mm | rise | 1784.9 | 1784.4 | 1895.1 | 438.0 / 3277.1 | 648.6 | 4173.4 | 0.013 |
| inv_4_m1_3mm | fall | 1447.3 | 1446.9 | 1710.6 | 470.0 / 2904.6 | 569.0 | 2872.0 | 0.013 |
| clkinv_1_m1_5mm | rise | 5458.9 | 5458.5 | 6733.5 | 984.1 / 12316.2 | 1796.3 | 14752.6 | 0.003 |
| clkinv_1_m1_5mm | fall | 7121.3 | 7120.8 | 8619.3 | 1197.2 / 15880.3 | 2083.7 | 17621.3 | 0.003 |
| inv_4_m2_4mm | rise | 3154.2 | 3153.5 | 3160.2 | 1084.9 / 5181.2 | 1305.5 | 6557.7 | 0.007 |
| inv_4_m2_4mm | fall | 2896.9 | 2896.4 | 3271.3 | 1300.5 / 5196.7 | 1347.0 | 5091.0 | 0.007 |
| buf_8_m2_4mm | rise | 2679.0 | 2678.4 | 2750.7 | 1167.3 / 4253.4 | 1782.3 | 4417.3 | 0.032 |
| buf_8_m2_4mm | fall | 2989.6 | 2988.2 | 3259.5 | 1488.4 / 4957.6 | 1896.7 | 4600.8 | 0.032 |
| inv_4_m1_3mm_bare | rise | 1448.9 | 1448.8 | 1633.4 | 165.3 / 3026.8 | 343.3 | 3804.2 | 0.011 |
| inv_4_m1_3mm_bare | fall | 1163.1 | 1162.8 | 1419.4 | 149.8 / 2617.7 | 278.2 | 2704.7 | 0.011 |

Paths run from the victim driver's input at 50% to its receiver's output at 50%, in ps. OpenSTA reads our Liberty, NET.v and the SPEF named, with the inputs' 20 to 80% slew and 5 fF on each receiver output; x0 / x2 is `read_spef -min` of NET_x0.spef and `-max` of NET_x2.spef.

<!-- end of outputs -->

### Timed paths

The first table below holds OpenSTA with `NET.sdf` and the x0 / x2 SPEFs against ngspice's least and greatest path over the whole path list. In the run below the worst error is 0.16% (buf_8 on 4 mm of met2, the falling wire's least path) against ngspice with every cell at the playback's side state for the wire's edge, and every other path lands within 0.1%, because OpenSTA's sum along the SDF's slots is the playback's extreme path and the playback tracks the ladder. Stock OpenSTA gives one figure for min and max, 33 to 484% past ngspice's least path and 9 to 76% short of its greatest, while it lands within 18.2% of the quiet playback path (within 8.1% on the nets of 1 mm and less). The bare 3 mm net is a noise failure and gets no SDF. With every playback deck cold, the whole list with its off-diagonal probes took 4792 s of CPU in ngspice and sta and 931 s wall on 6 workers at 5260afa (`python3 -m dacrel.bench paths --workers 6`; ngspice's ladder decks at lags that an earlier run had met came from the deck cache); the block below, on a warm cache, names its own cost. The second table gives the searches behind each triple: the lags, the wire alone, and the stage in the playback beside the proximity model with our Liberty's exponentials.

<!-- paths: written by python3 -m dacrel.bench paths --doc, do not edit by hand -->

Written by `python3 -m dacrel.bench paths --doc` at 27a036d with ngspice-45 and OpenSTA (`sta`), on the 10 nets of tests/cases/outputs/paths.csv: 53 s of CPU in ngspice and sta, 50 s wall (the deck cache's hits cost none).

Figures of this run: worst error 0.16% over 18 compared victim edges (each a min and a max path), 0 undecided searches of 72 (201 decks, 876 lags), 0 lookups off a table's axes, 1 noise failure. Every off-diagonal probe fell short of its extreme, the nearest by 0.79 ps.

| net | wire | stock OpenSTA | OpenSTA with NET.sdf, min / max | ngspice least / greatest | error min / max (%) | typ (quiet playback) |
|---|---|---|---|---|---|---|
| inv_4_m1_1mm | rise | 1130.4 | 731.7 / 1964.9 | 731.7 / 1964.9 | 0.00 / 0.00 | 1162.7 |
| inv_4_m1_1mm | fall | 820.1 | 521.9 / 980.0 | 522.0 / 980.1 | 0.00 / 0.00 | 788.1 |
| clkinv_1_m1_1mm | rise | 2693.9 | 1546.0 / 4106.3 | 1546.0 / 4106.5 | 0.00 / 0.00 | 2611.1 |
| clkinv_1_m1_1mm | fall | 3460.3 | 1948.1 / 5426.5 | 1948.1 / 5427.9 | 0.00 / 0.02 | 3348.8 |
| inv_4_m1_3mm_bare | rise | 1633.4 | noise failure, no SDF entry | | | |
| inv_4_m1_3mm_bare | fall | 1419.4 | noise failure, no SDF entry | | | |
| inv_4_m1_3mm | rise | 1895.1 | 425.6 / 7819.5 | 425.7 / 7818.4 | 0.01 / 0.01 | 1784.4 |
| inv_4_m1_3mm | fall | 1710.6 | 292.9 / 3255.1 | 292.9 / 3256.6 | 0.03 / 0.05 | 1446.9 |
| buf_8_m1_1mm | rise | 858.6 | 622.4 / 1291.5 | 622.1 / 1291.5 | 0.04 / 0.00 | 884.4 |
| buf_8_m1_1mm | fall | 851.1 | 637.5 / 971.1 | 637.5 / 971.2 | 0.00 / 0.01 | 818.1 |
| nand3_2_m1_1mm | rise | 2204.3 | 1272.9 / 3471.9 | 1272.9 / 3471.9 | 0.00 / 0.00 | 2148.2 |
| nand3_2_m1_1mm | fall | 2742.9 | 1578.0 / 4106.3 | 1577.9 / 4106.4 | 0.00 / 0.00 | 2631.8 |
| mux2i_2_m1_1mm | rise | 4151.7 | 2405.9 / 7422.6 | 2406.0 / 7422.8 | 0.00 / 0.00 | 4027.9 |
| mux2i_2_m1_1mm | fall | 2186.3 | 1209.0 / 2560.0 | 1208.9 / 2560.1 | 0.00 / 0.00 | 2064.5 |
| a222oi_1_m1r_0p5mm | rise | 4471.5 | 2934.7 / 7474.3 | 2934.7 / 7474.4 | 0.00 / 0.00 | 4383.2 |
| a222oi_1_m1r_0p5mm | fall | 1721.9 | 1058.8 / 1891.2 | 1058.8 / 1891.2 | 0.00 / 0.00 | 1594.2 |
| inv_4_m2_4mm | rise | 3160.2 | 1146.7 / 8347.1 | 1147.2 / 8345.5 | 0.04 / 0.02 | 3153.5 |
| inv_4_m2_4mm | fall | 3271.3 | 1101.2 / 5554.8 | 1102.3 / 5555.3 | 0.10 / 0.01 | 2896.4 |
| buf_8_m2_4mm | rise | 2750.7 | 1180.0 / 6088.1 | 1180.8 / 6084.5 | 0.07 / 0.06 | 2678.4 |
| buf_8_m2_4mm | fall | 3259.5 | 1406.3 / 6010.1 | 1408.5 / 6010.7 | 0.16 / 0.01 | 2988.2 |

Paths run from the victim driver's input at 50% to its receiver's output at 50%, in ps. Stock OpenSTA reads our Liberty, NET.v and NET.spef alone (one figure for min and max); OpenSTA with NET.sdf also reads `read_spef -min` NET_x0.spef and `-max` NET_x2.spef.

| net | wire | playback least / greatest | its lags | ngspice's lags | wire alone, least / greatest | stage, playback least / greatest | stage, proximity model least / greatest | decks |
|---|---|---|---|---|---|---|---|---|
| inv_4_m1_1mm | rise | 731.7 / 1964.9 | -387.6 / 597.5 | -376.8 / 597.5 | 302.0 / 677.8 | 727.2 / 2011.0 | 814.0 / 1084.4 | 10 |
| inv_4_m1_1mm | fall | 521.9 / 980.0 | -197.0 / -591.1 | -197.0 / -598.4 | 265.8 / 502.2 | 356.6 / 770.4 | 370.2 / 514.1 | 11 |
| clkinv_1_m1_1mm | rise | 1546.0 / 4106.3 | -1450.6 / -725.3 | -1450.6 / -749.5 | 245.9 / 576.7 | 1364.1 / 3954.5 | 2247.1 / 2529.8 | 12 |
| clkinv_1_m1_1mm | fall | 1948.1 / 5426.5 | -1581.4 / -46.5 | -1581.4 / -77.5 | 269.6 / 689.8 | 1517.3 / 4832.0 | 2626.4 / 2940.3 | 12 |
| inv_4_m1_3mm | rise | 425.6 / 7819.5 | -941.8 / 6566.8 | -941.8 / 6566.8 | 286.3 / 7684.8 | 425.8 / 8277.8 | 699.2 / 3640.0 | 11 |
| inv_4_m1_3mm | fall | 292.9 / 3255.1 | -823.9 / 1446.9 | -810.5 / 1422.8 | -488.0 / 2226.4 | -2.8 / 1103.0 | 351.0 / 2683.9 | 11 |
| buf_8_m1_1mm | rise | 622.4 / 1291.5 | -24.6 / 319.4 | -32.8 / 311.2 | 263.8 / 793.2 | 477.2 / 1137.7 | 446.8 / 631.8 | 10 |
| buf_8_m1_1mm | fall | 637.5 / 971.1 | -68.2 / -11.4 | -68.2 / -3.8 | 234.5 / 452.8 | 369.3 / 628.2 | 384.5 / 551.0 | 10 |
| nand3_2_m1_1mm | rise | 1272.9 / 3471.9 | -1312.8 / -328.2 | -1292.9 / -328.2 | 252.2 / 660.3 | 1190.5 / 3471.1 | 1881.1 / 2164.0 | 12 |
| nand3_2_m1_1mm | fall | 1578.0 / 4106.3 | -1133.2 / -146.2 | -1108.8 / -121.8 | 254.5 / 600.3 | 1155.6 / 3503.3 | 1898.4 / 2168.0 | 11 |
| mux2i_2_m1_1mm | rise | 2405.9 / 7422.6 | -1622.3 / 3076.9 | -1659.6 / 3039.6 | 298.7 / 440.8 | 2449.2 / 7657.6 | 4033.3 / 4674.9 | 11 |
| mux2i_2_m1_1mm | fall | 1209.0 / 2560.0 | -1290.3 / -3182.8 | -1271.2 / -3144.6 | 303.4 / 428.9 | 763.6 / 2018.5 | 1256.9 / 1420.9 | 12 |
| a222oi_1_m1r_0p5mm | rise | 2934.7 / 7474.2 | -1339.3 / 3896.2 | -1298.7 / 3936.8 | 51.2 / 67.8 | 2719.9 / 7347.1 |  /  | 12 |
| a222oi_1_m1r_0p5mm | fall | 1058.8 / 1891.2 | -885.7 / -2457.7 | -900.4 / -2428.2 | 51.2 / 68.8 | 552.2 / 1302.6 | 1022.7 / 1053.9 | 12 |
| inv_4_m2_4mm | rise | 1146.7 / 8347.1 | -1401.6 / 5781.5 | -1401.6 / 5781.5 | 1059.2 / 8599.0 | 1262.5 / 9133.3 | 1481.1 / 5149.0 | 12 |
| inv_4_m2_4mm | fall | 1101.2 / 5554.8 | -1206.8 / 2413.7 | -1206.8 / 2413.7 | 618.7 / 4260.3 | 697.6 / 2338.1 | 1037.2 / 4497.8 | 10 |
| buf_8_m2_4mm | rise | 1180.0 / 6088.1 | -1041.6 / 3325.6 | -1066.4 / 3325.6 | 905.4 / 6126.4 | 1047.4 / 6243.9 | 1120.6 / 4707.2 | 11 |
| buf_8_m2_4mm | fall | 1406.3 / 6010.1 | -830.0 / 3029.7 | -802.4 / 3029.7 | 674.5 / 4356.2 | 823.2 / 2195.2 | 990.5 / 4563.1 | 11 |

Lags are the aggressor inputs' 50% points after the victim input's. The wire alone is the least and greatest INTERCONNECT over every lag that the playback's search ran; the stage runs from the driver's input to the receiver's pin, in the playback at its extremes and in the proximity model with our Liberty's exponentials at the model's own extremes over its seed grid.

<!-- end of paths -->
