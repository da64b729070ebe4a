Stress scan netlist with a cell instance of the wrong port count
.subckt divider a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
X1 top divider
Vtop top 0 1.8
.end
