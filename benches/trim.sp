* julep-therm trim: short vd sweeps at code zero and at each full-scale code, at 0, 27 and 70 C
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

.param up=0 down=0
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
vup up 0 {up * vdd}
vdown down 0 {down * vdd}
xdut vdd 0 vin vref vout up up up up up down down down down down 0 0 0 0 0 0 julep_therm
cadc vout 0 2p
* die temperature as a voltage, so that every plot records where it ran
bcelsius celsius 0 v = temper

.control
save v(vin) v(vref) v(vout) v(celsius)

* code zero
foreach degrees 0 27 70
  option temp=$degrees
  dc vdivider 0.88 0.92 0.01
  let vd = v(vin) - v(vref)
  let vout = v(vout)
  let vref = v(vref)
  let celsius = v(celsius)
  write trim_zero_{$degrees}c.raw vd vout vref celsius
end

* trim_up at full scale
alterparam up = 1
reset
foreach degrees 0 27 70
  option temp=$degrees
  dc vdivider 0.88 0.92 0.01
  let vd = v(vin) - v(vref)
  let vout = v(vout)
  let vref = v(vref)
  let celsius = v(celsius)
  write trim_up_{$degrees}c.raw vd vout vref celsius
end

* trim_dn at full scale
alterparam up = 0
alterparam down = 1
reset
foreach degrees 0 27 70
  option temp=$degrees
  dc vdivider 0.88 0.92 0.01
  let vd = v(vin) - v(vref)
  let vout = v(vout)
  let vref = v(vref)
  let celsius = v(celsius)
  write trim_down_{$degrees}c.raw vd vout vref celsius
end
.endc
.end
