* julep-therm ac: small-signal response from the divider source to vout with the ADC load
.include ../cells/julep_therm.spice
.include sensor.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 1
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vout)
ac dec 40 1 100k
write ac.raw v(vout)
let magnitude = vdb(vout)
meas ac passband find magnitude at = 10
let corner = passband - 3
meas ac bw when magnitude = corner fall = 1
let bw_khz = bw / 1000
echo "bw_khz = $&bw_khz"
echo "passband_db = $&passband"
.endc
.end
