* Battery NTC divider and its source models

* NTC NETWORK
* Beta-law NTC (R25 10 kOhm, B 3435 K) with 21.5 kOhm across it, then 2.1 kOhm in series from there
* to vin, and 8.25 kOhm from vin to ground. tbat carries the battery temperature in volts (1 V = 1 C).
* 0 C lands at 0.656 V and 60 C at 1.145 V. An open NTC gives 0.466 V and a shorted one 1.435 V,
* both outside the 0.65 to 1.15 V span because the series resistor limits the short and the
* parallel one limits the open. The NTC's conductance is multiplied by v(link, vss), so a bench
* can open (0) or short (1e4) the thermistor without touching the IP.
.subckt jt_ntc_network vntc vin vss tbat link
bntc vntc middle i = v(link, vss) * v(vntc, middle) / (10k * exp(3435 * (1 / (v(tbat) + 273.15) - 1 / 298.15)))
rparallel vntc middle 21.5k
rseries middle vin 2.1k
rbottom vin vss 8.25k
.ends

* DIVIDER
* The network with the NTC connected.
.subckt jt_ntc_divider vntc vin vss tbat
xnetwork vntc vin vss tbat link jt_ntc_network
vlink link vss 1
.ends

* THEVENIN EQUIVALENT
* The divider's output resistance where vin = 0.9 V (28.9 C), with the open-circuit voltage at
* the source pin. It is largest at the cold end of the span (5.27 kOhm at 0.65 V).
.subckt jt_ntc_thevenin source vin
rthevenin source vin 4.125k
.ends
