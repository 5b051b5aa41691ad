* julep-therm operating point: every node of the channel at vd = 0, for the DC guesses in nodeset.sp
.include ../cells/julep_therm.spice
.include sensor.sp

* The last guesses seed the operating point. Without them ngspice found a second state at ss_cold,
* with the op-amp's output near vss, and fitted guesses from it slowed every DC point tenfold.
.include nodeset.sp

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save all
op
write operating_point.raw
.endc
.end
