.subckt jt_bias vdd vss ib_ota ib_amp ib_trim ib_range ready

* PMOS MIRROR
* Each side is three long devices in series. This keeps the pair in moderate
* inversion, where the copy is less sensitive to its drain voltage, and the gate
* area holds gate_p near vdd while the supply ramps.
xmirror_ref0 ref_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 0.1 per side
xmirror_ref1 ref_mid2 gate_p ref_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_ref2 gate_p gate_p ref_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_copy0 copy_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 0.1 per side
xmirror_copy1 copy_mid2 gate_p copy_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_copy2 copy_low gate_p copy_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The copy side ends one VSG above gate_p, so both sides see the same source-drain
* voltage whatever vdd does. Without it the core current rose 1.1 % over 1.62 to 1.98 V.
xcopy_cascode drain_unit gate_p copy_low vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS PAIR
* Every core nFET is an lvt W=40 L=4 device, and the output legs use the same length
* at their own widths. Each core and output leg is two in series under one cascode.
* The unit's cascode is its own diode, and every other cascode shares its gate, so each
* stack's drain sits within 70 mV of unit_low, which is 0.29 to 0.37 V over the corners
* and supplies. W/L 5 keeps the unit in weak inversion so that the current stays close
* to UT ln(K)/Rb.
xunit_top unit_low gate_n unit_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; W/L 5 per stack
xunit_bottom unit_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xunit_cascode drain_unit drain_unit unit_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide0_top wide_low gate_n wide0_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; K = 8 stacks
xwide0_bottom wide0_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide0_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide1_top wide_low gate_n wide1_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide1_bottom wide1_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide1_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide2_top wide_low gate_n wide2_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide2_bottom wide2_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide2_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide3_top wide_low gate_n wide3_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide3_bottom wide3_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide3_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide4_top wide_low gate_n wide4_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide4_bottom wide4_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide4_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide5_top wide_low gate_n wide5_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide5_bottom wide5_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide5_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide6_top wide_low gate_n wide6_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide6_bottom wide6_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide6_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide7_top wide_low gate_n wide7_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide7_bottom wide7_mid gate_n source_r vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwide7_cascode gate_p drain_unit wide_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DRAIN LEVEL SHIFT
* The unit is closed as a diode through a follower, which puts drain_unit one lvt VGS
* (0.36 to 0.46 V) above gate_n. That leaves the cascodes 0.27 to 0.40 V below it and
* the legs room down to the lowest pin, 0.64 V (ib_range at ss_cold and 1.62 V). The
* follower runs at 0.43 to 0.46 Iref.
xfollower vdd drain_unit gate_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, about 0.4 V shift
xfollower_load gate_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; sinks about 0.45 Iref

* COMPENSATION
* The loop through the unit, its cascode and the follower has two close poles, at
* drain_unit and at the stack gates on gate_n, and rang near 20 kHz with 12 to 14
* degrees of margin. The capacitor from unit_low to gate_n works as one across the
* follower, because the cascode diode carries drain_unit's swing to unit_low, but it
* puts no charge on drain_unit. Placed on drain_unit itself, it lifted that node with
* gate_n during the start-up kick, the sense device ended the kick early, and the
* held-off start took 1.6 ms at ss_cold.
xcompensation0 unit_low gate_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 2 units, 2.95 pF, bottom plate on gate_n
xcompensation1 unit_low gate_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27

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

* CTAT
* VEB over Rc, a current that falls about 0.45 %/K. A share of it in the OTA leg holds
* the channel gain over temperature, because gm grows faster than UT/Rb. The PNP's base
* sits on the diode that takes the current, so Rc sees VEB alone, and the pair forces the
* top of Rc to the emitter. VEB has almost no process spread in the kit, unlike a VGS,
* which moved the gain 5 % between ss and ff when it was tried in its place.
xpnp_bias0 pnp_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 7.7 nA into the emitter
xpnp_bias1 pnp_mid2 gate_p pnp_mid1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnp_bias2 ctat_emitter gate_p pnp_mid2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnp vss ctat_base ctat_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xpair_tail pair_tail gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_emitter pair_ref ctat_emitter pair_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_top pair_out ctat_top pair_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_load_ref pair_ref pair_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_load pair_out pair_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive vdd pair_out ctat_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; follower into Rc
xctat_diode0 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 units, 1.4 nA each at tt
xctat_diode1 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode2 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode3 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode4 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode5 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode6 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode7 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode8 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode9 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode10 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode11 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode12 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode13 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode14 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_diode15 ctat_base ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc1 ctat_top rc1 vss sky130_fd_pr__res_high_po_0p35 l=100 ; 260 segments, about 26 MOhm, 21 nA at tt
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc9 rc8 rc9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc10 rc9 rc10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc11 rc10 rc11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc12 rc11 rc12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc13 rc12 rc13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc14 rc13 rc14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc15 rc14 rc15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc16 rc15 rc16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc17 rc16 rc17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc18 rc17 rc18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc19 rc18 rc19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc20 rc19 rc20 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc21 rc20 rc21 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc22 rc21 rc22 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc23 rc22 rc23 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc24 rc23 rc24 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc25 rc24 rc25 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc26 rc25 rc26 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc27 rc26 rc27 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc28 rc27 rc28 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc29 rc28 rc29 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc30 rc29 rc30 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc31 rc30 rc31 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc32 rc31 rc32 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc33 rc32 rc33 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc34 rc33 rc34 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc35 rc34 rc35 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc36 rc35 rc36 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc37 rc36 rc37 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc38 rc37 rc38 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc39 rc38 rc39 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc40 rc39 rc40 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc41 rc40 rc41 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc42 rc41 rc42 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc43 rc42 rc43 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc44 rc43 rc44 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc45 rc44 rc45 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc46 rc45 rc46 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc47 rc46 rc47 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc48 rc47 rc48 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc49 rc48 rc49 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc50 rc49 rc50 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc51 rc50 rc51 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc52 rc51 rc52 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc53 rc52 rc53 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc54 rc53 rc54 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc55 rc54 rc55 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc56 rc55 rc56 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc57 rc56 rc57 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc58 rc57 rc58 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc59 rc58 rc59 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc60 rc59 rc60 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc61 rc60 rc61 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc62 rc61 rc62 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc63 rc62 rc63 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc64 rc63 rc64 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc65 rc64 rc65 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc66 rc65 rc66 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc67 rc66 rc67 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc68 rc67 rc68 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc69 rc68 rc69 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc70 rc69 rc70 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc71 rc70 rc71 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc72 rc71 rc72 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc73 rc72 rc73 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc74 rc73 rc74 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc75 rc74 rc75 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc76 rc75 rc76 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc77 rc76 rc77 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc78 rc77 rc78 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc79 rc78 rc79 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc80 rc79 rc80 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc81 rc80 rc81 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc82 rc81 rc82 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc83 rc82 rc83 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc84 rc83 rc84 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc85 rc84 rc85 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc86 rc85 rc86 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc87 rc86 rc87 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc88 rc87 rc88 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc89 rc88 rc89 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc90 rc89 rc90 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc91 rc90 rc91 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc92 rc91 rc92 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc93 rc92 rc93 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc94 rc93 rc94 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc95 rc94 rc95 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc96 rc95 rc96 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc97 rc96 rc97 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc98 rc97 rc98 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc99 rc98 rc99 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc100 rc99 rc100 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc101 rc100 rc101 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc102 rc101 rc102 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc103 rc102 rc103 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc104 rc103 rc104 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc105 rc104 rc105 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc106 rc105 rc106 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc107 rc106 rc107 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc108 rc107 rc108 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc109 rc108 rc109 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc110 rc109 rc110 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc111 rc110 rc111 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc112 rc111 rc112 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc113 rc112 rc113 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc114 rc113 rc114 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc115 rc114 rc115 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc116 rc115 rc116 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc117 rc116 rc117 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc118 rc117 rc118 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc119 rc118 rc119 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc120 rc119 rc120 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc121 rc120 rc121 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc122 rc121 rc122 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc123 rc122 rc123 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc124 rc123 rc124 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc125 rc124 rc125 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc126 rc125 rc126 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc127 rc126 rc127 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc128 rc127 rc128 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc129 rc128 rc129 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc130 rc129 rc130 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc131 rc130 rc131 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc132 rc131 rc132 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc133 rc132 rc133 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc134 rc133 rc134 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc135 rc134 rc135 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc136 rc135 rc136 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc137 rc136 rc137 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc138 rc137 rc138 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc139 rc138 rc139 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc140 rc139 rc140 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc141 rc140 rc141 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc142 rc141 rc142 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc143 rc142 rc143 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc144 rc143 rc144 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc145 rc144 rc145 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc146 rc145 rc146 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc147 rc146 rc147 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc148 rc147 rc148 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc149 rc148 rc149 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc150 rc149 rc150 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc151 rc150 rc151 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc152 rc151 rc152 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc153 rc152 rc153 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc154 rc153 rc154 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc155 rc154 rc155 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc156 rc155 rc156 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc157 rc156 rc157 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc158 rc157 rc158 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc159 rc158 rc159 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc160 rc159 rc160 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc161 rc160 rc161 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc162 rc161 rc162 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc163 rc162 rc163 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc164 rc163 rc164 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc165 rc164 rc165 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc166 rc165 rc166 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc167 rc166 rc167 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc168 rc167 rc168 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc169 rc168 rc169 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc170 rc169 rc170 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc171 rc170 rc171 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc172 rc171 rc172 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc173 rc172 rc173 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc174 rc173 rc174 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc175 rc174 rc175 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc176 rc175 rc176 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc177 rc176 rc177 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc178 rc177 rc178 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc179 rc178 rc179 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc180 rc179 rc180 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc181 rc180 rc181 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc182 rc181 rc182 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc183 rc182 rc183 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc184 rc183 rc184 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc185 rc184 rc185 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc186 rc185 rc186 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc187 rc186 rc187 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc188 rc187 rc188 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc189 rc188 rc189 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc190 rc189 rc190 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc191 rc190 rc191 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc192 rc191 rc192 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc193 rc192 rc193 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc194 rc193 rc194 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc195 rc194 rc195 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc196 rc195 rc196 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc197 rc196 rc197 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc198 rc197 rc198 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc199 rc198 rc199 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc200 rc199 rc200 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc201 rc200 rc201 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc202 rc201 rc202 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc203 rc202 rc203 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc204 rc203 rc204 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc205 rc204 rc205 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc206 rc205 rc206 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc207 rc206 rc207 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc208 rc207 rc208 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc209 rc208 rc209 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc210 rc209 rc210 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc211 rc210 rc211 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc212 rc211 rc212 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc213 rc212 rc213 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc214 rc213 rc214 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc215 rc214 rc215 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc216 rc215 rc216 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc217 rc216 rc217 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc218 rc217 rc218 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc219 rc218 rc219 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc220 rc219 rc220 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc221 rc220 rc221 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc222 rc221 rc222 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc223 rc222 rc223 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc224 rc223 rc224 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc225 rc224 rc225 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc226 rc225 rc226 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc227 rc226 rc227 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc228 rc227 rc228 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc229 rc228 rc229 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc230 rc229 rc230 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc231 rc230 rc231 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc232 rc231 rc232 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc233 rc232 rc233 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc234 rc233 rc234 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc235 rc234 rc235 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc236 rc235 rc236 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc237 rc236 rc237 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc238 rc237 rc238 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc239 rc238 rc239 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc240 rc239 rc240 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc241 rc240 rc241 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc242 rc241 rc242 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc243 rc242 rc243 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc244 rc243 rc244 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc245 rc244 rc245 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc246 rc245 rc246 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc247 rc246 rc247 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc248 rc247 rc248 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc249 rc248 rc249 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc250 rc249 rc250 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc251 rc250 rc251 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc252 rc251 rc252 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc253 rc252 rc253 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc254 rc253 rc254 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc255 rc254 rc255 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc256 rc255 rc256 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc257 rc256 rc257 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc258 rc257 rc258 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc259 rc258 rc259 vss sky130_fd_pr__res_high_po_0p35 l=100
xrc260 rc259 ctat_base vss sky130_fd_pr__res_high_po_0p35 l=100

* OUTPUTS
* Each leg is a stack under a cascode from drain_unit, so its current no longer follows
* the pin voltage, which the next block's pFET diode ties to vdd. The OTA leg is
* 35/40 of a unit plus one CTAT unit (10 % of the leg at tt), the trim leg 24/40 of a
* unit plus five CTAT units (46 % of the leg at tt), which makes it flat over temperature
* like the gain it is divided by. The CTAT units are repeated, not widened, because a
* narrow lvt nFET does not scale with W (one W = 14 device carried 4.5 units, not 3.5).
xout_ota_top ota_low gate_n out_ota_mid vss sky130_fd_pr__nfet_01v8_lvt w=35 l=4 ad=10.15 as=10.15 pd=70.58 ps=70.58
xout_ota_bottom out_ota_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=4 ad=10.15 as=10.15 pd=70.58 ps=70.58
xctat_ota ota_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one CTAT unit
xout_ota_cascode ib_ota drain_unit ota_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_amp_top amp_low gate_n out_amp_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; same stack as the unit
xout_amp_bottom out_amp_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_amp_cascode ib_amp drain_unit amp_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_trim_top trim_low gate_n out_trim_mid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xout_trim_bottom out_trim_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xctat_trim0 trim_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 units, 5.1 diode units (7.0 nA) at tt
xctat_trim1 trim_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_trim2 trim_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_trim3 trim_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_trim4 trim_low ctat_base vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_trim_cascode ib_trim drain_unit trim_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_range_top range_low gate_n out_range_mid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; half-width stack, half a leg
xout_range_bottom out_range_mid gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_range_cascode ib_range drain_unit range_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* A dead core leaves gate_p near vdd and drain_unit low, which turns the detector on. It lifts
* start until drain_unit rises and the core carries current: the sense device on drain_unit pulls
* start back to vss through a live device, a 1/20 copy of the unit on gate_n (about 0.5 nA of pull
* in a running core). Running, drain_unit sits within 0.45 V of gate_p and the detector passes
* under 0.1 pA. The detector watches drain_unit, not gate_n, because the cascodes take their gate
* from drain_unit. After a brown-out gate_n kept its charge, the unit held drain_unit low, and a
* detector on gate_n saw a live core for up to 2 ms. The live device is there because a supply
* dropout of 0.1 to 3 ms left drain_unit at 0.3 to 0.45 V with the core nearly off, where the
* sense device alone held start at 0.02 V and the kick never fired.
* start can rise no higher than gate_p, which a slow ramp leaves 0.6 to 0.9 V below vdd at
* ss_cold. That was too little for the injector, and on a 100 ms ramp the core crept at 1 nA until
* after the ramp. An inverter with an lvt input trips at about 0.4 V, so the kick that drives the
* injector swings to vdd whatever gate_p does.
* The injector ends on gate_n, not on vss, so its kick fades as the two gates meet. Pulling
* gate_p to vss overshot the bias 30 to 90 times and made the op-amp loop ring. With its gates at
* vdd it is drawn at L = 16 um, which still overshoots about 4 times for some 20 us.
xdetect start drain_unit gate_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, normal Vt
xsense start drain_unit sense_live vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; normal Vt, lets go near 0.5 V
xsense_live sense_live gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/20 copy of the unit
xkick_bar_p start_bar start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
xkick_bar_n start_bar start vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, trips near 0.4 V
xkick_p kick start_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick_n kick start_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinjector gate_p kick injector_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two long devices, normal Vt
xinjector_bottom injector_mid kick gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS READY
* ready holds the op-amp's output at vss until the bias runs. The kick empties the timer, and a
* copy of about 0.28 Iref (3.9 nA at tt) then charges it, so ready rises some 0.2 ms after the
* kick ends and a creeping core gives a late ready. With the timer at vdd the copy carries
* nothing. On a slow ramp the core runs from about 1 V but its mirror has no headroom, and the
* bias reached only 76 % of its current at 1.14 V at ss_cold. The headroom device therefore keeps
* hold high until gate_p is some 0.2 V above vss, against a keeper that ready switches off.
xready_copy0 ready_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 in series
xready_copy1 ready_mid2 gate_p ready_mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_copy2 ready_mid3 gate_p ready_mid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_copy3 ready_mid4 gate_p ready_mid3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_copy4 timer gate_p ready_mid4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_reset timer kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.47 pF, bottom plate on vss
xhold_p hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, the timer crosses slowly
xhold_n hold timer hold_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheadroom hold_low gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkeep0 keep_mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 4 in series, about 0.35 Iref
xkeep1 keep_mid2 gate_p keep_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep2 keep_mid3 gate_p keep_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep3 keep_mid4 gate_p keep_mid3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_switch hold ready keep_mid4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p ready hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_n ready hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwire_gate_n gate_n vss 2f ; estimated wire load
cwire_gate_p gate_p vss 2f ; estimated wire load
cwire_drain_unit drain_unit vss 2f ; estimated wire load
cwire_source_r source_r vss 2f ; estimated wire load
cwire_start start vss 2f ; estimated wire load
cwire_hold hold vss 2f ; estimated wire load
cwire_kick kick vss 2f ; estimated wire load
cwire_ready ready vss 5f ; estimated wire load, runs to the op-amp
cwire_ctat_base ctat_base vss 2f ; estimated wire load
cwire_ctat_top ctat_top vss 2f ; estimated wire load
cwire_pair_out pair_out vss 2f ; estimated wire load
.ends
