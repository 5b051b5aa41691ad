* Channel with ammeters on the OTA bias and output, and a loop break at the op-amp output
.include ../cells/julep_therm.spice

* The same instances as julep_therm. The zero-volt sources read the bias current into the OTA
* and the OTA output current. vloop_v, vloop_a and iloop are the series and shunt injections of
* the loop bench; they stay at zero everywhere else.
.param loop_series=0 loop_shunt=0
.subckt jt_channel_probed vdd vss vin vref vout
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ gain_trim5 gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
xbias vdd vss ib_ota_bias ib_amp ib_trim ib_range jt_bias
vsense_ib ib_ota ib_ota_bias dc 0
xota vdd vss vref vin ib_ota ota_out jt_ota
vsense_out ota_out sum dc 0
xtrim vdd vss ib_trim trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 sum jt_trim
xamp vdd vss vref tap ib_amp amp_out amp_enable vdd jt_opamp
vloop_v break amp_out dc 0 ac {loop_series}
vloop_a break vout dc 0
iloop vss break dc 0 ac {loop_shunt}
xfeedback sum vout tap vdd vss
+ gain_trim5 gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0 jt_feedback
xrange vdd vss vin vref ib_range amp_enable jt_range
.ends
