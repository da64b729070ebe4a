dc: the regulator from its settled state at 1 mA, then 10 mA, figures averaged over whole CCO periods
Xdut vin vout vout vref vss cpldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Vss vss 0 0
Vload vout load 0
Iload load vss pwl(0 1m 4u 1m 4.1u 10m)
.include "$ROOT/benches/state/cpldo.ic"
.option method=gear
.control
save v(vin) v(vout) v(xdut.vcp) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa) i(vin) i(vload)
tran 2n 8.8u
write dc.raw
rusage all
.endc
.end
