* julep-therm sensor_fault: settled vout with the NTC open, at 0 C, at 60 C and shorted, in one transient
.include ../cells/julep_therm.spice
.include sensor.sp

vsupply vdd 0 pwl(0 0 100u {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}

* PHASES
* open from power-up for 2.4 ms, then 0 C, 60 C and shorted for 1.5 ms each, 10 us edges
vlink link 0 pwl(0 0 2.4m 0 2.41m 1 5.4m 1 5.41m 1e4)
vbattery tbat 0 pwl(0 0 3.9m 0 3.91m 60)
xsensor ntc vin 0 tbat link jt_ntc_network
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vout) v(vin)
tran 20u 6.9m

* SETTLED VALUES
meas tran vout_open_v avg v(vout) from = 2.2m to = 2.4m
meas tran vin_open_v avg v(vin) from = 2.2m to = 2.4m
meas tran vout_cold_v avg v(vout) from = 3.7m to = 3.9m
meas tran vin_cold_v avg v(vin) from = 3.7m to = 3.9m
meas tran vout_hot_v avg v(vout) from = 5.2m to = 5.4m
meas tran vin_hot_v avg v(vin) from = 5.2m to = 5.4m
meas tran vout_short_v avg v(vout) from = 6.7m to = 6.9m
meas tran vin_short_v avg v(vin) from = 6.7m to = 6.9m

* SETTLING
* The drift from the window before each reading to the reading shows that the phase was long enough.
meas tran open_early avg v(vout) from = 2.0m to = 2.2m
meas tran cold_early avg v(vout) from = 3.5m to = 3.7m
meas tran hot_early avg v(vout) from = 5.0m to = 5.2m
meas tran short_early avg v(vout) from = 6.5m to = 6.7m
let open_drift = abs(vout_open_v - open_early)
let cold_drift = abs(vout_cold_v - cold_early)
let hot_drift = abs(vout_hot_v - hot_early)
let short_drift = abs(vout_short_v - short_early)
let low_drift = (open_drift + cold_drift + abs(open_drift - cold_drift)) / 2
let high_drift = (hot_drift + short_drift + abs(hot_drift - short_drift)) / 2
let settle_drift_mv = 500 * (low_drift + high_drift + abs(low_drift - high_drift))

* MARGINS
let open_margin_mv = 1000 * (vout_cold_v - vout_open_v)
let short_margin_mv = 1000 * (vout_short_v - vout_hot_v)
echo "open_margin_mv = $&open_margin_mv"
echo "short_margin_mv = $&short_margin_mv"
echo "settle_drift_mv = $&settle_drift_mv"
.endc
.end
