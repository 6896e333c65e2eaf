resistive divider swept like a cell input
Vin in 0 0
R1 in out 1k
R2 out 0 3k

.control
set num_threads=1
dc Vin 0 0.005 0.001
set wr_singlescale
set wr_vecnames
wrdata dc_sweep.txt v(out)
quit
.endc
.end
