* julep-therm loop: op-amp loop gain broken at its output with the real loads, at vd = -250, 0, +250 mV
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

.param level=0.9
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {level}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 jt_channel_probed
cadc vout 0 2p

.control
set appendwrite
save v(xdut.amp_out) v(xdut.break) i(v.xdut.vloop_v) i(v.xdut.vloop_a)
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
.endc
.end
