EXP source written without TD2 and TAU2
Vin in 0 EXP(0 1.8 0 22.8p)
R1 in out 1k
C1 out 0 100f
.tran 1p 2n
.meas tran vin_end find v(in) at=1.9n
.control
set num_threads=1
run
quit
.endc
.end
