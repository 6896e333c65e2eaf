* mux2i_2 S to Y at one point, written apart from dacrel/spice/decks: a piecewise-linear input
* that runs from 0 to 100% between 1 ns and {end_ns} ns, a load of {load_ff} fF, A0 at {a0_level} V,
* A1 at {a1_level} V and S from {s_from} V to {s_to} V. tests/test_library.py fills the fields from
* the report's worst point and reads the measures.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 1.8
Va0 a0 0 {a0_level}
Va1 a1 0 {a1_level}
Vs s 0 pwl(0 {s_from} 1n {s_from} {end_ns}n {s_to})
Cy y 0 {load_ff}f
X1 a0 a1 s 0 0 vdd vdd y sky130_fd_sc_hd__mux2i_2
.options reltol=0.0001
.temp 25
.control
set num_threads=1
tran 1p 60n
meas tran tin when v(s)=0.9 cross=1
meas tran tout when v(y)=0.9 cross=last
meas tran t20 when v(y)=0.36 cross=last
meas tran t80 when v(y)=1.44 cross=last
quit
.endc
.end
