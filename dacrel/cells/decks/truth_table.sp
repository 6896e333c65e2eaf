dacrel truth table of {subckt}, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib {models} {corner}
.include {netlist}

* supply, and every input low until the first vector
Vdd vdd 0 {vdd}
{sources}

* cell
Xcell {ports} {subckt}

.temp {temp}

* one operating point per input vector, the first input outermost
.control
set num_threads=1
{loops}
quit
.endc
.end
