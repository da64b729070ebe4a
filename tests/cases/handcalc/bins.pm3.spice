* cut-down nfet_01v8_lvt card with round numbers for the bin lookup
.param sky130_fd_pr__nfet_01v8_lvt__toxe_slope_spectre = 0.0
.subckt  sky130_fd_pr__nfet_01v8_lvt d g s b
+ 
.param  l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__nfet_01v8_lvt d g s b sky130_fd_pr__nfet_01v8_lvt__model l = {l} w = {w} nf = {nf}
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
* DC IV MOS Parameters
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ version = 4.5
+ epsrox = 4.0
*(mismatch parameter sky130_fd_pr__nfet_01v8_lvt__toxe_slope_spectre)
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ vth0 = {4.0e-01+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(0.0/sqrt(l*w*mult))} lvth0 = 0.0
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.1 nmos
* DC IV MOS Parameters
+ lmin = 2e-06 lmax = 4e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ version = 4.5
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.2 nmos
* DC IV MOS Parameters
+ lmin = 1e-06 lmax = 4e-06 wmin = 4.2e-07 wmax = 1e-06
+ level = 54.0
+ version = 4.5
+ epsrox = 4.0
+ toxe = {0+sky130_fd_pr__nfet_01v8_lvt__toxe_diff}
+ cgdo = 2.0e-10
+ cgso = 2.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.ends sky130_fd_pr__nfet_01v8_lvt
