# Dacrel

Dacrel (Delay Across Coupled RC Lines) is a study kit for timing a victim net that runs between two switching neighbours on sky130. It draws three parallel wires in Magic and extracts their per-unit-length R and capacitances, computes the exact moments of the coupled distributed lines mode by mode, reduces each mode to poles and residues, and solves the victim's threshold crossing with a precomputed table and Newton. Every model delay is compared with an ngspice run of a segmented ladder built from the same extraction. The method is the one in "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah).

This release holds steps 1 to 5 on met1 and met2: the geometry with its field solve and the five-line check of the second neighbours (`doc/geometry.md`), the quiet single line, the proximity model of the coupled lines against three-line ladders, the comparison of every method on the same nets (`doc/results.md`), the six cells' unity-gain thresholds and our own tt Liberty of them, with and2_1 added so that Yosys can map onto it (`doc/cells.md`), the six cells driving and receiving the coupled lines, the model chain against transistor-level nets (`doc/results.md`, `doc/method.md`), and step 6: the reduced lines as an ngspice subcircuit played back between each listed net's own cells against the full ladder, the SPEF and Verilog that OpenSTA reads, and an SDF of each victim path at its least and greatest alignment, with which OpenSTA times the listed paths against ngspice's own extremes (`doc/outputs.md`).

## Commands

Both commands do all set-up on a fresh machine, from the project root.

| command | what it does |
|---|---|
| `make` | installs the Python packages, then runs the study: every method on the 100 cases of the study draw against the same ngspice ladders. It writes `doc/results.md`, and the CSVs and histograms under `build/study/`. Then it runs the five-line check of every geometry and writes its tables into `doc/geometry.md`, and the driver study (the six cells on the study draw's first six nets, transistor-level nets against the model chain), whose tables go into `doc/results.md` and rows under `build/drivers/`. Last it writes NET.sub, the three SPEFs and the Verilog of every net on `tests/cases/outputs/nets.csv` under `build/outputs/`, plays each NET.sub back against its full ladder and writes OpenSTA's paths beside ngspice's into `doc/outputs.md`, then writes NET.sdf for every net of `tests/cases/outputs/paths.csv` and its timed paths, OpenSTA with and without the SDF beside ngspice's least and greatest, into the same page |
| `make test` | installs, runs pytest, the fixed build (extraction, the characterisation sample of inv_4 and nand3_2 in one pass on the committed axes, every cell's thresholds, the geometry, line, proximity and playback benches and the paths bench on the path list's first three nets, which fill the ngspice cache, a smoke run of the driver study on inv_4 and nand3_2 and two nets, which must run to its end, and the outputs of every listed net, read by OpenSTA with no warning) and `signoff run signoff/dacrel.toml` |

Other targets: `make lib` characterises the cells, refining each arc's grid and holding it to points off the grid, and writes the committed library, its sample and `lib/arcs_tt.csv`, then `lib/states_tt.csv`, the side state that each grid point of the line pins holds (`make states` alone). From a cold deck cache on 8 cores the whole target took 1 h 42 min wall and 791 CPU-minutes in the run of 2026-12-21 that `doc/cells.md` describes (155778 NLDM transients, and 10146 for the side states, 5 min 22 s of the wall time); it prints progress lines on stderr, and SIGTERM or SIGINT to `python3 -m dacrel.cells lib` stops that step with its workers and their ngspice runs, keeping the finished decks in `build/cache`. `make layouts` redraws the committed Magic layouts, `make tune` runs both readings of equation 3.16 and the reduction rules of the coupled model on the tuning draw, and `make clean` removes `build/`. The benches run alone as `python3 -m dacrel.bench geometry|line|proximity|playback|paths` (`paths --first N` times the path list's first N nets), the outputs as `python3 -m dacrel.outputs` (with `--doc` to refresh `doc/outputs.md`), the five-line check as `python3 -m dacrel five-line`, and the driver study as `python3 -m dacrel drivers` (`--cells` and `--count` take a subset, whose report then goes under `build/drivers/`). The study takes its own cases with `python3 -m dacrel study --cases FILE` (the format of `build/study/study_cases.csv`) or another draw with `--seed` and `--count`, and then writes its report under `build/study/`.

The package is run as `python3 -m dacrel ...` from the root and is never installed, so a copy of the project runs its own code.

## What it needs

| tool | use |
|---|---|
| Python 3.11 with the packages pinned in `requirements.txt` | everything in `dacrel/`; liberty-parser reads our Liberty back for the driver study and the tests, and the kit's tables for the driver study's comparison; sdf-timing reads our SDF back in the tests |
| ngspice 45 | the reference ladders, batch mode, one thread a run |
| Magic 8.3 | drawing and extraction |
| Yosys | the mapping test on our Liberty |
| OpenSTA (`sta`) | reads our Liberty, each net's Verilog, SPEFs and SDF; the Liberty limit tests and the paths bench |
| sky130A under `$PDK_ROOT` | the Magic technology file, the sky130_fd_sc_hd tt Liberty (the header's threshold attributes, and the six cells' tables for the driver study's comparison only), SPICE netlists and the combined device models |
| `signoff` | the project's sign-off |

`signoff` is the machine's tested sign-off command, and the project needs it. `make test` runs it whole on what was just built. Only a last line of `SIGNOFF PASS` is signed off. What is not built or not met yet stands in `signoff/pending`, which `.ci/run` prints.

## Layout

| path | content |
|---|---|
| `dacrel/geometry` | Magic draw and extraction scripts, the record reader, the 2-D field solve of three or five lines, with or without a plane above |
| `dacrel/lines` | single and coupled moments, reduction, waveforms, crossing table and Newton |
| `dacrel/cells` | truth tables, unity-gain thresholds, NLDM characterisation, pin capacitance, leakage and internal power of the kit's cells, and the Liberty writer |
| `dacrel/spice` | deck templates, the single, three-line and five-line segment-doubling ladders, the result cache |
| `dacrel/study` | seeded case draws and case files, the study's methods, ladders, speed benchmark and report, the table-sizing sweep, the five-line check |
| `dacrel/drivers` | the cells on the lines: the transistor-level net deck, the model chain (C_eff, Liberty exponential, proximity model to the receiver's pin), the driver study and its report |
| `dacrel/outputs` | the step-6 net list, NET.sub and its playback, the alignment search, the SPEF, Verilog and SDF writers, the timed paths, and the Tcl that OpenSTA runs on them |
| `dacrel/bench` | benches that print `name = number` for signoff |
| `layouts/` | committed layouts and `rc_record.csv`, written by `python3 -m dacrel.geometry` |
| `lib/` | our tt Liberty, its two-cell sample, the arc report, the thresholds and the side-state record, written by `python3 -m dacrel.cells` |
| `doc/` | the method, the geometry, the design review table, the study's results (written by `make`) |
| `tests/` | pytest, `tests/cases` (inputs we wrote), `tests/faults` (planted faults for signoff) |
