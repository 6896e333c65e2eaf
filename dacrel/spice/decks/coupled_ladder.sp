dacrel three coupled RC lines, {sections} pi sections a line, {scenario} aggressors, {edge} {shape} victim
* sources, line 2 is the victim
{sources}

* lines
{ladder}

* coupling
{coupling}

* loads
{loads}

* Same accuracy settings as the single-line ladder: reltol 1e-6 with a TMAX
* of 1/10000 of the stop time.
.options reltol=1e-6
.tran {step} {simulated_stop} 0 {max_step}

* crossings
{measures}

* Every switching source is read at the stop time, so an EXP source that fell
* back early fails the run. The transient runs one part in a million past the
* stop time so that these measures stay inside the simulated interval.
{finals}

.control
set num_threads=1
run
quit
.endc
.end
