* julep-therm gain against die temperature at 1.8 V, and against supply at 27 C, for the datasheet
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 1.8
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p
bcelsius celsius 0 v = temper

.control
save v(vin) v(vref) v(vout) v(vdd) v(celsius)
set appendwrite

* die temperature at 1.8 V, one plot a temperature
foreach degrees 0 10 20 27 30 40 50 60 70
  option temp=$degrees
  dc vdivider 0.65 1.15 0.125
  let vd = v(vin) - v(vref)
  let vout = v(vout)
  let celsius = v(celsius)
  let vdd = v(vdd)
  write gain_temperature.raw vd vout celsius vdd
end

* supply at 27 C
option temp=27
dc vdivider 0.65 1.15 0.125 vsupply 1.62 1.98 0.09
let vd = v(vin) - v(vref)
let vout = v(vout)
let celsius = v(celsius)
let vdd = v(vdd)
write gain_supply.raw vd vout celsius vdd
.endc
.end
