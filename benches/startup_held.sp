* julep-therm held-off start: bias current into the OTA after the core is released at t = 0 with the supply up
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

* Gear keeps the trapezoidal ringing of the bias current out of the settling time.
.option method=gear

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vntc ntc 0 {vntc}
vbattery tbat 0 28.9
xsensor ntc vin 0 tbat jt_ntc_divider
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 jt_channel_probed
cadc vout 0 2p

* Without uic the operating point holds both core gates off, and the transient releases them.
.ic v(xdut.xbias.gate_p)={vdd} v(xdut.xbias.gate_n)=0

* one unit segment of Rb at this corner, for the expected current
xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=100
vsegment segment 0 1

.control
save i(v.xdut.vsense_ib) i(vsegment)
tran 2u 3m
let ibias = i(v.xdut.vsense_ib)
let rseg = -1 / i(vsegment)
write startup_held.raw ibias rseg
.endc
.end
