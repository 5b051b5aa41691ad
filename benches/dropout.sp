* julep-therm supply dropout: bias current after the supply falls to 0 V in 10 us, stays there for dip, and returns on a 100 us ramp
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

* Gear keeps the trapezoidal ringing of the bias current out of the settling time.
.option method=gear

* time at 0 V; the row runs it at 0.1, 0.3, 1 and 3 ms
.param dip=1m
.param dip_s={dip}
.param t_fall=0.5m t_low={t_fall + 10u} t_rise={t_low + dip_s} t_back={t_rise + 100u}
.csparam t_back_c={t_back}

vsupply vdd 0 pwl(0 {vdd} {t_fall} {vdd} {t_low} 0 {t_rise} 0 {t_back} {vdd})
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
save v(vdd) i(v.xdut.vsense_ib) i(vsegment)
* 3 ms after the supply is back: the row's 1 ms and the settling windows after it. Steps of at
* most 20 us: at ff_hot, 2 and 10 us steps slowed to about 15 ns after some 2 ms at 0 V, when a
* node of the trim block crossed 0 V, and runs had not ended after 4 to 12 minutes (start-up before
* its live device). Gear still shortens the steps on every edge. 20 us steps read t90 later than
* 2 us steps in the two runs compared (doc/failures/bias-dropout-no-restart.md, Simulation).
let t_stop = t_back_c + 3m
tran 20u $&t_stop
let ibias = i(v.xdut.vsense_ib)
let rseg = -1 / i(vsegment)
let supply = v(vdd)
write dropout.raw ibias rseg supply
.endc
.end
