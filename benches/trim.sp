* julep-therm trim: vd sweep at code zero and at each full-scale code
.include ../cells/julep_therm.spice
.include sensor.sp

.param up=0 down=0
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
vup up 0 {up * vdd}
vdown down 0 {down * vdd}
xdut vdd 0 vin vref vout up up up up up down down down down down julep_therm
cadc vout 0 2p

.control
save v(vin) v(vref) v(vout)

* code zero
dc vdivider 0.80 1.00 0.01
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
write trim_zero.raw vd vout vref

* trim_up at full scale
alterparam up = 1
reset
dc vdivider 0.80 1.00 0.01
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
write trim_up.raw vd vout vref

* trim_dn at full scale
alterparam up = 0
alterparam down = 1
reset
dc vdivider 0.80 1.00 0.01
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
write trim_down.raw vd vout vref
.endc
.end
