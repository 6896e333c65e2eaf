dacrel small-signal gain of {subckt} pin {pin}, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib {models} {corner}
.include {netlist}

* supplies
Vdd vdd 0 {vdd}
Vin in 0 0

* cell
Xcell {ports} {subckt}

.temp {temp}

* one operating point and transfer function per input voltage
.control
set num_threads=1
{points}
quit
.endc
.end
