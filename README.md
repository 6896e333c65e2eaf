# Dacrel

Dacrel (Delay Across Coupled RC Lines) is a study kit for timing a victim net that runs between two switching neighbours on sky130. It draws three parallel wires in Magic and extracts their per-unit-length R and capacitances, computes the exact moments of the distributed line, reduces them to two poles and one zero, and solves the threshold crossing with a precomputed table and Newton. Every model delay is compared with an ngspice run of a segmented ladder built from the same extraction. The method is the one in "Signal Delay in Coupled, Distributed RC Lines in the Presence of Temporal Proximity" (Chandramouli, Kayssi and Sakallah).

This release holds the quiet single line (steps 1 to 4 on met1). The coupled lines, the cells, Liberty, SPEF and SDF are listed in `signoff/pending` until they land.

## Commands

Both commands do all set-up on a fresh machine, from the project root.

| command | what it does |
|---|---|
| `make` | installs the Python packages, then runs the line study on the study draw and writes `build/study/line_report.md` and `build/study/line_edges.csv` |
| `make test` | installs, runs pytest, the fixed build (extraction and the line bench, which fill the ngspice cache) and `signoff run signoff/dacrel.toml` |

Other targets: `make layouts` redraws the committed Magic layouts, `make tune` runs both readings of equation 3.16 on the tuning draw, and `make clean` removes `build/`.

The package is run as `python3 -m dacrel ...` from the root and is never installed, so a copy of the project runs its own code.

## What it needs

| tool | use |
|---|---|
| Python 3.11 with the packages pinned in `requirements.txt` | everything in `dacrel/` |
| ngspice 45 | the reference ladders, batch mode, one thread a run |
| Magic 8.3 | drawing and extraction |
| sky130A under `$PDK_ROOT` | the Magic technology file and the sky130_fd_sc_hd Liberty header |
| `signoff` | the project's sign-off |

`signoff` is the machine's tested sign-off command, and the project needs it. `make test` runs it whole on what was just built. Only a last line of `SIGNOFF PASS` is signed off. What is not built or not met yet stands in `signoff/pending`, which `.ci/run` prints.

## Layout

| path | content |
|---|---|
| `dacrel/geometry` | Magic draw and extraction scripts, the record reader |
| `dacrel/lines` | moments, reduction, waveforms, crossing table and Newton |
| `dacrel/spice` | deck templates, the segment-doubling ladder, the result cache |
| `dacrel/study` | seeded case draws and the table-sizing sweep |
| `dacrel/bench` | benches that print `name = number` for signoff |
| `layouts/` | committed layouts and `rc_record.csv`, written by `python3 -m dacrel.geometry` |
| `doc/` | the method, the design review table |
| `tests/` | pytest, `tests/cases` (inputs we wrote), `tests/faults` (planted faults for signoff) |
