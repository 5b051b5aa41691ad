# Compensation from wide_low turned the unit's loop unstable

wide_low, the source node of the eight wide cascodes, follows drain_unit like unit_low does, because those cascodes are gated by drain_unit and carry a current that gate_n sets.
We tried the compensation capacitor (1.47 pF of MIM) from wide_low to gate_n, which would feed drain_unit's swing forward to gate_n without loading drain_unit at all.

The bias_loop bench at ss_cold (`signoff sim` on a scratch copy of the project under build/) gave a loop gain whose phase rose instead of falling, through +100 degrees at 3 kHz and +153 degrees at 10 kHz, and crossed unity at 16.6 kHz with the phase at +178.6 degrees.
That is a margin of -1.4 degrees. The bench printed 358.6 degrees, because the margin was taken from the unwrapped phase without folding it into +-180 degrees, and the bench now folds it.

## Cause

The current that the capacitor takes from wide_low has to come through the wide cascodes, whose drains are gate_p.
It moves gate_p, and the pFET copy returns it into drain_unit with the same sign as drain_unit's own swing, so below gate_p's pole drain_unit sees a negative capacitance of about the compensation capacitor.
On unit_low the same current flows through the unit's cascode straight into drain_unit, which is why that node was kept (doc/failures/bias-follower-ringing.md).
