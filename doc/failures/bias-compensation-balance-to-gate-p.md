# A balancing capacitor to gate_p weakened the ramp start-up

To keep drain_unit still during the start-up kick with a compensation capacitor from drain_unit to gate_n (doc/failures/bias-compensation-on-drain-unit.md), we added a second, smaller MIM capacitor from drain_unit to gate_p.
During the kick gate_p falls about four times as far as gate_n rises, so a quarter of the compensation capacitor to gate_p cancels the lift on drain_unit.

With 1.47 pF to gate_n and 0.35 pF (13 um) to gate_p, every start-up row was met and the loop had 71.1, 74.0 and 68.5 degrees at tt, ss_cold and ff_hot.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup (ms) | 0.61 | 0.46 | 0.50 |
| startup_held (ms) | 0.35 | 0.31 | 0.25 |
| brownout (ms) | 0.40 | 0.52 | 0.27 |

The runs were `signoff sim` of each bench on a scratch copy of the project under build/, with the bias nodes saved from the decks.
A smaller pair (0.73 pF and 0.17 pF) gave 55.8 degrees, a held-off start of 0.17 ms and a brown-out of 0.57 ms at ss_cold.

## Why it was not kept

The supply ramp couples gate_p up with vdd, and the balancing capacitor took drain_unit with it to 0.26 to 0.30 V before the detector fired.
The detector then lifted start only to 0.6 to 0.8 V, the kick moved gate_n to 0.09 V at ff_hot and 0.18 V at tt, and the core reached its current by its own slow climb, which set the 0.5 to 0.6 ms t90 of the ramp start.
The rows were met, but the start-up circuit no longer did its job on a supply ramp, and any extra capacitance on drain_unit also has to be charged by the copy current on every start.
We moved the compensation to unit_low instead, which needs no balancing capacitor.
