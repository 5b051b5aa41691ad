* julep-therm startup: bias current into the OTA from the start of a 100 us supply ramp
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

* Gear keeps the trapezoidal ringing of the bias current out of the settling time.
.option method=gear

vsupply vdd 0 pwl(0 0 100u {vdd})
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
save i(v.xdut.vsense_ib) i(vsegment)
tran 2u 5m
let ibias = i(v.xdut.vsense_ib)
let rseg = -1 / i(vsegment)
write startup.raw ibias rseg
.endc
.end
