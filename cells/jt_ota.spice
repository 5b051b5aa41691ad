.subckt jt_ota vdd vss inp inn ib out

* TAIL BIAS
* 13.8 nA in, 124 nA out. Each device is five 10 um fingers at L = 4. In weak inversion the kit's
* pfet_01v8 cards from L = 8 up give about 9 %/V of drain conductance against 1 %/V at L = 4, and the
* tail's source-drain voltage follows vdd and the arm stack, so at L = 20 the gain moved 3 % with supply.
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail7 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail8 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtail9 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* SOURCE DEGENERATION
* W/L 12 keeps about 4 UT across the diode at ff_hot. At W/L 100 it falls to
* 1.6 UT there and the gain rises by 13 %.
xsource_a source_a source_a tail tail sky130_fd_pr__pfet_01v8_lvt w=85 l=7 ad=24.65 as=24.65 pd=170.58 ps=170.58
xsource_b source_b source_b tail tail sky130_fd_pr__pfet_01v8_lvt w=85 l=7 ad=24.65 as=24.65 pd=170.58 ps=170.58

* WELL INPUTS
* W/L 500 per arm, halves placed common-centroid
xwell_a1 gate_a gate_a source_a inp sky130_fd_pr__pfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58
xwell_a2 gate_a gate_a source_a inp sky130_fd_pr__pfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58
xwell_b1 gate_b gate_b source_b inn sky130_fd_pr__pfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58
xwell_b2 gate_b gate_b source_b inn sky130_fd_pr__pfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58

* GATE DEGENERATION
* W/L 60 gives 4.8 UT at ff_hot and lowers the input sources at ss_cold
xgate_a gate_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xgate_b gate_b gate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58

* BUMP PAIR
* Sized 5 units on gate_a and 1 unit on gate_b instead of 2 and 2. Only inn moves,
* so the well coupling of arm b bows the transfer by 2 % of span, and the skewed
* bump cancels that bow while its geometric mean keeps the cubic term near zero.
xbump_a1 bump_mid gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xbump_a2 bump_mid gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xbump_a3 bump_mid gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xbump_a4 bump_mid gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xbump_a5 bump_mid gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xbump_b1 tail gate_b bump_mid vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58

* OUTPUT MIRRORS
* arm a sinks from out, arm b sources into out through the pFET mirror
xsink_a sink_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58
xcopy_b copy_b gate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=255 l=4.25 ad=73.95 as=73.95 pd=510.58 ps=510.58

* The copies' drains would sit at out and at the pFET diode, which moves with vdd and the
* corner. Cascodes gated from the reference hold both drains one VGS below 0.9 V, so the
* lvt output conductance no longer turns the corner into offset.
xcascode_a out inp sink_a vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode_b mirror inp copy_b vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L = 4 for the same reason as the tail. The out side sits at vref and the diode side follows vdd,
* so at L = 20 this pair moved the gain 1.6 % with supply. 1,100 um2 a device holds the offset budget.
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=275 l=4 ad=79.75 as=79.75 pd=550.58 ps=550.58
xmirror_out out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=275 l=4 ad=79.75 as=79.75 pd=550.58 ps=550.58

.ends
