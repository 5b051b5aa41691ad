* julep-therm hold: the op-amp as a follower loses its bias and ready falls, and out must fall to vss
.include ../cells/jt_opamp.spice

.option method=gear

* The bias leg sinks what jt_bias gives the op-amp until 100 us, then nothing, so the ib
* pin is left open while ready is low.
vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
ibias ib 0 pwl(0 13.8n 100u 13.8n 101u 0)
vready ready 0 pwl(0 {vdd} 100u {vdd} 101u 0)
xdut vdd 0 reference out ib out vdd ready jt_opamp
cload out 0 2p

.control
save v(out) i(vsupply)
tran 100n 300u 0 1u
meas tran running_v avg v(out) from = 80u to = 100u
meas tran held_v max v(out) from = 150u to = 300u
meas tran peak_v max v(out) from = 100u to = 300u
meas tran running_current avg i(vsupply) from = 80u to = 100u
meas tran held_current avg i(vsupply) from = 250u to = 300u
let running_na = -1e9 * running_current
let held_na = -1e9 * held_current
echo "running_na = $&running_na"
echo "held_na = $&held_na"
.endc
.end
