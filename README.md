# Dacrel

Dacrel (Delay Across Coupled RC Lines) is a study kit for timing a victim net that runs between two switching neighbours on sky130. It draws three parallel wires in Magic and extracts their per-unit-length R and capacitances, computes the exact moments of the coupled distributed lines mode by mode, reduces each mode to poles and residues, and solves the victim's threshold crossing with a precomputed table and Newton. Every model delay is compared with an ngspice run of a segmented ladder built from the same extraction. The method is the one in "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah).

This release holds steps 1 to 4 on met1 and met2, the study and the cells of step 5: the geometry with its field solve and the five-line check of the second neighbours (`doc/geometry.md`), the quiet single line, the proximity model of the coupled lines against three-line ladders, the comparison of every method on the same nets (`doc/results.md`), and the six cells' unity-gain thresholds and our own tt Liberty of them, with and2_1 added so that Yosys can map onto it (`doc/cells.md`). The real drivers on the lines, SPEF and SDF are listed in `signoff/pending` until they land.

## Commands

Both commands do all set-up on a fresh machine, from the project root.

| command | what it does |
|---|---|
| `make` | installs the Python packages, then runs the study: every method on the 100 cases of the study draw against the same ngspice ladders. It writes `doc/results.md`, and the CSVs and histograms under `build/study/`. Then it runs the five-line check of every geometry and writes its tables into `doc/geometry.md` |
| `make test` | installs, runs pytest, the fixed build (extraction, the characterisation sample of inv_4 and nand3_2 in one pass on the committed axes, every cell's thresholds, and the geometry, line and proximity benches, which fill the ngspice cache) and `signoff run signoff/dacrel.toml` |

Other targets: `make lib` characterises the cells, refining each arc's grid and holding it to points off the grid, and writes the committed library, its sample and `lib/arcs_tt.csv` (about 5 hours on 8 cores from a cold cache: 262664 transients in 4 h 51 min plus 9 min 41 s after a restart, in the run of 2026-12-20 that `doc/cells.md` describes; progress lines on stderr), `make layouts` redraws the committed Magic layouts, `make tune` runs both readings of equation 3.16 and the reduction rules of the coupled model on the tuning draw, and `make clean` removes `build/`. The benches run alone as `python3 -m dacrel.bench geometry|line|proximity`, and the five-line check as `python3 -m dacrel five-line`. The study takes its own cases with `python3 -m dacrel study --cases FILE` (the format of `build/study/study_cases.csv`) or another draw with `--seed` and `--count`, and then writes its report under `build/study/`.

The package is run as `python3 -m dacrel ...` from the root and is never installed, so a copy of the project runs its own code.

## What it needs

| tool | use |
|---|---|
| Python 3.11 with the packages pinned in `requirements.txt` | everything in `dacrel/`; liberty-parser reads our Liberty back in the tests |
| ngspice 45 | the reference ladders, batch mode, one thread a run |
| Magic 8.3 | drawing and extraction |
| Yosys | the mapping test on our Liberty |
| sky130A under `$PDK_ROOT` | the Magic technology file, the sky130_fd_sc_hd Liberty header (threshold attributes only), SPICE netlists and the combined device models |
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
| `dacrel/bench` | benches that print `name = number` for signoff |
| `layouts/` | committed layouts and `rc_record.csv`, written by `python3 -m dacrel.geometry` |
| `lib/` | our tt Liberty, its two-cell sample, the arc report and the thresholds, written by `python3 -m dacrel.cells` |
| `doc/` | the method, the geometry, the design review table, the study's results (written by `make`) |
| `tests/` | pytest, `tests/cases` (inputs we wrote), `tests/faults` (planted faults for signoff) |
