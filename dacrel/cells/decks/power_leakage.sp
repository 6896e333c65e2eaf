dacrel leakage of {subckt} at every input vector, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib $PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice {corner}
.include $PDK_ROOT/{kit}/libs.ref/{library}/spice/{library}.spice

* supplies and inputs
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
{sources}

* cell
Xcell {ports} {subckt}

.temp {temp}
.option gmin={gmin}

* one operating point per input vector
.control
set num_threads=1
{vectors}
quit
.endc
.end
