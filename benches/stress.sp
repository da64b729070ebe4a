stress: VIN ramps into 1 mA and then into 10 mA, each followed by a load step to the other load and back, every node saved
Xdut vin vout vout vref vss cpldo
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vss vss 0 0
.param first=1m second=10m
* the start load once VOUT is up, because a fixed sink would pull the idle output below ground, and the last
* point holds the load, because a pwl function in a B source extrapolates past its end
Bload vout vss i=pwl(time, 0, {first}, 15u, {first}, 15.1u, {second}, 17.5u, {second}, 17.6u, {first}, 1, {first})*tanh(max(v(vout), 0)/0.1)
* gmin stepping finds the operating point, because a plain Newton start from zero can settle where the kit's
* voltage coefficient makes the body of the short gate resistor RG negative (NG near 4.6 V with VIN at 0)
.option method=gear noopiter
.control
tran 0.5n 20u
write stress_1ma.raw
alterparam first=10m
alterparam second=1m
reset
tran 0.5n 20u
write stress_10ma.raw
rusage all
.endc
.end
