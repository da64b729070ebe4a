.subckt pump_core inp outp vss params: rlen=10
XINA inp mid vss sky130_fd_pr__res_xhigh_po
* both arms are 10 um long
+ w = 0.35 l = { rlen }
XINB mid outp vss sky130_fd_pr__res_xhigh_po w=0.35 l={rlen}
XM1 mid inp outp outp sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; pass switch
XCAP mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
