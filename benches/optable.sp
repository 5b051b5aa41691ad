* julep-therm optable: operating point of the OTA arms with vin at both ends of the span
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 0.65
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vdd) v(vin) v(vref) v(vout) v(xdut.xota.tail) v(xdut.xota.source_a) v(xdut.xota.source_b) v(xdut.xota.gate_a) v(xdut.xota.gate_b)
dc vdivider 0.65 1.15 0.5
let supply = v(vdd)
let vin = v(vin)
let vref = v(vref)
let vout = v(vout)
let tail = v(xdut.xota.tail)
let source_a = v(xdut.xota.source_a)
let source_b = v(xdut.xota.source_b)
let gate_a = v(xdut.xota.gate_a)
let gate_b = v(xdut.xota.gate_b)
write optable.raw supply vin vref vout tail source_a source_b gate_a gate_b
let forward = 1000 * (source_b - vin)
let tail_vsd = 1000 * (supply - tail)
let forward_low = forward[0]
let tail_vsd_low = tail_vsd[1]
echo "well_forward_mv = $&forward_low"
echo "tail_vsd_mv = $&tail_vsd_low"
.endc
.end
