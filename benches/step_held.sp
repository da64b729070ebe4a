step_held: the step bench with VCP held by a source at its settled mean, which leaves out the sag of the pump
Xdut vin vout vout vref vss cpldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Vss vss 0 0
.param after=10m
Vload vout load 0
Iload load vss pwl(0 1m 2.5u 1m 2.6u {after} 8u {after} 8.1u 1m)
.include "$ROOT/benches/state/cpldo.ic"
* the pump still drives VCP, and the source on the inner node takes what it delivers
Vhold xdut.vcp 0 {vcp_settled}
.option method=gear
.control
* the device currents into NG need the schematic's instance names
save v(vout) v(xdut.vcp) v(xdut.xcore.ng) v(xdut.xcore.xamp.s6) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa) i(vload)
+ @r.xdut.xcore.xamp.xrg.rend2[i] @m.xdut.xcore.xamp.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xamp.xmu_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xamp.xmu_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xamp.xmu_2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xamp.xmu_3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xamp.xmu_4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 10u
write step.raw
alterparam after=1m
reset
* reset drops the save list
save v(vout) v(xdut.vcp) i(vload)
tran 1n 8u
write step_noload.raw
rusage all
.endc
.end
