* cut-down nfet_01v8_lvt card, bin .0 with every geometry term at its default, each later bin moving one or two of them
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
+ xl = 0.0
+ xw = 0.0
+ llc = 0.0
+ lwc = 0.0
+ lwlc = 0.0
+ wlc = 0.0
+ wwc = 0.0
+ wwlc = 0.0
+ lcf = 0.0
+ wcf = 0.0
+ pcf = 0.0
+ lmlt = 1.0
+ wmlt = 1.0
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
+ xl = 1e-15
.model sky130_fd_pr__nfet_01v8_lvt__model.2 nmos
+ lmin = 3e-06 lmax = 4e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ xw = 1e-15
.model sky130_fd_pr__nfet_01v8_lvt__model.3 nmos
+ lmin = 4e-06 lmax = 5e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ llc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.4 nmos
+ lmin = 5e-06 lmax = 6e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ lwc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.5 nmos
+ lmin = 6e-06 lmax = 7e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ lwlc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.6 nmos
+ lmin = 7e-06 lmax = 8e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ wlc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.7 nmos
+ lmin = 8e-06 lmax = 9e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ wwc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.8 nmos
+ lmin = 9e-06 lmax = 10e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ wwlc = 1e-30
.model sky130_fd_pr__nfet_01v8_lvt__model.9 nmos
+ lmin = 10e-06 lmax = 11e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ lcf = 1e-20
.model sky130_fd_pr__nfet_01v8_lvt__model.10 nmos
+ lmin = 11e-06 lmax = 12e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ wcf = 1e-20
.model sky130_fd_pr__nfet_01v8_lvt__model.11 nmos
+ lmin = 12e-06 lmax = 13e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ pcf = 1e-26
.model sky130_fd_pr__nfet_01v8_lvt__model.12 nmos
+ lmin = 13e-06 lmax = 14e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ lmlt = 0.99
.model sky130_fd_pr__nfet_01v8_lvt__model.13 nmos
+ lmin = 14e-06 lmax = 15e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ wmlt = 1.01
.model sky130_fd_pr__nfet_01v8_lvt__model.14 nmos
+ lmin = 15e-06 lmax = 16e-06 wmin = 1e-06 wmax = 1.0e-4
+ level = 54.0
+ epsrox = 4.0
+ toxe = 4.0e-09
+ cgdo = 2.0e-10
+ cgso = 3.0e-10
+ cf = 1.0e-11
+ dlc = 1.0e-8
+ dwc = 2.0e-8
+ xl = -1e-15
+ xw = 0.0
+ wmlt = 0.5
