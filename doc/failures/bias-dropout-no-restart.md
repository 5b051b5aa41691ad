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
3. The live device of attempt 1 at W = 1 um, L = 4 um, a 1/20 copy of the unit, in series under the sense device. It mended every dropout run (`signoff sim`: 0.23 to 0.28 ms at tt, 0.04 to 0.27 ms at ss_cold, 0.22 to 0.26 ms at ff_hot), and at W = 0.42 um, L = 8 um it also passed (0.33 and 0.25 ms after 0.1 and 1 ms at ss_cold). Its first CI run on a clean clone (3678c30, with Newton given 200 iterations at an operating point) failed on DC points: wide_input at ss_cold did not finish in 30 minutes, the bias loop's operating point at ss_cold fell back to a transient, one population deck at tt sample 8 stopped with an ngspice error, and gain_trim_up read 6.23 % at ss_cold. The cells were put back as they were, and this device came back as the repair (below).
4. The sense device itself as the current copy: an lvt nFET of W = 1 um, L = 4 um on gate_n in place of the normal-Vt device on drain_unit, with no device or net added. Every dropout run passed under `signoff sim` (0.25 to 0.28 ms at tt, 0.15 to 0.26 ms at ss_cold, 0.19 to 0.27 ms at ff_hot), and so did startup, startup_held, brownout and the planted start-up fault. The CI run on a clean clone of 71eba3c (with the DC changes below) failed on DC points: gain_drift_supply 3.03 % and gain_drift_box 2.59 % at ss_cold, trim_drift -9.34 % at tt, and one population deck each at tt sample 10 and ff_hot sample 7 whose power-up fallback stopped with time step too small. Scratch copies of two of its decks, with three versions of the start-up: the gain_drift deck at ss_cold fell back to the power-up transient 5 times with this sense device, and none with the cells before or with attempt 3's series device (26, 22 and 24 gmin steppings); the trim deck at tt once, none and none. Dropped.
5. A weaker sense device on drain_unit, W = 0.42 um, L = 8 um of normal Vt in place of W = 4 um, L = 1 um (`signoff sim` at ss_cold): 0.20 and 0.19 ms after 0.3 and 1 ms at 0 V, but 1.26 ms after 0.1 ms and 0.96 ms after 3 ms. Watching drain_unit alone still misses a core that is partly on. Dropped.

## Repair

Attempt 3's live device, with the DC guesses below: the sense device on drain_unit (normal Vt, W = 4 um, L = 1 um) pulls start down through xsense_live, an lvt nFET of W = 1 um, L = 4 um with its gate on gate_n, a 1/20 copy of the unit. In a running core the pair can pull about 0.5 nA from start against the detector's 0.1 pA; in a core that is off or creeping after a dropout the live device passes almost nothing whatever drain_unit holds, so the detector lifts start, the kick fires and it empties the ready timer.

The CI run on a clean clone of 5a61d7a (the repaired cells) gave, at each locked corner:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| dropout, 0.1 / 0.3 / 1 / 3 ms at 0 V (ms) | 0.24 / 0.24 / 0.23 / 0.28 | 0.26 / 0.16 / 0.04 / 0.05 | 0.25 / 0.22 / 0.25 / 0.24 |
| brownout (ms) | 0.37 | 0.36 | 0.29 |
| startup (ms) | 0.30 | 0.33 | 0.27 |
| startup_held (ms) | 0.36 | 0.16 | 0.29 |
| bias_loop_pm (deg) | 74.1 | 77.2 | 71.2 |

and caught the planted start-up fault (faults 3 of 3). gain_trim met its rows at every corner (gain_trim_pins 0.016 to 0.019 steps), and so did gain_drift and trim_drift. It missed three population rows at DC fallbacks (signoff/pending) and psrr_low.
In scratch copies of the dropout and brownout decks that also saved the kick, the timer, ready and vout (repaired cells, all 15 runs), the kick fired and the timer fell to 0 V every time. vout entered the span (vref +- 0.275 V) after the bias had settled within 10 %, except at ff_hot, where it entered up to 0.016 ms before, with the bias at 82 to 91 % (brownout bench's dip and 1 ms at 0 V).

## DC points

The start-up changes made ngspice's operating points harder, and the decks without guesses suffered most. With attempt 4's cells the gain_trim deck read gain_trim_pins 6.24 steps at tt and gain_trim_up 5.30 % at ss_cold, and the bias loop's operating point at ss_cold fell back to a transient. A scratch copy of the gain_trim deck at ss_cold with those cells needed 47,576 Newton iterations and four power-up transients over its 16 points with the 45 guesses of the time; with the gain switch tree's nets guessed too (at their ss_cold values) it needed 352 and none. The tree's nodes sit on a tap of the string at every code, so the code-zero guesses hold at every gain code. benches/nodeset.sp now guesses the tree, and the gain_trim deck and the bias loop's deck include it.
The wide_input sweep at ss_cold falls back outside the span at most points. Under `signoff sim` with attempt 4's cells it took 27 minutes alone against 6.4 minutes on the cells before; a scratch copy that let each sweep point take 500 Newton iterations before gmin stepping took 11.6 minutes, and the deck now does so; on the repaired cells it took 9.7 minutes at ss_cold in the CI run of 5a61d7a.
The population's channel decks start each die sweep (0 and 70 C) from guesses fitted at the corners' own temperatures. In that CI run tt sample 3's deck failed outright at those sweeps, and samples 4 and 17 read their first 70 C point about 13 mV high, which the die rows turned into 3.19 and 3.11 C (signoff/pending; the same samples of the cells before are other parts, see Simulation). A nested sweep that walked the temperature from 27 C in steps of at most 5 C ran sample 3's deck to its end, but in sample 17's deck it moved five of the seven points of the 0 C sweep by 1 to 14 mV from the plain sweep's, and which of the two is the circuit's own state was not settled; not kept.

## Simulation

At ff_hot with 2 or 10 us as the largest step, ngspice slowed to steps of about 15 ns some 2 ms into the 3 ms dip, where a node of the trim block crosses 0 V, and runs had not ended after 4 to 12 minutes (cells before the repair). The dropout deck steps at most 20 us and has a 5-minute limit, so a stalled run fails. On attempt 4's cells with 1 ms at 0 V, 2 us steps gave t90 0.231 ms at tt and 0.049 ms at ss_cold against 0.251 and 0.157 ms with 20 us steps (`signoff sim` of a copy of the deck): the coarser step read later in both. Not compared on the repaired cells.

A device added to a cell shifts the mismatch draws of the devices after it: with attempt 3's device other population samples hit the DC fallbacks than before, so a mismatch sample of the repaired cells is not taken to be the same part as the sample of the same number before.
