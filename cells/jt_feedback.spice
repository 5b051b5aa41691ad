.subckt jt_feedback a b vss

* RF
xr001 a r001 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 108 units, 10.85 Mohm: Rf/Rb = 108/39 for unity gain with the cascoded OTA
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
xr098 r097 r098 vss sky130_fd_pr__res_high_po_0p35 l=100
xr099 r098 r099 vss sky130_fd_pr__res_high_po_0p35 l=100
xr100 r099 r100 vss sky130_fd_pr__res_high_po_0p35 l=100
xr101 r100 r101 vss sky130_fd_pr__res_high_po_0p35 l=100
xr102 r101 r102 vss sky130_fd_pr__res_high_po_0p35 l=100
xr103 r102 r103 vss sky130_fd_pr__res_high_po_0p35 l=100
xr104 r103 r104 vss sky130_fd_pr__res_high_po_0p35 l=100
xr105 r104 r105 vss sky130_fd_pr__res_high_po_0p35 l=100
xr106 r105 r106 vss sky130_fd_pr__res_high_po_0p35 l=100
xr107 r106 r107 vss sky130_fd_pr__res_high_po_0p35 l=100
xr108 r107 b vss sky130_fd_pr__res_high_po_0p35 l=100

* CF
* Top plate (c0) on a and bottom plate (c1) on b, so the bottom plate's substrate
* capacitance loads the op-amp output instead of the summing node.
xc01 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 10 units, 14.7 pF, 1.0 kHz pole
xc02 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc03 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc04 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc05 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc06 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc07 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc08 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc09 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc10 a b sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* WIRING
cwire_a a vss 5f $ estimated wire load
cwire_b b vss 5f $ estimated wire load

.ends
