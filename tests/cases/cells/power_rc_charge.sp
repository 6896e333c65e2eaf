rc load charged and discharged like a cell input
Vin in 0 pulse(0 0 100p 10p 10p 10n 20n)
R1 in out 1k
C1 out 0 10f

.control
set num_threads=1
alter @vin[pulse] = [ 0 1.8 100p 10p 10p 10n 20n ]
tran 1p 1.01n 0 1p
meas tran charge_0 integ i(vin) from=100p to=1n
meas tran output_0 find v(out) at=1n
echo "A:0:rise $&charge_0 $&output_0" >> power_pin_charge.txt
destroy all
alter @vin[pulse] = [ 1.8 0 100p 10p 10p 10n 20n ]
tran 1p 1.01n 0 1p
meas tran charge_1 integ i(vin) from=100p to=1n
meas tran output_1 find v(out) at=1n
echo "A:0:fall $&charge_1 $&output_1" >> power_pin_charge.txt
destroy all
quit
.endc
.end
