psr_lf: the regulator from its settled state at 10 mA, VIN at the corner's supply with 20 mV at 10 kHz, one whole period fitted after 2 us
Xdut vin vout vout vref vss cpldo
Vin vin 0 sin({vdd} {tone} 10k 0)
Vref vref 0 0.6
Vss vss 0 0
Vload vout load 0
Iload load vss 10m
.include "$ROOT/benches/state/cpldo_10ma.ic"
* the post script fails when the fitted drift of VOUT over the window passes this bound, and the reference run
* of make psr-ac sets the tone to 0
.param trend_bound_uv=50
.param tone=20m
.option method=gear
.control
save v(vin) v(vout)
tran 1n 102u
write psr_lf.raw
rusage all
.endc
.end
