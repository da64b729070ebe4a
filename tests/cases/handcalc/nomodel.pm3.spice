* cut-down nfet_01v8_lvt card with the subcircuit and parameters of bin .0 but no .model line
.param sky130_fd_pr__nfet_01v8_lvt__toxe_slope_spectre = 0.0
.subckt  sky130_fd_pr__nfet_01v8_lvt d g s b
+ 
.param  l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__nfet_01v8_lvt d g s b sky130_fd_pr__nfet_01v8_lvt__model l = {l} w = {w} nf = {nf}
* DC IV MOS Parameters
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.ends sky130_fd_pr__nfet_01v8_lvt
