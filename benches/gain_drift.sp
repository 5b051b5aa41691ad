* julep-therm gain drift: short transfer sweeps at 0, 27 and 70 C by 1.62, 1.8 and 1.98 V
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
* die temperature as a voltage, so that every plot records where it ran
bcelsius celsius 0 v = temper

.control
save v(vin) v(vref) v(vout) v(vdd) v(celsius)
set appendwrite

* The supply is a parameter rather than a swept source, so that the operating-point guesses follow it.
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  reset
  foreach degrees 0 27 70
    option temp=$degrees
    dc vdivider 0.65 1.15 0.125
    let vd = v(vin) - v(vref)
    let vout = v(vout)
    let celsius = v(celsius)
    let vdd = v(vdd)
    write gain_drift.raw vd vout celsius vdd
  end
end
.endc
.end
