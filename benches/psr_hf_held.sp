psr_hf_held: the psr_hf bench with VCP held by a source at its settled mean, which leaves out the supply's path through the pump
Xdut vin vout vout vref vss cpldo
Vin vin 0 sin({vdd} 20m 1meg 0)
Vref vref 0 0.6
Vss vss 0 0
Vload vout load 0
Iload load vss 10m
* the pump still drives VCP, and the source on the inner node takes what it delivers
Vhold xdut.vcp 0 {vcp_settled}
.include "$ROOT/benches/state/cpldo_10ma.ic"
.option method=gear
.control
save v(vin) v(vout) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa)
tran 1n 12u
write psr_hf.raw
rusage all
.endc
.end
