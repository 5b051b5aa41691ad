* julep-therm sensor_fault: settled vout with the NTC open and with it shorted
.include ../cells/julep_therm.spice
.include sensor.sp

.param ntc_scale=1e12
vsupply vdd 0 pwl(0 0 100u {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
vbattery tbat 0 25
xsensor ntc vin 0 tbat jt_ntc_divider scale={ntc_scale}
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vout) v(vin)
* NTC open
tran 5u 3m
meas tran open_v avg v(vout) from = 2.5m to = 3m
meas tran open_in avg v(vin) from = 2.5m to = 3m
set open_vout = "$&open_v"
set open_vin = "$&open_in"

* NTC shorted
alterparam ntc_scale = 1e-4
reset
tran 5u 3m
meas tran short_v avg v(vout) from = 2.5m to = 3m
meas tran short_in avg v(vin) from = 2.5m to = 3m

echo "vout_open_v = $open_vout"
echo "vin_open_v = $open_vin"
echo "vout_short_v = $&short_v"
echo "vin_short_v = $&short_in"
.endc
.end
