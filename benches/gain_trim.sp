* julep-therm gain trim: vout at vin = 0.70 and 1.10 V at every gain code, then the end codes at the other die temperatures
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
set corner_temperature = $temp
let top = @vsupply[dc]
set appendwrite

* every code at the corner's temperature, -32 to +31 in two's complement
foreach b5 1 0
  foreach b4 0 1
    foreach b3 0 1
      foreach b2 0 1
        foreach b1 0 1
          foreach b0 0 1
            let level = top * $b5
            alter vgain5 dc = $&level
            let level = top * $b4
            alter vgain4 dc = $&level
            let level = top * $b3
            alter vgain3 dc = $&level
            let level = top * $b2
            alter vgain2 dc = $&level
            let level = top * $b1
            alter vgain1 dc = $&level
            let level = top * $b0
            alter vgain0 dc = $&level
            dc vdivider 0.70 1.10 0.40
            let vd = v(vin) - v(vref)
            let vout = v(vout)
            let celsius = v(celsius)
            let code = -32 * $b5 + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0 + 0 * vd
            write gain_trim.raw vd vout code celsius
          end
        end
      end
    end
  end
end

* the end codes and code zero at the two other die temperatures
foreach degrees 0 27 70
  if $degrees ne $corner_temperature
    option temp=$degrees
    foreach code -32 0 31
      let level = top * ($code lt 0)
      alter vgain5 dc = $&level
      let level = top * ($code gt 0)
      alter vgain4 dc = $&level
      alter vgain3 dc = $&level
      alter vgain2 dc = $&level
      alter vgain1 dc = $&level
      alter vgain0 dc = $&level
      dc vdivider 0.70 1.10 0.40
      let vd = v(vin) - v(vref)
      let vout = v(vout)
      let celsius = v(celsius)
      let code = $code + 0 * vd
      write gain_trim_ends.raw vd vout code celsius
    end
  end
end
.endc
.end
