* julep-therm guard_cross: vin ramps down through the range guard's trip and back into the span
.include ../cells/julep_therm.spice
.include sensor.sp

* Gear keeps integration ringing off the guard's edges.
.option method=gear

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
* 0.9 V for 1 ms, down to 0.30 V at 0.2 V/ms, 1 ms there, back to 0.9 V, 2 ms there
vdivider source 0 pwl(0 0.9 1m 0.9 4m 0.3 5m 0.3 8m 0.9 10m 0.9)
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vdd) v(vin) v(vout) v(xdut.xrange.flag)
tran 2u 10m
let vin = v(vin)
let vout = v(vout)
let flag = v(xdut.xrange.flag) / v(vdd)
write guard_cross.raw vin vout flag
.endc
.end
