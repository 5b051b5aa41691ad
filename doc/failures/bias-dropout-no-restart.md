# A supply dropout of 0.1 to 3 ms left the bias off at ss_cold

The dropout bench drops the supply to 0 V in 10 us, holds it there for 0.1, 0.3, 1 or 3 ms and brings it back on a 100 us ramp.
On the cells before the fix (`signoff sim signoff/julep_therm.toml dropout` at each locked corner), after 0.3 and 1 ms at 0 V the bias at ss_cold was still at 0.67 and 0.59 nA, against 11.4 nA, 3 ms after the return, and after 0.1 and 3 ms it took 1.29 and 1.26 ms to settle within 10 % (row: 1 ms).
tt gave 0.30 to 0.97 ms and ff_hot 0.24 to 0.27 ms.
While the bias was off, ready stayed low and vout was held at vss, so the monitor read an open NTC.
The brownout bench, the only supply event before it, has one dip (100 us at 0 V with 1 us edges), and the start-up and held-off benches begin from fixed states, so none of them found it.

## Cause

Nothing empties drain_unit in a dead core.
In a scratch copy of the dropout deck at ss_cold with 1 ms at 0 V, drain_unit kept 0.30 to 0.44 V through the dip, gate_n 0.05 to 0.19 V and the ready timer 0.47 V.
On the return drain_unit came up at 0.45 V while gate_p rose to 1.47 V.
The detector draws its current from gate_p, which only the mirror's own diode feeds, and the sense device, with 0.45 V on its gate, held start at 0.02 to 0.03 V, far under the 0.4 V at which the kick inverter trips.
The kick did not fire, the timer was not cleared, and the core crept up from about 0.1 nA.
The start-up recognised a dead core only by a low drain_unit, and the partly charged state that a short dropout leaves is neither that nor a running core.

## Attempts

1. A second device in series with the sense device, its gate on gate_n, so that start is pulled low only when gate_n is up as well (a detector of low core current).
   In scratch runs at ss_cold the bias settled 0.16 to 0.20 ms after the return from 0.3, 1 and 3 ms at 0 V, but after 0.1 ms gate_n kept 0.21 V, start rose only to 0.43 V, under the trip of the kick inverter at ss_cold, and the bias took 1.26 ms. Dropped.
2. A clear pFET, lvt, W = 2 um, L = 0.5 um, gate on vdd, source on drain_unit, well on vdd.
   Every dropout run passed (0.39 to 0.55 ms), but the well's junction leaks from vdd into drain_unit: in the held-off start at ss_cold the operating point put drain_unit at 0.66 V instead of 0.40 V, start stayed low, and the core started through the follower alone, without the kick. With the kick playing no part there, the start-up fault (injector left open) would not have failed startup_held at ss_cold; that was not run. Dropped.
   A second such device on gate_n did nothing that the first did not: gate_n rose to 0.21 V during the dip at ss_cold, too little to turn it on.
3. The same device with its well on drain_unit. At W = 2 um, L = 0.5 um it took drain_unit only to 0.20 V in 0.1 ms at ss_cold, the kick did not fire and the core crept back in 0.76 ms; at W = 8 um, L = 0.5 um drain_unit was still at 0.16 V after 0.3 ms and the bias took 1.22 ms. At the shortest length, L = 0.35 um, W = 4 um took drain_unit to 0.113 V in 0.1 ms and W = 8 um to 0.118 V, no lower. Kept at W = 4 um, L = 0.35 um (below).

## Fix

xclear, an lvt pFET of W = 4 um, L = 0.35 um (the shortest) from drain_unit to vss, with its gate on vdd and its well on drain_unit.
With the supply at 0 V it takes drain_unit to 0.12, 0.07, 0.04 and 0.01 V at the end of 0.1, 0.3, 1 and 3 ms at 0 V at ss_cold, and to under 2 mV at tt and ff_hot (scratch copies of the dropout deck), so the detector sees a dead core on the return and the kick fires during the return ramp, which also empties the timer.
After 0.1 ms at ss_cold that is close to where the kick stops firing, somewhere between 0.12 V (fired) and 0.16 V (did not, attempt 3); a kick that does not fire leaves the core to creep back, which took 0.76 ms in attempt 3.
With the supply up its gate is 0.8 V or more above drain_unit and it passes nothing.

Results (`signoff sim` at each locked corner, after the fix):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dropout, 0.1 / 0.3 / 1 / 3 ms at 0 V, t90 from the end of the return (ms) | 0.39 / 0.39 / 0.39 / 0.39 | 0.52 / 0.54 / 0.54 / 0.54 | 0.26 / 0.26 / 0.25 / 0.24 |
| brownout, 100 us at 0 V, 1 us edges, t90 from the return (ms) | 0.42 | 0.54 | 0.30 |
| startup, 100 us ramp from 0 V (ms) | 0.26 (0.26 before) | 0.27 (0.27) | 0.26 (0.25) |
| startup_held (ms) | 0.31 (0.31 before) | 0.06 (0.15) | 0.28 (0.28) |

The held-off start at ss_cold is faster because the operating point now puts drain_unit lower, so the kick is stronger.
With the start-up fault planted (injector left open) startup_held reads 3 ms, the whole run, at every corner (signoff sim in a patched copy).
The ramp rows hold at every corner: t90 after the ramp's end -0.18 / -3.75 / -37.1 ms at tt, -0.04 / -2.44 / -27.1 ms at ss_cold and -0.33 / -4.05 / -45.9 ms at ff_hot for the 1 / 10 / 100 ms ramps, and vout first in the span 0.11 to 14.7 ms after the bias settles (signoff sim of the three ramp benches).

## Simulation

At ff_hot with 2 or 10 us as the largest step, ngspice slowed to steps of about 15 ns some 2 ms into the 3 ms dip, where a node of the trim block crosses 0 V, and runs had not ended after 4 to 12 minutes. The dropout deck steps at most 20 us; at tt and ss_cold with 1 ms at 0 V its t90 came out within 2 us of the 2 us run's. The bench has a 5-minute limit, so a stalled run fails.
