.subckt jt_range vdd vss vin vref ib enable

* BIAS
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pFET unit, takes the half leg from jt_bias

* THRESHOLD
* The detector's gate is on vref and its source on vin, so it conducts only when vin falls
* about 0.45 V below vref. Its body effect and temperature drift partly cancel, which keeps
* the trip clear of the fold-back below 0.33 V and of the span above 0.60 V at every corner.
* Two pull-up units hold sense high until the guard trips, and one once it has, so vin must
* come back about 25 mV above the trip before the guard lets go.
xpullup sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xpullup_extra extra ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit, off once tripped
xhysteresis sense flag extra vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect sense vref vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAG
* Two long-channel inverters; enable is low while vin is below the trip.
xflag_p flag sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflag_n flag sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_p enable flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable_n enable flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwire_sense sense vss 2f ; estimated wire load
cwire_flag flag vss 2f ; estimated wire load
cwire_enable enable vss 5f ; estimated wire load, runs to the op-amp
.ends
