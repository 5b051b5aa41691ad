.subckt jt_feedback a b tap vdd vss gain_trim5 gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0

* RF
* vout (b) to tap0 is 97 units and one tap segment, then 63 tap segments run to the summing
* node (a = tap63). The op-amp holds the selected tap at vref and the current of the whole string
* flows through every segment, so the gain is set by the resistance from that tap to b alone.
* Code zero selects tap32, 97 units and 33 tap segments, 108.0 units in all as before.
xr001 b r001 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 97 units of 100 um
xr002 r001 r002 vss sky130_fd_pr__res_high_po_0p35 l=100
xr003 r002 r003 vss sky130_fd_pr__res_high_po_0p35 l=100
xr004 r003 r004 vss sky130_fd_pr__res_high_po_0p35 l=100
xr005 r004 r005 vss sky130_fd_pr__res_high_po_0p35 l=100
xr006 r005 r006 vss sky130_fd_pr__res_high_po_0p35 l=100
xr007 r006 r007 vss sky130_fd_pr__res_high_po_0p35 l=100
xr008 r007 r008 vss sky130_fd_pr__res_high_po_0p35 l=100
xr009 r008 r009 vss sky130_fd_pr__res_high_po_0p35 l=100
xr010 r009 r010 vss sky130_fd_pr__res_high_po_0p35 l=100
xr011 r010 r011 vss sky130_fd_pr__res_high_po_0p35 l=100
xr012 r011 r012 vss sky130_fd_pr__res_high_po_0p35 l=100
xr013 r012 r013 vss sky130_fd_pr__res_high_po_0p35 l=100
xr014 r013 r014 vss sky130_fd_pr__res_high_po_0p35 l=100
xr015 r014 r015 vss sky130_fd_pr__res_high_po_0p35 l=100
xr016 r015 r016 vss sky130_fd_pr__res_high_po_0p35 l=100
xr017 r016 r017 vss sky130_fd_pr__res_high_po_0p35 l=100
xr018 r017 r018 vss sky130_fd_pr__res_high_po_0p35 l=100
xr019 r018 r019 vss sky130_fd_pr__res_high_po_0p35 l=100
xr020 r019 r020 vss sky130_fd_pr__res_high_po_0p35 l=100
xr021 r020 r021 vss sky130_fd_pr__res_high_po_0p35 l=100
xr022 r021 r022 vss sky130_fd_pr__res_high_po_0p35 l=100
xr023 r022 r023 vss sky130_fd_pr__res_high_po_0p35 l=100
xr024 r023 r024 vss sky130_fd_pr__res_high_po_0p35 l=100
xr025 r024 r025 vss sky130_fd_pr__res_high_po_0p35 l=100
xr026 r025 r026 vss sky130_fd_pr__res_high_po_0p35 l=100
xr027 r026 r027 vss sky130_fd_pr__res_high_po_0p35 l=100
xr028 r027 r028 vss sky130_fd_pr__res_high_po_0p35 l=100
xr029 r028 r029 vss sky130_fd_pr__res_high_po_0p35 l=100
xr030 r029 r030 vss sky130_fd_pr__res_high_po_0p35 l=100
xr031 r030 r031 vss sky130_fd_pr__res_high_po_0p35 l=100
xr032 r031 r032 vss sky130_fd_pr__res_high_po_0p35 l=100
xr033 r032 r033 vss sky130_fd_pr__res_high_po_0p35 l=100
xr034 r033 r034 vss sky130_fd_pr__res_high_po_0p35 l=100
xr035 r034 r035 vss sky130_fd_pr__res_high_po_0p35 l=100
xr036 r035 r036 vss sky130_fd_pr__res_high_po_0p35 l=100
xr037 r036 r037 vss sky130_fd_pr__res_high_po_0p35 l=100
xr038 r037 r038 vss sky130_fd_pr__res_high_po_0p35 l=100
xr039 r038 r039 vss sky130_fd_pr__res_high_po_0p35 l=100
xr040 r039 r040 vss sky130_fd_pr__res_high_po_0p35 l=100
xr041 r040 r041 vss sky130_fd_pr__res_high_po_0p35 l=100
xr042 r041 r042 vss sky130_fd_pr__res_high_po_0p35 l=100
xr043 r042 r043 vss sky130_fd_pr__res_high_po_0p35 l=100
xr044 r043 r044 vss sky130_fd_pr__res_high_po_0p35 l=100
xr045 r044 r045 vss sky130_fd_pr__res_high_po_0p35 l=100
xr046 r045 r046 vss sky130_fd_pr__res_high_po_0p35 l=100
xr047 r046 r047 vss sky130_fd_pr__res_high_po_0p35 l=100
xr048 r047 r048 vss sky130_fd_pr__res_high_po_0p35 l=100
xr049 r048 r049 vss sky130_fd_pr__res_high_po_0p35 l=100
xr050 r049 r050 vss sky130_fd_pr__res_high_po_0p35 l=100
xr051 r050 r051 vss sky130_fd_pr__res_high_po_0p35 l=100
xr052 r051 r052 vss sky130_fd_pr__res_high_po_0p35 l=100
xr053 r052 r053 vss sky130_fd_pr__res_high_po_0p35 l=100
xr054 r053 r054 vss sky130_fd_pr__res_high_po_0p35 l=100
xr055 r054 r055 vss sky130_fd_pr__res_high_po_0p35 l=100
xr056 r055 r056 vss sky130_fd_pr__res_high_po_0p35 l=100
xr057 r056 r057 vss sky130_fd_pr__res_high_po_0p35 l=100
xr058 r057 r058 vss sky130_fd_pr__res_high_po_0p35 l=100
xr059 r058 r059 vss sky130_fd_pr__res_high_po_0p35 l=100
xr060 r059 r060 vss sky130_fd_pr__res_high_po_0p35 l=100
xr061 r060 r061 vss sky130_fd_pr__res_high_po_0p35 l=100
xr062 r061 r062 vss sky130_fd_pr__res_high_po_0p35 l=100
xr063 r062 r063 vss sky130_fd_pr__res_high_po_0p35 l=100
xr064 r063 r064 vss sky130_fd_pr__res_high_po_0p35 l=100
xr065 r064 r065 vss sky130_fd_pr__res_high_po_0p35 l=100
xr066 r065 r066 vss sky130_fd_pr__res_high_po_0p35 l=100
xr067 r066 r067 vss sky130_fd_pr__res_high_po_0p35 l=100
xr068 r067 r068 vss sky130_fd_pr__res_high_po_0p35 l=100
xr069 r068 r069 vss sky130_fd_pr__res_high_po_0p35 l=100
xr070 r069 r070 vss sky130_fd_pr__res_high_po_0p35 l=100
xr071 r070 r071 vss sky130_fd_pr__res_high_po_0p35 l=100
xr072 r071 r072 vss sky130_fd_pr__res_high_po_0p35 l=100
xr073 r072 r073 vss sky130_fd_pr__res_high_po_0p35 l=100
xr074 r073 r074 vss sky130_fd_pr__res_high_po_0p35 l=100
xr075 r074 r075 vss sky130_fd_pr__res_high_po_0p35 l=100
xr076 r075 r076 vss sky130_fd_pr__res_high_po_0p35 l=100
xr077 r076 r077 vss sky130_fd_pr__res_high_po_0p35 l=100
xr078 r077 r078 vss sky130_fd_pr__res_high_po_0p35 l=100
xr079 r078 r079 vss sky130_fd_pr__res_high_po_0p35 l=100
xr080 r079 r080 vss sky130_fd_pr__res_high_po_0p35 l=100
xr081 r080 r081 vss sky130_fd_pr__res_high_po_0p35 l=100
xr082 r081 r082 vss sky130_fd_pr__res_high_po_0p35 l=100
xr083 r082 r083 vss sky130_fd_pr__res_high_po_0p35 l=100
xr084 r083 r084 vss sky130_fd_pr__res_high_po_0p35 l=100
xr085 r084 r085 vss sky130_fd_pr__res_high_po_0p35 l=100
xr086 r085 r086 vss sky130_fd_pr__res_high_po_0p35 l=100
xr087 r086 r087 vss sky130_fd_pr__res_high_po_0p35 l=100
xr088 r087 r088 vss sky130_fd_pr__res_high_po_0p35 l=100
xr089 r088 r089 vss sky130_fd_pr__res_high_po_0p35 l=100
xr090 r089 r090 vss sky130_fd_pr__res_high_po_0p35 l=100
xr091 r090 r091 vss sky130_fd_pr__res_high_po_0p35 l=100
xr092 r091 r092 vss sky130_fd_pr__res_high_po_0p35 l=100
xr093 r092 r093 vss sky130_fd_pr__res_high_po_0p35 l=100
xr094 r093 r094 vss sky130_fd_pr__res_high_po_0p35 l=100
xr095 r094 r095 vss sky130_fd_pr__res_high_po_0p35 l=100
xr096 r095 r096 vss sky130_fd_pr__res_high_po_0p35 l=100
xr097 r096 r097 vss sky130_fd_pr__res_high_po_0p35 l=100

* TAPS
xrt00 r097 tap0 vss sky130_fd_pr__res_high_po_0p35 l=33 $ 33 um, 0.334 units, a gain step of 0.309 % about code zero
xrt01 tap0 tap1 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt02 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt03 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt04 tap3 tap4 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt05 tap4 tap5 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt06 tap5 tap6 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt07 tap6 tap7 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt08 tap7 tap8 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt09 tap8 tap9 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt10 tap9 tap10 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt11 tap10 tap11 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt12 tap11 tap12 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt13 tap12 tap13 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt14 tap13 tap14 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt15 tap14 tap15 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt16 tap15 tap16 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt17 tap16 tap17 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt18 tap17 tap18 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt19 tap18 tap19 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt20 tap19 tap20 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt21 tap20 tap21 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt22 tap21 tap22 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt23 tap22 tap23 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt24 tap23 tap24 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt25 tap24 tap25 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt26 tap25 tap26 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt27 tap26 tap27 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt28 tap27 tap28 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt29 tap28 tap29 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt30 tap29 tap30 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt31 tap30 tap31 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt32 tap31 tap32 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt33 tap32 tap33 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt34 tap33 tap34 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt35 tap34 tap35 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt36 tap35 tap36 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt37 tap36 tap37 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt38 tap37 tap38 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt39 tap38 tap39 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt40 tap39 tap40 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt41 tap40 tap41 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt42 tap41 tap42 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt43 tap42 tap43 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt44 tap43 tap44 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt45 tap44 tap45 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt46 tap45 tap46 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt47 tap46 tap47 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt48 tap47 tap48 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt49 tap48 tap49 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt50 tap49 tap50 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt51 tap50 tap51 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt52 tap51 tap52 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt53 tap52 tap53 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt54 tap53 tap54 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt55 tap54 tap55 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt56 tap55 tap56 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt57 tap56 tap57 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt58 tap57 tap58 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt59 tap58 tap59 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt60 tap59 tap60 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt61 tap60 tap61 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt62 tap61 tap62 vss sky130_fd_pr__res_high_po_0p35 l=33
xrt63 tap62 a vss sky130_fd_pr__res_high_po_0p35 l=33

* CF
* Across the whole string, so the 1 kHz pole does not move with the gain code.
* Top plate (c0) on a and bottom plate (c1) on b, so the bottom plate's substrate
* capacitance loads the op-amp output instead of the summing node.
xc01 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 9 units, 13.2 pF with 118.4 units of Rf, 1.0 kHz
xc02 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc03 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc04 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc05 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc06 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc07 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc08 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc09 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* TAP SELECTION
* A binary tree of single switches, one level a pin. At each pair the nFET passes the upper
* input with its pin high and the pFET the lower one with its pin low, so no inverter is needed.
* The pins count in two's complement: gain_trim5 is inverted by swapping its pair, and all pins
* low select tap32. The switches carry only the op-amp's input current, so their resistance
* (under 21 kOhm each at ss, 0 C, 1.62 V) enters neither the gain nor the INL.
* The pFETs' wells sit on the summing node (a), not on vdd. Every switch terminal is within
* about 50 mV of it, and wells on vdd coupled the supply ripple into the taps (31 dB of supply
* rejection at 1 kHz against 37 dB now).
* level 0, gain_trim0
xn0_0 sel1_0 gain_trim0 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 21 kOhm at 0.9 V, ss, 0 C, 1.62 V
xp0_0 sel1_0 gain_trim0 tap0 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 5 kOhm there
xn0_1 sel1_1 gain_trim0 tap3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_1 sel1_1 gain_trim0 tap2 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_2 sel1_2 gain_trim0 tap5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_2 sel1_2 gain_trim0 tap4 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_3 sel1_3 gain_trim0 tap7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_3 sel1_3 gain_trim0 tap6 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_4 sel1_4 gain_trim0 tap9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_4 sel1_4 gain_trim0 tap8 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_5 sel1_5 gain_trim0 tap11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_5 sel1_5 gain_trim0 tap10 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_6 sel1_6 gain_trim0 tap13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_6 sel1_6 gain_trim0 tap12 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_7 sel1_7 gain_trim0 tap15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_7 sel1_7 gain_trim0 tap14 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_8 sel1_8 gain_trim0 tap17 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_8 sel1_8 gain_trim0 tap16 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_9 sel1_9 gain_trim0 tap19 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_9 sel1_9 gain_trim0 tap18 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_10 sel1_10 gain_trim0 tap21 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_10 sel1_10 gain_trim0 tap20 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_11 sel1_11 gain_trim0 tap23 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_11 sel1_11 gain_trim0 tap22 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_12 sel1_12 gain_trim0 tap25 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_12 sel1_12 gain_trim0 tap24 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_13 sel1_13 gain_trim0 tap27 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_13 sel1_13 gain_trim0 tap26 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_14 sel1_14 gain_trim0 tap29 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_14 sel1_14 gain_trim0 tap28 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_15 sel1_15 gain_trim0 tap31 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_15 sel1_15 gain_trim0 tap30 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_16 sel1_16 gain_trim0 tap33 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_16 sel1_16 gain_trim0 tap32 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_17 sel1_17 gain_trim0 tap35 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_17 sel1_17 gain_trim0 tap34 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_18 sel1_18 gain_trim0 tap37 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_18 sel1_18 gain_trim0 tap36 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_19 sel1_19 gain_trim0 tap39 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_19 sel1_19 gain_trim0 tap38 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_20 sel1_20 gain_trim0 tap41 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_20 sel1_20 gain_trim0 tap40 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_21 sel1_21 gain_trim0 tap43 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_21 sel1_21 gain_trim0 tap42 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_22 sel1_22 gain_trim0 tap45 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_22 sel1_22 gain_trim0 tap44 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_23 sel1_23 gain_trim0 tap47 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_23 sel1_23 gain_trim0 tap46 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_24 sel1_24 gain_trim0 tap49 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_24 sel1_24 gain_trim0 tap48 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_25 sel1_25 gain_trim0 tap51 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_25 sel1_25 gain_trim0 tap50 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_26 sel1_26 gain_trim0 tap53 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_26 sel1_26 gain_trim0 tap52 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_27 sel1_27 gain_trim0 tap55 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_27 sel1_27 gain_trim0 tap54 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_28 sel1_28 gain_trim0 tap57 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_28 sel1_28 gain_trim0 tap56 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_29 sel1_29 gain_trim0 tap59 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_29 sel1_29 gain_trim0 tap58 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_30 sel1_30 gain_trim0 tap61 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_30 sel1_30 gain_trim0 tap60 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_31 sel1_31 gain_trim0 a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0_31 sel1_31 gain_trim0 tap62 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 1, gain_trim1
xn1_0 sel2_0 gain_trim1 sel1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_0 sel2_0 gain_trim1 sel1_0 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_1 sel2_1 gain_trim1 sel1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_1 sel2_1 gain_trim1 sel1_2 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_2 sel2_2 gain_trim1 sel1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_2 sel2_2 gain_trim1 sel1_4 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_3 sel2_3 gain_trim1 sel1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_3 sel2_3 gain_trim1 sel1_6 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_4 sel2_4 gain_trim1 sel1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_4 sel2_4 gain_trim1 sel1_8 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_5 sel2_5 gain_trim1 sel1_11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_5 sel2_5 gain_trim1 sel1_10 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_6 sel2_6 gain_trim1 sel1_13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_6 sel2_6 gain_trim1 sel1_12 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_7 sel2_7 gain_trim1 sel1_15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_7 sel2_7 gain_trim1 sel1_14 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_8 sel2_8 gain_trim1 sel1_17 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_8 sel2_8 gain_trim1 sel1_16 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_9 sel2_9 gain_trim1 sel1_19 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_9 sel2_9 gain_trim1 sel1_18 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_10 sel2_10 gain_trim1 sel1_21 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_10 sel2_10 gain_trim1 sel1_20 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_11 sel2_11 gain_trim1 sel1_23 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_11 sel2_11 gain_trim1 sel1_22 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_12 sel2_12 gain_trim1 sel1_25 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_12 sel2_12 gain_trim1 sel1_24 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_13 sel2_13 gain_trim1 sel1_27 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_13 sel2_13 gain_trim1 sel1_26 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_14 sel2_14 gain_trim1 sel1_29 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_14 sel2_14 gain_trim1 sel1_28 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_15 sel2_15 gain_trim1 sel1_31 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_15 sel2_15 gain_trim1 sel1_30 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 2, gain_trim2
xn2_0 sel3_0 gain_trim2 sel2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_0 sel3_0 gain_trim2 sel2_0 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_1 sel3_1 gain_trim2 sel2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_1 sel3_1 gain_trim2 sel2_2 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_2 sel3_2 gain_trim2 sel2_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_2 sel3_2 gain_trim2 sel2_4 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_3 sel3_3 gain_trim2 sel2_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_3 sel3_3 gain_trim2 sel2_6 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_4 sel3_4 gain_trim2 sel2_9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_4 sel3_4 gain_trim2 sel2_8 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_5 sel3_5 gain_trim2 sel2_11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_5 sel3_5 gain_trim2 sel2_10 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_6 sel3_6 gain_trim2 sel2_13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_6 sel3_6 gain_trim2 sel2_12 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_7 sel3_7 gain_trim2 sel2_15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_7 sel3_7 gain_trim2 sel2_14 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 3, gain_trim3
xn3_0 sel4_0 gain_trim3 sel3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_0 sel4_0 gain_trim3 sel3_0 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_1 sel4_1 gain_trim3 sel3_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_1 sel4_1 gain_trim3 sel3_2 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_2 sel4_2 gain_trim3 sel3_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_2 sel4_2 gain_trim3 sel3_4 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_3 sel4_3 gain_trim3 sel3_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_3 sel4_3 gain_trim3 sel3_6 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 4, gain_trim4
xn4_0 sel5_0 gain_trim4 sel4_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_0 sel5_0 gain_trim4 sel4_0 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4_1 sel5_1 gain_trim4 sel4_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4_1 sel5_1 gain_trim4 sel4_2 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 5, gain_trim5
xn5_0 tap gain_trim5 sel5_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap0 to tap31 with the pin high
xp5_0 tap gain_trim5 sel5_1 a sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap32 to tap63 with the pin low

* WIRING
cwire_a a vss 5f $ estimated wire load
cwire_b b vss 5f $ estimated wire load
cwire_tap tap vss 5f $ estimated wire load

.ends
