# The cascoded bias rang after start-up

With the cascoded jt_bias the bias current into the OTA rang at about 11 kHz after start-up and took about a millisecond to settle: at tt it still swung 1 nA peak to peak 0.5 ms after the supply ramp (startup bench, `make datasheet` plot), and in a scratch copy of the channel drain_unit swung 62 mV between 0.5 and 0.7 ms. The start-up rows were met, because they time the last entry into 10 % of the final current, but the loop was close to oscillating, and with four times the gate area on gate_n it did oscillate (doc/failures/population-gain-mismatch.md).

Cause: the unit is closed as a diode through the follower, so gate_n's capacitance, charged by the follower's small current, and drain_unit, held by the unit's cascode diode, make a loop with two poles close together. At Iref/12 in the follower the gate_n pole was low enough to leave the loop with little damping.

Fix: the follower and its load are four times wider, so the follower runs at a larger share of Iref at the same VGS (0.43 to 0.46 Iref in the channel's operating points, though the cell's comment said Iref/3), which moves gate_n's pole up four times. The ringing now falls under 0.05 nA peak to peak by 0.5 to 0.7 ms at tt and 0.14 nA at ss_cold. It costs about 3.4 nA (power 0.730 to 0.739 uW at tt). Two other fixes were tried in scratch copies and dropped: 0.25 pF of MIM on drain_unit damped the ringing but stalled the restart after a brown-out at ss_cold (t90 1.72 ms), and eight times the follower current left the core dead after that brown-out.

## The loop was still underdamped

The faster follower shortened the ringing but did not damp the loop.
The bias_loop bench, which breaks the loop at gate_n in the whole channel and combines a series and a shunt injection, gave a phase margin of 12.6, 12.2 and 14.0 degrees at tt, ss_cold and ff_hot, crossing at 20.7, 19.0 and 23.0 kHz.
No start-up or DC row could see it, because they time the last entry into 10 % of the final current or read the mean.

We added 2.95 pF of MIM (two 27 um units) from unit_low to gate_n.
The cascode diode carries drain_unit's swing to unit_low, so it acts like a capacitor across the follower, but it puts no charge on drain_unit, which the start-up's detector and sense device watch.
Placements that did not work are recorded in doc/failures/bias-compensation-on-drain-unit.md, doc/failures/bias-compensation-balance-to-gate-p.md and doc/failures/bias-compensation-on-wide-low.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Phase margin, before (deg) | 12.6 | 12.2 | 14.0 |
| Phase margin, after (deg) | 74.8 | 77.7 | 72.0 |
| Crossover, after (kHz) | 7.3 | 6.4 | 8.5 |
| startup t90, before / after (ms) | 0.21 / 0.20 | 0.28 / 0.21 | 0.17 / 0.20 |
| startup_held, before / after (ms) | 0.18 / 0.16 | 0.18 / 0.17 | 0.10 / 0.21 |
| brownout, before / after (ms) | 0.14 / 0.43 | 0.27 / 0.69 | 0.11 / 0.22 |

The brown-out restart is slower, because the capacitor holds unit_low, and with it drain_unit, above the sense device's threshold for about 100 us after the supply's return, so the detector does not kick the core and it climbs back by its own loop gain.
It is still within the 1 ms row at every corner (0.52 ms at ss_cold and 1.98 V).

