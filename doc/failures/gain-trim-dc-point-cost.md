# The tap switch tree doubled the cost of every DC point

With the 126 switches of the gain trim in jt_feedback, the transfer bench at tt took 172 s against 77 s before (`signoff sim signoff/julep_therm.toml transfer --corner tt`), with the same figures.
Every DC point under signoff starts its operating point again, with dynamic gmin stepping, and took about 900 Newton iterations of the whole channel (doc/failures/ci-time-dc-points-and-power-up.md). The switches raised both the iterations and the time of each one, and at that rate CI would have run far past its 20 minutes.

## Operating-point guesses

A .nodeset on the channel's inner nets, the bias core's and the OTA's labelled nets (benches/nodeset.sp, written by `make nodeset` from operating points at the three locked corners, each fitted as a + b vdd) lets Newton start near the solution, so each point takes about 20 iterations. Three things were learned on the way, from 11-point copies of the transfer deck run in plain ngspice with the sign-off header:

- Guesses at the tt values alone fell back to gmin stepping at ss_cold and ff_hot, so each is fitted to the supply. Guesses without the OTA's nets fell back at ss_cold.
- Each guess costs time in every iteration that ngspice holds it (60 ms an iteration with 625 guesses, 8 ms with 32, against 1.2 ms with none). The stack midpoints of jt_bias and the nets inside the resistor strings are left out, which keeps 32.
- From a guess, Newton stopped within the default tolerances up to 0.3 mV from the answer. The trim bench then gave a step drift of +1.79 % at tt against +1.07 % without guesses. With reltol = 1e-5 and abstol = 1e-14 in the same file, vout lies within 0.34 uV of a run without guesses, and the trim bench gives +1.072 % against +1.070 %.

The transfer bench now takes 35 s at tt and gives the same figures as before to the digits printed.

## Codes of the switch tree

At gain codes other than zero the guesses did not help: half the codes of the first gain trim bench still fell back to gmin stepping, and with the guesses and without guesses on the tree's own nets a point took 1,850 iterations. Guesses on the tree's 62 inner nets made the points converge, but at 23 ms an iteration they cost as much as they saved.
The gain trim is therefore measured in two benches. gain_taps reads the tap voltages of the feedback network alone at every code and at 0, 27 and 70 C (17 s a corner), which gives the step at every code, since the gain is gm times the resistance from the tap to vout. gain_trim runs the whole channel, without guesses, at code zero, each gain pin alone and both end codes (16 points), which shows that every pin reaches its level of the tree and gives the range.
