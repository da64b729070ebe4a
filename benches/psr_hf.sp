psr_hf: the regulator from its settled state at 10 mA, VIN at the corner's supply with 20 mV at 1 MHz, ten whole periods fitted after 2 us
Xdut vin vout vout vref vss cpldo
Vin vin 0 sin({vdd} 20m 1meg 0)
Vref vref 0 0.6
Vss vss 0 0
Vload vout load 0
Iload load vss 10m
.include "$ROOT/benches/state/cpldo_10ma.ic"
.option method=gear
.control
save v(vin) v(vout) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa)
tran 1n 12u
write psr_hf.raw
rusage all
.endc
.end
