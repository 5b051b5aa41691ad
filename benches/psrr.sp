* julep-therm psrr: supply rejection from vdd to vout against the signal gain from the divider
.include ../cells/julep_therm.spice
.include sensor.sp
.include nodeset.sp

vsupply vdd 0 dc {vdd} ac 1
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 dc {vcm} ac 0
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

.control
save v(vout)

* supply to vout
ac dec 40 1 10meg
let supply = v(vout)

* divider to vout, same operating point
alter vsupply acmag = 0
alter vdivider acmag = 1
ac dec 40 1 10meg
let signal = v(vout)
let supply = ac1.supply
let supply_db = db(supply)
let signal_db = db(signal)
let psrr_db = signal_db - supply_db
write psrr.raw supply signal

meas ac supply_dc_db find supply_db at = 1
meas ac supply_1k_db find supply_db at = 1k
meas ac supply_1m_db find supply_db at = 1meg
meas ac supply_peak_db max supply_db
meas ac signal_dc_db find signal_db at = 1
meas ac psrr_dc_db find psrr_db at = 1
meas ac psrr_1k_db find psrr_db at = 1k
meas ac psrr_1m_db find psrr_db at = 1meg
.endc
.end
