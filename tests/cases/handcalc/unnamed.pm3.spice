* cut-down nfet_01v8_lvt card whose second .model line has lost its name and type
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ epsrox = 4.0
+ toxe = 4.0e-09
.model
+ lmin = 2e-06 lmax = 3e-06 wmin = 1e-06 wmax = 1.0e-4
