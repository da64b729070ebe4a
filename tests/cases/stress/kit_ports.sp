Stress scan netlist with a MOSFET of three nodes
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
XM1 mid top 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vtop top 0 1.8
.end
