Stress scan netlist with an instance of a subcircuit that is not defined
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
X1 mid 0 nokit_divider
Vtop top 0 1.8
.end
