* Slow supply ramp, shared by the ramp decks, which set the ramp time
.include ../cells/julep_therm.spice
.include channel_probed.sp
.include sensor.sp

* Below about 0.3 V of supply at ff_hot the kit's devices drove the step to under 1 ps, and the
* first 0.2 ms of a 1 ms ramp took 4 minutes. The looser voltage and current tolerances cut that
* about 2.5 times and moved the ramp figures at ff_hot by at most 0.05 ms.
.option method=gear vntol=1e-5 abstol=1e-11

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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

.csparam ramp={ramp}

.control
let tstep = ramp / 500
let tstop = ramp + 2m
save i(v.xdut.vsense_ib) i(vsegment) v(vout) v(vdd)
tran $&tstep $&tstop
let ibias = i(v.xdut.vsense_ib)
let rseg = -1 / i(vsegment)
let supply = v(vdd)
write startup_ramp.raw ibias rseg vout supply
.endc
