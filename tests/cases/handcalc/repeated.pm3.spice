* cut-down nfet_01v8_lvt card whose bin .1 gives cgdo a second time, in capitals
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.1 nmos
+ lmin = 2e-06 lmax = 3e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ CGDO = 2.5e-10
