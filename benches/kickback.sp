* julep-therm kickback: the ADC's sampling capacitor, reset to a rail, on vout for 2 us at each end of the battery span
.include ../cells/julep_therm.spice
.include sensor.sp

.option method=gear

.param battery=0 precharge=0
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
vbattery tbat 0 {battery}
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm

* ADC
* The sampling capacitor is the ADC's only load on vout. It is reset to the rail until 19 us,
* floats for 1 us, and samples vout through 1 kOhm from 20 to 22 us.
.model adc_switch sw vt=0.5 vh=0 ron=1 roff=1e12
vrail rail 0 {precharge * vdd}
vreset reset 0 pwl(0 1 19u 1 19.01u 0)
vtrack track 0 pwl(0 0 20u 0 20.01u 1 22u 1 22.01u 0)
sreset sample rail reset 0 adc_switch
ssample vout adc_input track 0 adc_switch
rsample adc_input sample 1k
csample sample 0 2p

.control
save v(vout) v(sample)
foreach battery 0 60
  foreach level 0 1
    alterparam battery = $battery
    alterparam precharge = $level
    reset
    tran 10n 300u 0 50n
    let vout = v(vout)
    let held = v(sample)
    let battery_c = $battery + 0 * vout
    let precharge_v = $level * @vsupply[dc] + 0 * vout
    write kickback.raw vout held battery_c precharge_v
    set appendwrite
  end
end
.endc
.end
