* cut-down nfet_01v8_lvt card, each bin with one value read at or just past its limit
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 5.0e-7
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
+ dwc = 5.0e-7
.model sky130_fd_pr__nfet_01v8_lvt__model.2 nmos
+ lmin = 3e-06 lmax = 4e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 0.0
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.3 nmos
+ lmin = 4e-06 lmax = 5e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 0.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.4 nmos
+ lmin = 5e-06 lmax = 6e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = -1.0e-20
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.5 nmos
+ lmin = 6e-06 lmax = 7e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = -1.0e-20
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.6 nmos
+ lmin = 7e-06 lmax = 8e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = -1.0e-20
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.7 nmos
+ lmin = 8e-06 lmax = 9e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 0.0
+ cgso = 0.0
+ cf = 0.0
+ dlc = 1.0e-8
+ dwc = 2.0e-8
