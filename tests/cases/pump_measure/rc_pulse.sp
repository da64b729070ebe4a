4 pF charged through 10 kOhm from a 5 MHz pulse, with its current through Vsense
Vclk clk 0 pulse(0 1.8 0 1n 1n 99n 200n)
R1 clk mid 10k
Vsense mid cap 0
C1 cap 0 4p

.control
tran 0.1n 4u 0 0.1n
let ineg = (i(vsense) - abs(i(vsense))) / 2
meas tran tper_meas trig v(cap) val=0.9 rise=6 targ v(cap) val=0.9 rise=16
meas tran vpp_meas pp v(cap) from=1.05u to=3.05u
meas tran qneg_meas integ ineg from=1.05u to=3.05u
write out.raw
.endc
.end
