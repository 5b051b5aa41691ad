* julep-therm transfer: DC sweep of vd over +-250 mV about vref through the divider impedance
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 jt_channel_probed
cadc vout 0 2p

.control
save v(vin) v(vref) v(vout) v(xdut.xota.source_a) v(xdut.xota.source_b) i(v.xdut.vsense_out) i(v.xdut.vsense_ib)
dc vdivider 0.65 1.15 0.005
let vd = v(vin) - v(vref)
let vout = v(vout)
* source minus well of each input device; vref is the well of source_a, vin of source_b
let vsw_a = v(xdut.xota.source_a) - v(vref)
let vsw_b = v(xdut.xota.source_b) - v(vin)
let iout = i(v.xdut.vsense_out)
let ibias = i(v.xdut.vsense_ib)
write transfer.raw vd vout vsw_a vsw_b iout ibias
.endc
.end
