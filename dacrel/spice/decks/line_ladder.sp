dacrel uniform RC line, {sections} pi sections, {edge} {shape} input
* source
Vin in 0 {source}

* line
{ladder}

* load
{load}

* reltol 1e-6 with a TMAX of 1/10000 of the stop time keeps every delay within
* 0.02 ps of a run with 20 times finer steps, well inside the 0.1 ps settling
* rule. The default tolerances with a step of 1/1000 of the stop time moved
* delays by up to 8 ps.
.options reltol=1e-6
.tran {step} {simulated_stop} 0 {max_step}

* crossings
{measures}

* The transient runs one part in a million past the stop time, because the
* last time point can land short of the .tran stop by round-off and a measure
* at exactly that time then fails as out of interval.
.meas tran vin_end find v(in) at={stop}

.control
set num_threads=1
run
quit
.endc
.end
