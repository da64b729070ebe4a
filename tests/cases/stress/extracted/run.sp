* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
.include cells.spice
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
alter Vg dc = vg_10ma
ac lin 1 1e6 1e6
let cg_10ma_pf = -imag(i(Vg)) / (2 * pi * 1e6) * 1e12
print cg_10ma_pf
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0
.end
