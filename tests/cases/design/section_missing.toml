kit = "sky130"

[choice]
pump_stages = 1
string_diodes = 1
cco_stages = 5
cco_fmin_mhz = 2.0
cco_fmax_mhz = 12.0
cco_loop_mhz = 6.0
vddp_v = 1.70
