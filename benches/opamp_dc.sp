* julep-therm opamp_dc: op-amp input error in the channel, and alone with its output at 2 pF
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

* OP-AMP ALONE
* A second bias core feeds a second op-amp. Its inn follows out through 1 TOhm for the
* operating point, and the AC source drives inn through 1 F, so the loop is open above 1e-12 Hz.
xbias_alone vdd 0 ota_leg amp_leg trim_leg range_leg jt_bias
vota_leg vdd ota_leg 0
vtrim_leg vdd trim_leg 0
vrange_leg vdd range_leg 0
xalone vdd 0 vref inn_alone amp_leg out_alone vdd vdd jt_opamp
rfollow out_alone inn_alone 1e12
cinput inn_alone drive 1
vdrive drive 0 dc 0 ac 1
cload out_alone 0 2p

.control
save v(vref) v(vout) v(xdut.tap) v(inn_alone) v(out_alone)
dc vdivider 0.65 1.15 0.01
let vout = v(vout)
let error = v(vref) - v(xdut.tap)
write opamp_channel.raw vout error

op
let offset_alone_uv = 1e6 * (v(vref) - v(out_alone))
echo "offset_alone_uv = $&offset_alone_uv"
ac dec 10 1e-4 1e-2
let gain_alone_db = vdb(out_alone)[0]
echo "gain_alone_db = $&gain_alone_db"
.endc
.end
