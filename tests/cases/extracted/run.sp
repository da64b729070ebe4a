* pass bench at tt, 1.8 V, 27 C, in the form the sign-off tool writes
* models.spice and cells.spice are written beside this deck by the test
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
.include cells.spice
Xdut vin ng vout vss cpldo_pass
Vin vin 0 {vdd}
Vout vout 0 1.2
Vss vss 0 0
Vg ng 0 dc 1.6
.control
dc Vg 1.4 2.0 0.01
let id = -i(Vin)
meas dc vg_100ua find v(ng) when id=1e-4
let vgs_100ua = vg_100ua - 1.2
print vgs_100ua
.endc
.param vdd=1.8
.end
