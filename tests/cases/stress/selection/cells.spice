* two cells whose instance names share a prefix, xpump and xpumpx
.include ../plain/cells/leaf.spice
.subckt twin inp outp vss high
XPUMP inp outp vss pump_core
XPUMPX high outp vss spare
.ends twin
.subckt spare top bottom vss
XA top bottom vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends spare
