dc_crossing: VIN ramps into 1 mA, the regulator settles for 40 us, then the windows of the dc bench at 1 mA and 10 mA and a release to 1 mA
Xdut vin vout vout vref vss cpldo
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vss vss 0 0
Vload vout load 0
* the load follows VOUT until it is up, because a fixed sink would pull the idle output below ground
Bload load vss i=(1m + 9m*min(max((time - 45u)/100n, 0), 1) - 9m*min(max((time - 59u)/100n, 0), 1))*tanh(max(v(load), 0)/0.1)
.option method=gear
.control
save v(vin) v(vout) v(xdut.vcp) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa) i(vin) i(vload)
tran 1n 61.5u
write dc.raw
rusage all
.endc
.end
