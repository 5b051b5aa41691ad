# A capacitor across the follower stopped the start-up kick

The unit's loop in jt_bias (the unit stack, its cascode diode on drain_unit and the follower back to gate_n) had a phase margin of 12.6, 12.2 and 14.0 degrees at tt, ss_cold and ff_hot, crossing at 19 to 23 kHz (bias_loop bench on the unchanged cell).
We first put the compensation capacitor where a two-pole estimate puts it, across the follower from drain_unit to gate_n.

| MIM on drain_unit to gate_n | Phase margin tt / ss_cold / ff_hot | Held-off start, ss_cold | Brown-out, ss_cold |
|---|---|---|---|
| none | 12.6 / 12.2 / 14.0 deg | 0.18 ms | 0.27 ms |
| 1.47 pF (one 27 um unit) | 62.5 / 65.1 / 60.3 deg | 1.61 ms | 0.63 ms |
| 2.95 pF (two units) | 80.7 / 83.5 / 77.9 deg | 1.43 ms | 0.59 ms |

The loop was well damped, but the held-off start failed its 1 ms row.
The runs were `signoff sim` of the bias_loop, startup_held and brownout benches on scratch copies of the project under build/, with drain_unit, gate_n, gate_p and start saved from the held-off deck.

## Cause

The start-up injector passes charge from gate_p into gate_n.
With the capacitor in place, drain_unit (about 0.3 pF of its own) followed gate_n up through it, from 0.40 V to 0.51 V within 1 us, while gate_n had only reached 0.15 V.
The sense device, which watches drain_unit, then pulled start to vss and ended the kick.
The core was left at about 0.8 nA with gate_p near 1.0 V and climbed out by its own loop gain, which took 1.5 ms at ss_cold.
Without the capacitor drain_unit stays near 0.36 V during the kick, gate_n reaches 0.32 V and the core runs within 10 us.

## What was done instead

The capacitor now goes from unit_low, the source of the unit's cascode diode, to gate_n.
The cascode diode carries drain_unit's small-signal swing to unit_low, so the loop sees nearly the same compensation, but a step on gate_n lifts unit_low and turns the cascode diode off, and drain_unit does not move.
See doc/failures/bias-follower-ringing.md for the figures of the kept design.
