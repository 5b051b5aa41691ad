# The cascoded bias rang after start-up

With the cascoded jt_bias the bias current into the OTA rang at about 11 kHz after start-up and took about a millisecond to settle: at tt it still swung 1 nA peak to peak 0.5 ms after the supply ramp (startup bench, `make datasheet` plot), and in a scratch copy of the channel drain_unit swung 62 mV between 0.5 and 0.7 ms. The start-up rows were met, because they time the last entry into 10 % of the final current, but the loop was close to oscillating, and with four times the gate area on gate_n it did oscillate (doc/failures/population-gain-mismatch.md).

Cause: the unit is closed as a diode through the follower, so gate_n's capacitance, charged by the follower's small current, and drain_unit, held by the unit's cascode diode, make a loop with two poles close together. At Iref/12 in the follower the gate_n pole was low enough to leave the loop with little damping.

Fix: the follower and its load are four times wider, so the follower runs at Iref/3 at the same VGS, which moves gate_n's pole up four times. The ringing now falls under 0.05 nA peak to peak by 0.5 to 0.7 ms at tt and 0.14 nA at ss_cold. It costs about 3.4 nA (power 0.730 to 0.739 uW at tt). Two other fixes were tried in scratch copies and dropped: 0.25 pF of MIM on drain_unit damped the ringing but stalled the restart after a brown-out at ss_cold (t90 1.72 ms), and eight times the follower current left the core dead after that brown-out.
