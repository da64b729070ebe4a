Stress scan netlist with a line the scan cannot parse
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
XR2 mid 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10 stray
Vtop top 0 1.8
.end
