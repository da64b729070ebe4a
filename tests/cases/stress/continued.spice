+ w=0.35 l=10
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
