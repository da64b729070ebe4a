* The cells of bench pass
* cpldo_pass
.subckt cpldo_pass VIN NG VOUT VSS
XMP_0 VIN NG VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.5
XMP_1 VIN NG VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.5
XMP_2 VIN NG VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.5
XMP_3 VIN NG VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.5
.ends cpldo_pass
