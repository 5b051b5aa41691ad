* julep-therm ac: small-signal response from the divider source to vout with the ADC load, at gain codes 0, +31 and -32
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 1
xsource source vin jt_ntc_thevenin
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 gain5 gain4 gain3 gain2 gain1 gain0 julep_therm
cadc vout 0 2p

.control
save v(vout)
let top = @vsupply[dc]

* code zero, written for the datasheet's plot
ac dec 40 1 100k
write ac.raw v(vout)
let magnitude = vdb(vout)
meas ac passband find magnitude at = 10
let corner = passband - 3
meas ac bw when magnitude = corner fall = 1
let bw_khz = bw / 1000
echo "bw_khz = $&bw_khz"
echo "passband_db = $&passband"

* the end codes, whose taps leave up to 63 segments between Cf's node and the op-amp input
foreach code 31 -32
  let level = top * ($code lt 0)
  alter vgain5 dc = $&level
  let level = top * ($code gt 0)
  alter vgain4 dc = $&level
  alter vgain3 dc = $&level
  alter vgain2 dc = $&level
  alter vgain1 dc = $&level
  alter vgain0 dc = $&level
  ac dec 40 1 100k
  let magnitude = vdb(vout)
  meas ac passband find magnitude at = 10
  let corner = passband - 3
  meas ac bw when magnitude = corner fall = 1
  let bw_khz = bw / 1000
  if $code lt 0
    echo "bw_down32_khz = $&bw_khz"
  else
    echo "bw_up31_khz = $&bw_khz"
  end
end
.endc
.end
