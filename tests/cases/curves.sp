* Known transfer curves for the extractor tests; writes the raw files beside this deck
* Run from tests/cases with "ngspice -b curves.sp". The raw files it writes are committed.
* Cubes are written as products because ngspice takes a negative base of ** by its magnitude.
vsweep vd 0 0
blinear linear 0 v = 0.9 + v(vd)
bcubic cubic 0 v = 0.9 + v(vd) + 0.4 * v(vd) * v(vd) * v(vd)
bdoubled doubled 0 v = 0.9 + 2 * v(vd) + 0.8 * v(vd) * v(vd) * v(vd)
boffset offset 0 v = 0.9 + 1.02 * (v(vd) - 0.0123)
rlinear linear 0 1meg
rcubic cubic 0 1meg
rdoubled doubled 0 1meg
roffset offset 0 1meg

.control
dc vsweep -0.25 0.25 0.005
let vout = v(cubic)
let vd = v(vd)
write cubic.raw vd vout
let vout = v(doubled)
write doubled.raw vd vout
let vout = v(offset)
let vref = 0.9 * unitvec(length(vd))
write offset.raw vd vout vref

dc vsweep 0.25 -0.25 -0.005
let vout = v(cubic)
let vd = v(vd)
write reversed.raw vd vout

set filetype = ascii
dc vsweep -0.25 0.25 0.005
let vout = v(cubic)
let vd = v(vd)
write cubic_ascii.raw vd vout
.endc
.end
