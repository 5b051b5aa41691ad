* julep-therm brown-out: bias current and vout after the supply drops to 0 V for 100 us and returns in 1 us
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

* Gear keeps the trapezoidal ringing of the bias current out of the settling time.
.option method=gear

* 1 us fall at 0.5 ms, 100 us at 0 V, 1 us rise from 0.601 ms
vsupply vdd 0 pwl(0 {vdd} 0.5m {vdd} 0.501m 0 0.601m 0 0.602m {vdd})
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
vbattery tbat 0 28.9
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 jt_channel_probed
cadc vout 0 2p

* one unit segment of Rb at this corner, for the expected current
xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=100
vsegment segment 0 1

.control
save v(vdd) v(vout) i(v.xdut.vsense_ib) i(vsegment)
tran 2u 3.5m
let ibias = i(v.xdut.vsense_ib)
let rseg = -1 / i(vsegment)
let supply = v(vdd)
let vout = v(vout)
write brownout.raw ibias rseg supply vout
.endc
.end
