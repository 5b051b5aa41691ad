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

1. A live device in series with the sense device, gate on gate_n, at W = 4 um, L = 4 um (a 1/5 copy of the unit). In scratch runs at ss_cold the bias settled 0.16 to 0.20 ms after the return from 0.3, 1 and 3 ms at 0 V, but after 0.1 ms gate_n kept 0.21 V, the live device was strong enough to hold start at 0.43 V, under the trip of the kick inverter at ss_cold, and the bias took 1.26 ms. Widening the kick inverter's nFET from 2 to 8 um did not help (1.28 ms).
2. A clear pFET that conducts only while the supply is down: lvt, gate on vdd, source on drain_unit, drain on vss.
   - With its well on vdd (W = 2 um, L = 0.5 um) every dropout run passed (0.39 to 0.55 ms), but the well's junction leaks from vdd into drain_unit: in the held-off start at ss_cold the operating point put drain_unit at 0.66 V instead of 0.40 V, and the core started through the follower without the kick, so the start-up fault (injector left open) could not have been seen there.
   - With its well on drain_unit, W = 2 and 8 um at L = 0.5 um left drain_unit at 0.20 and 0.16 V (0.76 ms after 0.1 ms at 0 V, 1.22 ms after 0.3 ms), and W = 4 um at L = 0.35 um passed every dropout run (0.24 to 0.54 ms).
   That last device was committed, and the CI run on a clean clone failed: with its well on drain_unit, Newton, gmin stepping and source stepping all failed at nearly every DC point of the mismatch decks, which fell back to the 3 ms power-up transient. The run took 50.6 minutes and 348 CPU-minutes, user and system (the run before it, 18.6 minutes), and rows that read a DC point missed (population_die 2.55 C at one tt sample, gain_trim_up 0.75 % at ss_cold). A scratch operating point of one population deck failed the same way with the device's source on a net of its own, which points to the well on drain_unit rather than the path. Dropped.
3. The live device of attempt 1 at W = 1 um, L = 4 um, a 1/20 copy of the unit (below). At W = 0.42 um, L = 8 um it also passed (0.33 and 0.25 ms after 0.1 and 1 ms at ss_cold); the 1/20 copy was the faster of the two.

## Not mended

The live device of attempt 3 (xsense_live, an lvt nFET of W = 1 um, L = 4 um with its gate on gate_n, in series under the sense device) mended every dropout run: `signoff sim` gave 0.23 to 0.28 ms at tt, 0.04 to 0.27 ms at ss_cold and 0.22 to 0.26 ms at ff_hot over 0.1, 0.3, 1 and 3 ms at 0 V, and startup_held 0.36 / 0.16 / 0.29 ms.
The CI run of those cells on a clean clone (3678c30, with Newton given 200 iterations at an operating point) failed: wide_input at ss_cold did not finish in 30 minutes, the bias loop's operating point at ss_cold fell back to a transient, one population deck at tt sample 8 stopped with an ngspice error, and gain_trim_up read 6.23 % at ss_cold against 9. The channel's DC points are fragile (doc/failures/dc-fallback-held-output.md), and any device added to jt_bias also moves every later mismatch draw, so no change to the start-up could be carried through CI in the time there was.
The cells are therefore left as they were, the dropout row stays in signoff/pending with the figures above the Cause, and the live device of attempt 3 is the repair to take up next, together with the DC guesses and Newton limits that let its CI run pass.

## Simulation

At ff_hot with 2 or 10 us as the largest step, ngspice slowed to steps of about 15 ns some 2 ms into the 3 ms dip, where a node of the trim block crosses 0 V, and runs had not ended after 4 to 12 minutes. The dropout deck steps at most 20 us; at tt and ss_cold with 1 ms at 0 V its t90 came out within 2 us of the 2 us run's (clear device of attempt 2). The bench has a 5-minute limit, so a stalled run fails.

Each device added to a cell shifts the mismatch draws of the devices after it, so a mismatch sample of these cells is not the same part as the sample of the same number before.
With the live device, the population's channel deck of ss_cold sample 10 needed 100 to 150 Newton iterations at its operating point: at ngspice's default 100 it fell back to the power-up transient, at 200 it ran with no fallback (scratch runs). A CI run with 1000 iterations at every sweep point as well was stopped after 47 minutes, still in the population, because every point that needs gmin stepping first spent the whole limit. Neither limit is set in signoff/julep_therm.toml now.
