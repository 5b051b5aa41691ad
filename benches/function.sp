* julep-therm function: whole channel from power-up, battery stepped through five temperatures
.include ../cells/julep_therm.spice
.include sensor.sp

vsupply vdd 0 pwl(0 0 100u {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
* -20, 0, 20, 40 and 60 C, 10 us edges
vbattery tbat 0 pwl(0 -20 3m -20 3.01m 0 5m 0 5.01m 20 7m 20 7.01m 40 9m 40 9.01m 60 11m 60)
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vin) v(vref) v(vout) v(tbat)
tran 5u 11m
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
let tbat = v(tbat)
write function.raw vd vout vref tbat
.endc
.end
