pump loop: pre-regulator, oscillator, pump and string closed, VOUT held at 1.2 V, 20 uA from VCP beside the string
Xdut vin vref vcp vout vss cpldo_pump_half
Vin vin 0 {vdd}
Vref vref 0 0.6
Vout vout 0 1.2
Vss vss 0 0
Iload vcp vout 20u
.ic v(vcp)=2.2
.option method=gear
.control
save all @m.xdut.xstring.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 14u
write pump_loop.raw
let timepoints = length(time)
print timepoints
rusage all
.endc
.end
