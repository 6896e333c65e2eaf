dacrel NLDM points of {subckt} pin {pin}, {input_edge} input, {output_edge} output, {side}, {corner} models, {vdd} V, {temp} C
* kit models and cell netlist
.lib {models} {corner}
.include {netlist}

* supplies; tied-high side inputs have their own source, so that Vdd carries
* the cell's supply current only
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* input ramp and load, both set for each point below
Vin in 0 pulse({start} {end} 0 1p 1p 1 2)
Cload out 0 1f

* cell
Xcell {ports} {subckt}

.options reltol={reltol}
.temp {temp}

* Control-mode measures keep seven significant digits, so every time is
* measured from zero and the ramp starts there. List variables keep six, so
* the values below are written at six. The transient runs 1e-5 past the stop,
* because a measure at exactly the last time point can fail as out of interval.
.control
set num_threads=1
set numdgt=12
set ramps = ( {ramps} )
set loads = ( {loads} )
set steps = ( {steps} )
set stops = ( {stops} )
set ends = ( {ends} )
foreach k {numbers}
  alter @vin[pulse] = [ {start} {end} 0 $ramps[$k] $ramps[$k] 1 2 ]
  alter cload = $loads[$k]
  tran $steps[$k] $ends[$k] 0 $steps[$k]
  echo "point $k" >> {points_file}
  meas tran tin when v(in)={input_level} {input_edge}=1
  meas tran tout when v(out)={output_level} {output_edge}=last
  meas tran tlower when v(out)={lower_level} {output_edge}=last
  meas tran tupper when v(out)={upper_level} {output_edge}=last
  meas tran qvdd integ i(vdd) from=0 to=$stops[$k]
  meas tran vend find v(out) at=$stops[$k]
  print tin tout tlower tupper qvdd vend >> {points_file}
  destroy all
end
quit
.endc
.end
