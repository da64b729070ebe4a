loop: loop gain by voltage injection between SENSE and VOUT, all tones at once, at 1 mA and then 10 mA, each from its own state
Xdut vin vout sense vref vss cpldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Vss vss 0 0
.param load=1m
Vload vout lo 0
Iload lo vss {load}
* the tones are whole periods of the 6 us window and lie at least 0.5 MHz from the CCO and its harmonics at every
* corner, which the post script checks
.param amp=4m
Vinj0 sense inj1 sin(0 {amp} 500k 0)
Vinj1 inj1 inj2 sin(0 {amp} 1meg 0)
Vinj2 inj2 inj3 sin(0 {amp} 2meg 0)
Vinj3 inj3 inj4 sin(0 {amp} 3meg 0)
Vinj4 inj4 inj5 sin(0 {amp} 4meg 0)
Vinj5 inj5 inj6 sin(0 {amp} 5meg 0)
Vinj6 inj6 inj7 sin(0 {amp} 7meg 0)
Vinj7 inj7 inj8 sin(0 {amp} 10.5meg 0)
Vinj8 inj8 inj9 sin(0 {amp} 14meg 0)
Vinj9 inj9 vout sin(0 {amp} 20meg 0)
.include "$ROOT/benches/state/cpldo_loads.ic"
.option method=gear
.control
save v(vout) v(sense) v(xdut.vcp) v(xdut.xpump.vddp) v(xdut.xpump.xcco.xa)
tran 1n 7u
write loop_1ma.raw
alterparam load=10m
reset
tran 1n 7u
write loop_10ma.raw
rusage all
.endc
.end
