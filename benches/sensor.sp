* Battery NTC divider and its source models

* DIVIDER
* Beta-law NTC (R25 10 kOhm, B 3435 K) from vntc to vin with a parallel 7.15 kOhm, and 3.74 kOhm
* to ground. The node tbat carries the battery temperature in volts (1 V = 1 C), so a bench can
* step or sweep it. -20 C gives 0.655 V and 60 C gives 1.152 V. scale multiplies the NTC's
* resistance, for an open (large) or shorted (small) thermistor.
.subckt jt_ntc_divider vntc vin vss tbat scale=1
bntc vntc vin i = v(vntc, vin) / (scale * 10k * exp(3435 * (1 / (v(tbat) + 273.15) - 1 / 298.15)))
rparallel vntc vin 7.15k
rbottom vin vss 3.74k
.ends

* THEVENIN EQUIVALENT
* The divider's output resistance where vin = 0.9 V (31.4 C), with the open-circuit voltage at
* the source pin.
.subckt jt_ntc_thevenin source vin
rthevenin source vin 1.87k
.ends
