* julep-therm OTA gm: the core alone with its output held at vref, bias as UT ln(8) / Rb
.include ../cells/jt_ota.spice

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdelta step reference dc 0
rsource step vin 1.87k
vhold out 0 {vcm}
xdut vdd 0 vref vin ib out jt_ota

* BIAS
* An ideal current of UT ln(8) / Rb, with Rb = 39 unit segments of res_high_po, stands in for jt_bias.
* It leaves out the bias's VEB / Rc share (8 % at tt), so the figure is the OTA's own part of the
* gain, not the channel's. One segment is sensed at the corner with the 1.4 mV it carries in the
* bias core, and the current into ib follows the corner's temperature and resistor corner from it.
vsegment segment 0 dc 1.4m
xsegment segment 0 0 sky130_fd_pr__res_high_po_0p35 l=100
vib ib ib_source dc 0
bbias ib_source 0 i = 8.617333e-5 * (temper + 273.15) * ln(8) * abs(i(vsegment)) / (39 * 1.4m)

.control
save i(vhold) i(vsegment) i(vib) v(vin) v(vref)
dc vdelta -0.01 0.01 0.005
let vd = v(vin) - v(vref)
let gm = -1e9 * (i(vhold)[4] - i(vhold)[0]) / (vd[4] - vd[0])
let ib = 1e9 * i(vib)[2]
* gm times 108 segments, the resistance from the code-zero tap to vout, with UT and the resistor corner cancelled
let gm_rf = 1e-9 * gm * 108 * 1.4m / abs(i(vsegment)[2])
echo "gm_ns = $&gm"
echo "ib_na = $&ib"
echo "gm_rf = $&gm_rf"
.endc
.end
