dacrel DC transfer of {subckt} pin {pin}, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib {models} {corner}
.include {netlist}

* supplies
Vdd vdd 0 {vdd}
Vin in 0 0

* cell
Xcell {ports} {subckt}

.temp {temp}

.control
set num_threads=1
dc Vin 0 {vdd} {step}
set wr_singlescale
set wr_vecnames
wrdata {sweep_file} v(out)
quit
.endc
.end
