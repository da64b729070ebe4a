* cpldo_core with SENSE left off its ports

.subckt cpldo_core VIN VCP VOUT VREF VSS
XMP VIN VCP VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=2000.0 l=0.5 nf=200
.ends cpldo_core
