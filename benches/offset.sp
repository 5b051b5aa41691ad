* julep-therm offset: DC sweep of vd over +-30 mV, one mismatch sample a run
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vin) v(vref) v(vout)
dc vdivider 0.87 0.93 0.01
let vd = v(vin) - v(vref)
let vout = v(vout)
let vref = v(vref)
write offset.raw vd vout vref
.endc
.end
