settle_10ma: VIN ramps into 10 mA and the regulator runs until the pump loop has settled, every node saved for the state table at 10 mA
Xdut vin vout vout vref vss cpldo
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vss vss 0 0
* 10 mA once VOUT is up, because a fixed sink would pull the idle output below ground
Bload vout vss i=10m*tanh(max(v(vout), 0)/0.1)
.option method=gear
.control
tran 1n 40u
write settle_10ma.raw
rusage all
.endc
.end
