* julep-therm noise: vout noise referred to the divider's Thevenin source at vd = 0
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
noise v(vout) vdivider dec 20 0.1 1k 1
setplot noise1
* 20 points a decade from 0.1 Hz puts 100 Hz at index 60
let density_nv = 1e9 * inoise_spectrum[60]
let density_at = frequency[60]
echo "vn_100hz_nv = $&density_nv"
echo "density_hz = $&density_at"
setplot noise2
let vn_uv = 1e6 * inoise_total
let vout_uv = 1e6 * onoise_total
echo "vn_uv = $&vn_uv"
echo "vout_noise_uv = $&vout_uv"
.endc
.end
