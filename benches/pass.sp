cpldo_pass bench: VGS of MP at 1 mA and 10 mA, gate capacitance at 10 mA
Xdut vin ng vout vss cpldo_pass
Vin vin 0 {vdd}
Vout vout 0 1.2
Vss vss 0 0
Vg ng 0 dc 1.6 ac 1

.control
dc Vg 1.45 2.1 0.002
let id = -i(Vin)
meas dc vg_1ma find v(ng) when id=1e-3
meas dc vg_10ma find v(ng) when id=10e-3
let vgs_1ma = vg_1ma - 1.2
let vgs_10ma = vg_10ma - 1.2
print vgs_1ma vgs_10ma

* gate capacitance at the 10 mA point, drain and source held
alter Vg dc = vg_10ma
ac lin 1 1e6 1e6
let cg_10ma_pf = -imag(i(Vg)) / (2 * pi * 1e6) * 1e12
print cg_10ma_pf
.endc
.end
