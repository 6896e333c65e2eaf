dacrel {cell} pin {pin} driving three coupled lines into three more, {sections} pi sections a line, {scenario}, {edge} victim wire
* kit models and cell netlist, at the corner's section
.lib {models} {corner}
.include {netlist}
.temp {temp}
Vdd vdd 0 {vdd}

* driver inputs: ramps over the Liberty's slew / 0.6, each 50% point at its line's onset
{sources}

* drivers, side inputs at {side}: line k's near end is in<k>
{drivers}

* lines, line 2 is the victim
{ladder}

* coupling
{coupling}

* pi loads: out<k> is the line's far end, far<k> the pi's far node
{loads}

* receivers at the pi's far nodes, each output loaded with {receiver_load}
{receivers}

* Transistor decks keep the NLDM decks' reltol; the step is capped at 1/{steps} of the stop time.
.options reltol={reltol}
.tran {step} {simulated_stop} 0 {max_step}

* crossings (last in the edge's direction) and extremes
{measures}

* every node that must have come to rest is read at the stop time
{finals}

.control
set num_threads=1
run
quit
.endc
.end
