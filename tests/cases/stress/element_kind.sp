Stress scan netlist with a diode element
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
D1 0 mid sky130_fd_pr__diode_pw2nd_05v5 area=1e12
Vtop top 0 1.8
.end
