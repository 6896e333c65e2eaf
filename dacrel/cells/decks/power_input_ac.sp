dacrel small-signal input capacitance of {subckt} pin {pin} along its DC transfer, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib $PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice {corner}
.include $PDK_ROOT/{kit}/libs.ref/{library}/spice/{library}.spice

* supplies and input
Vpwr vpwr 0 {vdd}
Vin in 0 dc 0 ac 1

* cell and load
Xcell {ports} {subckt}
Cload out 0 {load}

.temp {temp}

* one operating point and {frequency} Hz point per input voltage
.control
set num_threads=1
{points}
quit
.endc
.end
