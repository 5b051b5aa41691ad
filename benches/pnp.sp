* julep-therm pnp: vertical PNP of each input device, from the kit's card at the device's emitter-base bias
.include ../cells/julep_therm.spice
.include sensor.sp

* The default gmin would put about 1 pA across each junction, as much as the figure itself.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vreference reference 0 {vcm}
rreference reference vref 1k
vdivider source 0 {vcm}
xsource source vin jt_ntc_thevenin
xdut vdd 0 vin vref vout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 julep_therm
cadc vout 0 2p

* REPLICA PNPS
* Each replica sees its input device's source-to-well bias as VEB and the well-to-substrate bias
* as VCB. The p+ source is the emitter, the n-well the base and the substrate the collector.
* The replicas are the kit's 3.4 um card. tools/block_figures.py scales their current to the
* drawn source junction, which it reads from the extracted jt_ota that this run simulated.
eemitter_a emitter_a 0 xdut.xota.source_a vref 1
ecollector_a collector_a 0 0 vref 1
vsense_a emitter_a emitter_a_in 0
xreplica_a collector_a 0 emitter_a_in sky130_fd_pr__pnp_05v5_W3p40L3p40
eemitter_b emitter_b 0 xdut.xota.source_b vin 1
ecollector_b collector_b 0 0 vin 1
vsense_b emitter_b emitter_b_in 0
xreplica_b collector_b 0 emitter_b_in sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
* vin cannot pass vntc (1.8 V), the divider's rail. With 10 mV steps the replica currents, a few
* fA, came out as +-5 nA from one point to the next at ss_cold. 20 mV steps solve each point cleanly.
save v(vin) v(vref) v(xdut.xota.source_a) v(xdut.xota.source_b) i(vsense_a) i(vsense_b)
dc vdivider 0 1.8 0.02
let vin = v(vin)
let veb_a = v(xdut.xota.source_a) - v(vref)
let veb_b = v(xdut.xota.source_b) - v(vin)
let ie_a = i(vsense_a)
let ie_b = i(vsense_b)
write pnp.raw vin veb_a veb_b ie_a ie_b
.endc
.end
