* julep-therm gain trim: vout at vin = 0.70 and 1.10 V at code zero, each gain pin alone, and both end codes
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 gain5 gain4 gain3 gain2 gain1 gain0 julep_therm
cadc vout 0 2p
* die temperature as a voltage, so that every plot records where it ran
bcelsius celsius 0 v = temper

.control
save v(vin) v(vref) v(vout) v(celsius)
let top = @vsupply[dc]
set appendwrite

* The pins count in two's complement, so the switch tree's index is the code plus 32 with its top
* bit inverted. Each pin alone shows that it reaches its own level of the tree.
foreach code 0 1 2 4 8 16 -32 31
  let index = $code + 32
  let level = top * (floor(index) - 2 * floor(index / 2))
  alter vgain0 dc = $&level
  let level = top * (floor(index / 2) - 2 * floor(index / 4))
  alter vgain1 dc = $&level
  let level = top * (floor(index / 4) - 2 * floor(index / 8))
  alter vgain2 dc = $&level
  let level = top * (floor(index / 8) - 2 * floor(index / 16))
  alter vgain3 dc = $&level
  let level = top * (floor(index / 16) - 2 * floor(index / 32))
  alter vgain4 dc = $&level
  let level = top * (1 - floor(index / 32) + 2 * floor(index / 64))
  alter vgain5 dc = $&level
  dc vdivider 0.70 1.10 0.40
  let vd = v(vin) - v(vref)
  let vout = v(vout)
  let celsius = v(celsius)
  let code = $code + 0 * vd
  write gain_trim.raw vd vout code celsius
end
.endc
.end
