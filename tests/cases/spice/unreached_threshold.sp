divider whose output settles at half the supply
Vin in 0 PWL(0 0 100p 1.8)
R1 in out 1k
R2 out 0 1k
C1 out 0 100f
.tran 1p 2n
.meas tran tin_70 when v(in)=1.26 cross=last
.meas tran tout_70 when v(out)=1.26 cross=last
.control
set num_threads=1
run
quit
.endc
.end
