* julep-therm noise_split: the noise bench with each device's integrated contribution
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

* KLU gives wrong .noise results here, so the sparse solver is used.
.option sparse

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 1
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
set noise_details
noise v(vout) vdivider dec 20 0.1 1k 1
setplot noise2
let vn_uv = 1e6 * inoise_total
echo "vn_uv = $&vn_uv"
write noise_split.raw all
.endc
.end
