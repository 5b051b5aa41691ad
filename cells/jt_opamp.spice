.subckt jt_opamp vdd vss inp inn ib out enable ready

* BIAS
* Current ratios are set by repeating unit devices. Scaling W at these narrow widths
* misses the ratio by up to 2x, because the threshold voltage depends on W.
xbias_p1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units take ib, long L
xbias_p2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_copy bias_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 3.45 nA
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nfet unit

* INPUT STAGE
xtail1 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 units, 10.4 nA
xtail2 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail3 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p first inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, gm/Id 28
xin_n mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_n mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates, mirror pole near 0.5 MHz
xload_p first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* The driver is wide because narrow pfets in this kit reach a gm/Id of only 17 in weak
* inversion. At W = 30 um it is 23, which sets the second pole at low drive current.
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

xsink01 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 units, 76 nA
xsink02 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink03 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink04 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink05 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink06 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink07 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink08 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink09 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink10 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink11 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink12 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink13 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink14 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink15 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink16 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink17 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink18 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink19 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink20 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PARK
* With enable low six bias units pull the driver's gate up, and the sinks take the output to
* vss. The pull-up is a current, not a switch to vdd, because a fast edge on first couples
* through Cc and lifted vout above vdd. 21 nA outruns the 10 nA tail and stays under the sink.
xpark_source1 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source2 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source3 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source4 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source5 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source6 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_switch first enable park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD
* While ready is low the bias may be dead, so nothing above can park the output. The switch holds
* the driver off and the pull-down takes vout to vss with no bias at all.
xhold_inv_p not_ready ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_inv_n not_ready ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_first first ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_out out not_ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
xrz01 first zero_1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 2.2 Mohm, zero near the second pole
xrz02 zero_1 zero_2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz03 zero_2 zero_3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz04 zero_3 zero_4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz05 zero_4 zero_5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz06 zero_5 zero_6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz07 zero_6 zero_7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz08 zero_7 zero_8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz09 zero_8 zero_9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz10 zero_9 zero_10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz11 zero_10 zero_11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz12 zero_11 zero_12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz13 zero_12 zero_13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz14 zero_13 zero_14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz15 zero_14 zero_15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz16 zero_15 zero_16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz17 zero_16 zero_17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz18 zero_17 zero_18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz19 zero_18 zero_19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz20 zero_19 zero_20 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz21 zero_20 zero_21 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz22 zero_21 zero vss sky130_fd_pr__res_high_po_0p35 l=100
* Cc is 1.2 pF rather than 0.77 pF. Up to 63 tap segments of Rf (2.1 MOhm) lie between Cf's node
* and the inverting input, and with the OTA's output capacitance they add a pole near 80 kHz, which
* took the phase margin to 48 degrees at tt with gain code -32.
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, bottom plate on out

* WIRING
cwire_first first vss 3f $ estimated wire load
cwire_mirror mirror vss 3f $ estimated wire load

.ends
