dacrel slow input ramp into {subckt} pin {pin}, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib {models} {corner}
.include {netlist}

* supplies and a ramp of the whole swing
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 {ramp_time} {vdd})

* cell
Xcell {ports} {subckt}

.temp {temp}

* samples are put back on the input's 1 mV grid before they are written
.control
set num_threads=1
tran {step} {ramp_time} 0 {step}
linearize v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata {ramp_file} v(in) v(out)
quit
.endc
.end
