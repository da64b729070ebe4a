Stress scan netlist that includes a file that does not exist
.include cells/absent.spice
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vtop top 0 1.8
.end
