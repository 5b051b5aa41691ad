* julep_therm channel top
.include jt_bias.spice
.include jt_ota.spice
.include jt_trim.spice
.include jt_opamp.spice
.include jt_feedback.spice
.include jt_range.spice

.subckt julep_therm vdd vss vin vref vout
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ gain_trim5 gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
xbias vdd vss ib_ota ib_amp ib_trim ib_range jt_bias
xota vdd vss vref vin ib_ota sum jt_ota
xtrim vdd vss ib_trim trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 sum jt_trim
xamp vdd vss vref tap ib_amp vout amp_enable vdd jt_opamp
xfeedback sum vout tap vdd vss
+ gain_trim5 gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0 jt_feedback
xrange vdd vss vin vref ib_range amp_enable jt_range
.ends
