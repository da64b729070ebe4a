pump alone: oscillator and pump at their top frequency, VDDP forced, VOUT held at 1.2 V, 20 uA from VCP
Xcco vddp ns cka ckb gka gkb vss cpldo_cco
Xpump vddp cka ckb gka gkb vcp vout vss cpldo_pump
* 1.55 V at ss_cold, where the pre-regulator is in dropout, and its highest mean elsewhere
Vddp vddp 0 {min(vdd - 0.07, 1.60)}
Vout vout 0 1.2
Vss vss 0 0
Iload vcp vout 20u
.ic v(vcp)=2.3
.option method=gear
.control
save all @m.xpump.xmina.msky130_fd_pr__pfet_01v8[id] @m.xpump.xminb.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 8u
write pump_alone.raw
let timepoints = length(time)
print timepoints
rusage all
.endc
.end
