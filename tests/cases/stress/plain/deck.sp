Stress scan plain deck: a pump stage in two levels of cells
* models.spice is written beside this deck by the test
.include models.spice
.include cells/pump.spice
.param vhigh = 2.0
.PARAM rail=1.8

XDUT in out gnd PUMP_STAGE
Vin in 0 pwl(0 0 1u {vhigh} 2u {rail}
+ 3u {rail}) ; input ramp
* held output
Vout out 0 dc 1.0 $ output held by the bench
.control
tran 10n 3u
let vin_double = v(in) * 2
write out.raw
meas tran vin_peak max v(in)
.endc
.end
