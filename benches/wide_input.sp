* julep-therm wide_input: DC sweep of the divider from vss to vdd through its Thevenin resistance
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

* Newton iterations a sweep point may take before ngspice starts that point again with gmin
* stepping and, failing that, the power-up transient. On an earlier start-up 500 cut the sweep at
* ss_cold from 27 to 11.6 minutes (doc/failures/bias-dropout-no-restart.md, DC points); on these
* cells it took 9.7 minutes in the CI run of 5a61d7a, and the default 50 was not run on them.
.option itl2=500

.control
save v(vin) v(vout) v(xdut.xrange.flag)
let top = @vsupply[dc]
let half = top / 2
* 18 mV steps, under the 20 mV that the post script takes and landing on vdd at every corner.
* Outside the span most points find no Newton path from the last one and fall back to gmin stepping
* or a power-up transient; the iteration limit above keeps the transients out.
dc vdivider 0 $&top 0.018
let vin = v(vin)
let vout = v(vout)
write wide_input.raw vin vout

* The sweep rises, so the flag's last fall is where the tripped guard lets go, the top of its hysteresis.
meas dc guard_release_v find v(vin) when v(xdut.xrange.flag) = $&half fall = last
.endc
.end
