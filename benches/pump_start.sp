pump start: VIN ramps from 0 in 10 us with VREF at 0.6 V, VOUT follows a ramp to 1.2 V, 20 uA from VCP
Xdut vin vref vcp vout vss cpldo_pump_half
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Vout vout 0 pwl(0 0 10u 1.2)
Vss vss 0 0
* 20 uA once VCP is above VOUT, ramped with VIN, because a fixed sink would pull the idle VCP below ground
Bload vcp vout i=20u*min(time/10u, 1)*0.5*(1+tanh((v(vcp)-v(vout)-0.3)/0.05))
.option method=gear
.control
save all @m.xdut.xstring.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 30u
write pump_start.raw
let timepoints = length(time)
print timepoints
rusage all
.endc
.end
