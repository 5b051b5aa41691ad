* julep-therm power: mean supply current after power-up and settling, divider excluded
.include ../cells/julep_therm.spice
.include sensor.sp

vsupply vdd 0 pwl(0 0 100u {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
vbattery tbat 0 28.9
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vdd) i(vsupply)
tran 5u 4m
meas tran supply avg v(vdd) from = 3m to = 4m
meas tran current avg i(vsupply) from = 3m to = 4m
let power_uw = -1e6 * supply * current
let current_na = -1e9 * current
echo "power_uw = $&power_uw"
echo "idd_na = $&current_na"
.endc
.end
