* julep-therm function: whole channel from power-up, battery stepped through five temperatures
.include ../cells/julep_therm.spice
.include sensor.sp

* Gear runs the power-up at ff_hot in about half the time of trapezoidal integration,
* with the same settled readings.
.option method=gear

* A 10 us ramp, ten times faster than the start-up row's, because ngspice spends most of
* this run below 0.5 V of supply at ff_hot. The settled readings are the same as with 100 us.
vsupply vdd 0 pwl(0 0 10u {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
* 0, 15, 30, 45 and 60 C, 10 us edges
vbattery tbat 0 pwl(0 0 3m 0 3.01m 15 5m 15 5.01m 30 7m 30 7.01m 45 9m 45 9.01m 60 11m 60)
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vin) v(vref) v(vout) v(tbat)
tran 20u 11m
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
let tbat = v(tbat)
write function.raw vd vout vref tbat
.endc
.end
