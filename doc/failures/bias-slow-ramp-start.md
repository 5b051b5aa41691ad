# The bias crept on slow supply ramps at ss_cold

On a 100 ms supply ramp at ss_cold the core sat between 0.01 and 1 nA for the last 30 ms of the ramp and reached 90 % of its current 1.0 ms after the ramp ended (ramp_100ms bench, rows at 1 ms). Meanwhile vout followed the supply through the span, reading 0.9 to 1.19 V with no bias.

Cause: on a slow ramp gate_p relaxes to the diode voltage of the mirror at leakage currents, 0.6 to 0.9 V below vdd at ss_cold. The detector is sourced from gate_p, so start could rise to only 0.35 to 0.42 V, which left the normal-threshold injector off. The core then grew on its own loop, which at 1 nA takes milliseconds to charge the cascode gates on drain_unit and the 40 pF on gate_n.

Attempts, each run with the ramp benches (scratch copies with the inner nodes saved) at ss_cold and tt:
1. Releasing start on a current ratio instead of drain_unit (a copy of about 0.3 Iref from gate_p against one unit stack on gate_n). While drain_unit is low the cascodes starve the core's unit far more than the new sink, so the ratio read a running core at 8 % of the current, and the 1 ms ramp became slower (core up 0.3 ms after the ramp). Dropped.
2. An lvt detector. It fired on every ramp, but running at ff_hot it sees 0.44 V and passed 0.75 nA out of gate_p, which moved the bias 6 % (16.5 to 17.5 nA). Dropped.
3. A kick stage: start drives an inverter with an lvt input that trips near 0.4 V, and a second inverter drives the injector's gates to vdd. Kept. With the injector at L = 8 um the held-off start at tt overshot 13 times and then sagged 35 % for 0.2 ms, so the injector is drawn at L = 16 um. At L = 20 um the operating point at ss_cold failed to converge in every start-up bench, and that length was not kept.

Result: the core now starts during the ramp at every corner (ramp benches, t90 0.03 to 46 ms before the ramp's end). The held-off start and the brown-out still meet 1 ms, though both are slower than before (the figures are in the design review), because the stronger kick overshoots.

The bias-ready timer that parks the output had a flaw of its own. On the 100 ms ramp at ss_cold the core runs from about 1 V, but its mirror has no headroom, and the timer declared the bias ready at 1.14 V with the current at 76 %. A headroom device (an lvt nFET on gate_p against a keeper that ready switches off) now holds ready low until gate_p is some 0.2 V above vss.
