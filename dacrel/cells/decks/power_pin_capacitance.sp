dacrel input charge of {subckt}, every pin and edge, {corner} models, {vdd} V, {temp} C, {transition} input, {load_text} load
* kit models and cell netlist
.lib $PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice {corner}
.include $PDK_ROOT/{kit}/libs.ref/{library}/spice/{library}.spice

* supplies and inputs
Vpwr vpwr 0 {vdd}
{sources}

* cell and load
Xcell {ports} {subckt}
Cload out 0 {load}

.temp {temp}

* one transient per pin, side state and edge
.control
set num_threads=1
{runs}
quit
.endc
.end
