cpldo_pass cost: transient of MP with its gate stepped by 130 mV at 12 MHz
Xdut vin ng vout vss cpldo_pass
Vin vin 0 {vdd}
Vout vout 0 1.2
Vss vss 0 0
Vg ng 0 pulse(1.70 1.83 0 10n 10n 32n 84n)

.control
tran 1n 2u 0 1n
let timepoints = length(time)
print timepoints
rusage all
.endc
.end
