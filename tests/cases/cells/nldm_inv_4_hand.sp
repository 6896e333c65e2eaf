inv_4 A by hand at one point: 100 ps input transition (20 to 80%), 50 fF load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 1.8

* 0 to 1.8 V in 100 ps / 0.6 from 0, back to 0 V likewise from 5 ns
Vin in 0 pwl(0 0 166.6667p 1.8 5n 1.8 5.1666667n 0)
Cload out 0 50f

Xcell in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4

.temp 25
.tran 0.1p 10n 0 0.1p

.meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran fall_transition trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
.meas tran rise_current avg i(vdd) from=5n to=10n

.control
set num_threads=1
run
quit
.endc
.end
