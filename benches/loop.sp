* julep-therm loop: op-amp loop gain broken at its output with the real loads, at vd = -250, 0, +250 mV and gain codes 0, +31, -32
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
.param level=0.9 code_low=0 code_high=0
vdivider source 0 {level}
xsource source vin jt_ntc_thevenin
vgain5 gain5 0 {code_low * vdd}
vgain4 gain4 0 {code_high * vdd}
vgain3 gain3 0 {code_high * vdd}
vgain2 gain2 0 {code_high * vdd}
vgain1 gain1 0 {code_high * vdd}
vgain0 gain0 0 {code_high * vdd}
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 gain5 gain4 gain3 gain2 gain1 gain0 jt_channel_probed
cadc vout 0 2p

.control
set appendwrite
save v(xdut.amp_out) v(xdut.break) i(v.xdut.vloop_v) i(v.xdut.vloop_a)

* Code zero, then the two end taps, where up to 63 tap segments lie between Cf's node and the
* op-amp input. Every change is a parameter, because each injection resets the circuit.
foreach code 0 31 -32
  let low = $code lt 0
  let high = $code gt 0
  alterparam code_low = $&low
  alterparam code_high = $&high
  foreach input 0.65 0.9 1.15
    alterparam level = $input

    * series voltage injection
    alterparam loop_series = 1
    alterparam loop_shunt = 0
    reset
    ac dec 20 1 10meg
    let v_driver = v(xdut.amp_out)
    let v_load = v(xdut.break)
    write loop.raw v_driver v_load

    * shunt current injection
    alterparam loop_series = 0
    alterparam loop_shunt = 1
    reset
    ac dec 20 1 10meg
    let i_return = i(v.xdut.vloop_v)
    let i_forward = i(v.xdut.vloop_a)
    write loop.raw i_return i_forward
  end
end
.endc
.end
