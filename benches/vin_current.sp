* julep-therm vin pin current: DC sweep of vin from a stiff source over and below the span
.include ../cells/julep_therm.spice
.include nodeset.sp

* A leakage is the figure, so gmin stays far below the junctions' own currents.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vinput vin 0 {vcm}
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vin) i(vinput)
dc vinput 0 1.2 0.05
let vin = v(vin)
let iin = -i(vinput)
write vin_current.raw vin iin
.endc
.end
