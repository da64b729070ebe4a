* cut-down nfet_01v8_lvt card, bins .0 to .3 with toxe forms that are read, the later ones with forms that are refused
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.1 nmos
+ lmin = 2e-06 lmax = 3e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope1/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.2 nmos
+ lmin = 3e-06 lmax = 4e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.3 nmos
+ lmin = 4e-06 lmax = 5e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.4 nmos
+ lmin = 5e-06 lmax = 6e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))+1.0e-10}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.5 nmos
+ lmin = 6e-06 lmax = 7e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_PR_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.6 nmos
+ lmin = 7e-06 lmax = 8e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,2.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.7 nmos
+ lmin = 8e-06 lmax = 9e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(5.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.8 nmos
+ lmin = 9e-06 lmax = 10e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__vth0_slope/sqrt(l*w*mult)))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.9 nmos
+ lmin = 10e-06 lmax = 11e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult))}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.10 nmos
+ lmin = 11e-06 lmax = 12e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+1.0e-10}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
.model sky130_fd_pr__nfet_01v8_lvt__model.11 nmos
+ lmin = 12e-06 lmax = 13e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = {4.0e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.0e-09*(sky130_fd_pr__nfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))*2}
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
