start: VIN ramps from 0 in 10 us into 1 mA with VREF at 0.6 V, the regulator starts on its own
Xdut vin vout vout vref vss cpldo
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vss vss 0 0
* 1 mA once VOUT is up, because a fixed sink would pull the idle output below ground
Bload vout vss i=1m*tanh(max(v(vout), 0)/0.1)
.option method=gear
.control
save v(vin) v(vout) v(xdut.vcp) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa) i(vin)
tran 2n 16u
write start.raw
rusage all
.endc
.end
