dacrel five coupled RC lines, {sections} pi sections a line, inner pair {inner}, outer pair {outer}, {edge} victim
* sources, line 3 is the victim, lines 2 and 4 the inner pair, lines 1 and 5 the outer pair
{sources}

* lines, ground capacitance from the row sums of the Maxwell matrix
{ladder}

* coupling, every pair of lines
{coupling}

* loads
{loads}

* Same accuracy settings as the three-line ladder.
.options reltol=1e-6
.tran {step} {simulated_stop} 0 {max_step}

* crossings
{measures}

* every switching source at the stop time
{finals}

.control
set num_threads=1
run
quit
.endc
.end
