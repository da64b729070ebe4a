Stress scan netlist whose control block replaces a node vector before write
XC1 vcp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vcp vcp 0 pwl(0 0 1u 1.5 3u 0.5)
.control
tran 10n 3u
let vcp = v(vcp) * 0
write out.raw
.endc
.end
