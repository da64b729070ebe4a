cco: frequency of the oscillator against the sensed current at NS, VDDP at 1.52 V
Xcco vddp ns cka ckb gka gkb vss cpldo_cco
* near the pre-regulator's output at every corner
Vddp vddp 0 {min(vdd - 0.1, 1.52)}
Vss vss 0 0
Isense vddp ns 0
.option method=gear
.control
tran 0.2n 6u
meas tran first when v(xcco.xa)=0.76 rise=3
meas tran last when v(xcco.xa)=0.76 rise=7
let f_0ua_mhz = 4 / (last - first) / 1e6
print f_0ua_mhz
alter isense dc = 2u
tran 0.2n 6u
meas tran first when v(xcco.xa)=0.76 rise=3
meas tran last when v(xcco.xa)=0.76 rise=7
let f_2ua_mhz = 4 / (last - first) / 1e6
print f_2ua_mhz
alter isense dc = 4u
tran 0.2n 6u
meas tran first when v(xcco.xa)=0.76 rise=3
meas tran last when v(xcco.xa)=0.76 rise=7
let f_4ua_mhz = 4 / (last - first) / 1e6
print f_4ua_mhz
alter isense dc = 20u
tran 0.2n 6u
meas tran first when v(xcco.xa)=0.76 rise=3
meas tran last when v(xcco.xa)=0.76 rise=7
let f_20ua_mhz = 4 / (last - first) / 1e6
print f_20ua_mhz
.endc
.end
