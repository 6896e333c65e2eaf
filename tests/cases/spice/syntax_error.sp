resistor with three values
Vin in 0 PWL(0 0 100p 1.8)
R1 in out 1k 2k 3k
C1 out 0 100f
.tran 1p 2n
.meas tran tout_50 when v(out)=0.9 cross=last
.control
set num_threads=1
run
quit
.endc
.end
