.subckt jt_opamp vdd vss inp inn ib out enable ready

* BIAS
* Current ratios are set by repeating unit devices. Scaling W at these narrow widths
* misses the ratio by up to 2x, because the threshold voltage depends on W.
xbias_p1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units take ib, long L
xbias_p2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT STAGE
* pFET inputs, so that the first stage's output sits on an nFET mirror and drives an nFET
* output stage. The pair is lvt with its well on the tail: at ss_cold and 1.62 V the tail
* then sits at 1.28 V, which leaves its source 0.34 V of headroom.
xtail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 units, 10.2 nA
xtail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_n mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_n mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p first mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* The driver is an nFET from vss. Above the loop's crossover Cc ties its gate to out, so it
* acts as a diode from out to vss, and the supply reaches out only through the pFET sources,
* whose gates sit on ib and follow vdd. A pFET driver there was a diode from vdd to out and
* passed 50 kHz ripple almost whole.
xdrive1 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 units, 68 nA
xdrive2 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive3 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive4 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive5 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive6 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive7 out first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsource01 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units, class-A pull-up
xsource02 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource03 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource04 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource05 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource06 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource07 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource08 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource09 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource10 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource11 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource12 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource13 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource14 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource15 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource16 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource17 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource18 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource19 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource20 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ADC's sampling capacitor takes its charge from this reservoir first, so out and the
* summing node move a third as far. A kick of 0.7 V on the summing node left Cf 1 to 2 mV
* wrong, which took the string's 160 us to decay.
xreservoir1 out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 3 units, 4.4 pF
xreservoir2 out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xreservoir3 out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* PULL-UP BOOST
* A driver unit copies the driver current against one bias unit. In normal operation the
* copy carries about 2.9 units, sense stays low and the boost is off and draws nothing.
* When a kick pulls out down and the driver current falls below a third of its value,
* sense rises and the switch passes the limiter's 0.3 to 0.5 uA into out. The boost is
* a switch and not a capacitive coupling of first onto the sources' gates, because any
* share of first on a pull-up gate would bring the supply back to out through that device.
xreplica sense first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver unit
xreference sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xinvert_p boost_gate sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert_n boost_gate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboost_switch out boost_gate limit vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit01 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 short units, not a ratio
xlimit02 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit03 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit04 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit05 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit06 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit07 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit08 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit09 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimit10 limit ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PARK
* With enable low six bias units pull first up, the driver turns fully on and takes out to
* vss. The pull-up is a current, not a switch to vdd, so that first rises slowly and its
* edge does not couple through Cc into out. 21 nA outruns the 10 nA tail.
xpark_source1 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source2 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source3 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source4 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source5 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_source6 park ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_switch first enable park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD
* While ready is low there is no bias. ib is tied to vdd, which turns every unit off, and
* a switch holds out at vss. Neither needs a bias, and with ready high both are off at zero
* gate drive. Pulling first to vdd instead turns the driver on too, but the inp device then
* conducts backwards from first into the tail, and the hold drew 2.5 uA.
xhold_bias ib ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_invert_p hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, no static current
xhold_invert_n hold ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_out out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPENSATION
* Cc is 1.2 pF. Up to 63 tap segments of Rf (2.1 MOhm) lie between Cf's node and the
* inverting input, and with the OTA's output capacitance they add a pole near 80 kHz.
xrz01 first zero_1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 28 segments, 2.8 MOhm, zero near the second pole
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
xrz22 zero_21 zero_22 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz23 zero_22 zero_23 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz24 zero_23 zero_24 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz25 zero_24 zero_25 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz26 zero_25 zero_26 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz27 zero_26 zero_27 vss sky130_fd_pr__res_high_po_0p35 l=100
xrz28 zero_27 zero vss sky130_fd_pr__res_high_po_0p35 l=100
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, bottom plate on out

* WIRING
cwire_first first vss 3f $ estimated wire load
cwire_mirror mirror vss 3f $ estimated wire load
cwire_sense sense vss 2f $ estimated wire load
cwire_boost_gate boost_gate vss 2f $ estimated wire load
cwire_hold hold vss 2f $ estimated wire load

.ends
