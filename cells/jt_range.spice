.subckt jt_range vdd vss vin vref ib sum vout

* BIAS
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pFET unit, takes the half leg from jt_bias

* THRESHOLD
* The detector's gate is on vref and its source on vin, so it outruns the pull-up only when
* vin is about 0.45 V below vref. W/L 0.25 sets that at the leg's 7 nA. The trip is 0.42 V at
* ss_cold and 0.49 V at ff_hot, above the fold-back (below 0.31 V) and below the span.
xpullup sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xdetect sense vref vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAG
* flag drives the clamp and flag_b the injection, so the clamp is on before the injection
* starts and stays on until it stops. L = 2 um limits the crossover current.
xflag_p flag sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflag_n flag sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflag_b_p flag_b flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflag_b_n flag_b flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INJECTION
* The injection must exceed vref / Rf (83 nA at tt) at every corner, so that the loop gives up
* and leaves vout to the clamp. An injection below the op-amp's 55 to 65 nA sink is not enough,
* and one above it without the clamp drives the summing node to the rail and vout back up to
* about 1 V. W = 100 um gives about 20 times the leg (140 nA at tt), not the 50 of the width
* ratio, because the threshold depends on W. The ratio need not be exact.
xinject_source inject ib vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
xinject_switch sum flag_b inject vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off at vsg = 0, under 0.1 pA

* CLAMP
xclamp vout flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns the op-amp's sink and the injection

* WIRE LOADS
cwire_sense sense vss 2f ; estimated wire load
cwire_flag flag vss 2f ; estimated wire load
cwire_flag_b flag_b vss 2f ; estimated wire load
.ends
