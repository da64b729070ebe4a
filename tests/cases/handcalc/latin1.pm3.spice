* cut-down nfet_01v8_lvt card with a Latin-1 byte in its second comment
* W 10 µm, L 1.5 µm
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 1e-06 wmax = 1.0e-4
