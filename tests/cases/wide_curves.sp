* Known wide-input curves for the wide_input post tests; writes the raw files beside this deck
* Run from tests/cases with "ngspice -b wide_curves.sp". The raw files it writes are committed.
* known: 0.9 + 0.9 d + 0.2 d^2 with d = vin - 0.9, rising over 0 to 1.8 V.
* fold: the same above 0.41 V, and rising again by 1.05 V/V below it.
vsweep vin 0 0
bknown known 0 v = 0.9 + 0.9 * (v(vin) - 0.9) + 0.2 * (v(vin) - 0.9) * (v(vin) - 0.9)
bfold fold 0 v = v(vin) < 0.41 ? 0.50702 + 1.05 * (0.41 - v(vin)) : v(known)
rknown known 0 1meg
rfold fold 0 1meg

.control
set filetype = ascii
dc vsweep 0 1.8 0.005
let vin = v(vin)
let vout = v(known)
write wide_known.raw vin vout
let vout = v(fold)
write wide_fold.raw vin vout

dc vsweep 1.8 0 -0.005
let vin = v(vin)
let vout = v(known)
write wide_reversed.raw vin vout
.endc
.end
