.subckt jt_bias vdd vss ib_ota ib_amp ib_trim ib_range

* PMOS MIRROR
* Each side is three long devices in series. This keeps the pair in moderate
* inversion, where the copy is less sensitive to its drain voltage, and the gate
* area holds gate_p near vdd while the supply ramps.
xmirror_ref0 ref_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 0.1 per side
xmirror_ref1 ref_mid2 gate_p ref_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_ref2 gate_p gate_p ref_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_copy0 copy_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 0.1 per side
xmirror_copy1 copy_mid2 gate_p copy_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_copy2 drain_unit gate_p copy_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS PAIR
* Every core, output and sense nFET is the same lvt W=40 L=4 device, and the
* core and output legs use two in series. The stack halves the drain sensitivity
* of the copies, and W/L 5 keeps the unit in weak inversion so that the current
* stays close to UT ln(K)/Rb.
xunit_top drain_unit gate_n unit_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; W/L 5 per stack
xunit_bottom unit_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide0_top gate_p gate_n wide0_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; K = 8 stacks
xwide0_bottom wide0_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide1_top gate_p gate_n wide1_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide1_bottom wide1_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide2_top gate_p gate_n wide2_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide2_bottom wide2_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide3_top gate_p gate_n wide3_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide3_bottom wide3_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide4_top gate_p gate_n wide4_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide4_bottom wide4_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide5_top gate_p gate_n wide5_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide5_bottom wide5_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide6_top gate_p gate_n wide6_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide6_bottom wide6_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide7_top gate_p gate_n wide7_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide7_bottom wide7_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* DRAIN LEVEL SHIFT
* The unit is closed as a diode through a follower, which holds its drain at
* 0.65 to 0.9 V instead of at gate_n, close to gate_p and to the
* output pins. The lvt drain conductance then skews neither K nor the copies.
xfollower vdd drain_unit gate_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; normal Vt, about 0.5 V shift
xfollower_load gate_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks about Iref/12

* RB
xrb1 source_r rb1 vss sky130_fd_pr__res_high_po_0p35 l=100 ; 39 segments, about 3.92 MOhm
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb20 rb19 rb20 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb21 rb20 rb21 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb22 rb21 rb22 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb23 rb22 rb23 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb24 rb23 rb24 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb25 rb24 rb25 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb26 rb25 rb26 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb27 rb26 rb27 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb28 rb27 rb28 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb29 rb28 rb29 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb30 rb29 rb30 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb31 rb30 rb31 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb32 rb31 rb32 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb33 rb32 rb33 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb34 rb33 rb34 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb35 rb34 rb35 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb36 rb35 rb36 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb37 rb36 rb37 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb38 rb37 rb38 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb39 rb38 vss vss sky130_fd_pr__res_high_po_0p35 l=100

* OUTPUTS
xout_ota_top ib_ota gate_n out_ota_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; same stack as the unit
xout_ota_bottom out_ota_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_amp_top ib_amp gate_n out_amp_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_amp_bottom out_amp_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_trim_top ib_trim gate_n out_trim_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_trim_bottom out_trim_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_range_top ib_range gate_n out_range_mid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; half-width stack, half a leg
xout_range_bottom out_range_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* A dead core holds gate_p near vdd and gate_n near vss, which turns the detector on. It lifts
* start, and the injector passes current from gate_p into gate_n until the sense device pulls
* start back to vss. Running, the detector sees gate_p - gate_n (0.23 to 0.80 V) with its source
* about 1 V below its well, so it stays off and the group draws only picoamperes.
* The injector ends on gate_n, not on vss, so its kick fades as the two gates meet. Pulling
* gate_p to vss overshot the bias 30 to 90 times and made the op-amp loop ring.
xdetect start gate_n gate_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; hvt, 9 pA at ff_hot 1.98 V
xsense start gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; short, ends the kick early
xinjector gate_p start injector_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two long devices, normal Vt
xinjector_bottom injector_mid start gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwire_gate_n gate_n vss 2f ; estimated wire load
cwire_gate_p gate_p vss 2f ; estimated wire load
cwire_drain_unit drain_unit vss 2f ; estimated wire load
cwire_source_r source_r vss 2f ; estimated wire load
cwire_start start vss 2f ; estimated wire load
.ends
