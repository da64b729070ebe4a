settle: VIN ramps into 1 mA and the regulator runs until the pump loop has settled, every node saved for the state table
Xdut vin vout vout vref vss cpldo
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vss vss 0 0
* 1 mA once VOUT is up, because a fixed sink would pull the idle output below ground
Bload vout vss i=1m*tanh(max(v(vout), 0)/0.1)
.option method=gear
.control
tran 1n 40u
write settle.raw
rusage all
.endc
.end
