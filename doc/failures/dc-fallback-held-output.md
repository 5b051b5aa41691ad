# DC points that fell back to ngspice's power-up transient read the held output

The CI run on the commit that joined the op-amp's hold to the bias-ready timer failed after 29 minutes. Among its misses: offset sigma 29.9 mV at tt from one sample at 206 mV and 11,438 mV at ss_cold from one at -13,680 mV, 8 of 20 population samples at tt whose reading inverted to vin = 0, wide_high -1147 mV at ss_cold, and the gain trim rows at ss_cold with a gain of -0.064 at code zero. The offset runs took about 41 s a sample against about 9 s before.

Cause, in two parts, found by running one sample's deck by hand under the sign-off's start-up file:
- The DC guesses covered jt_bias and jt_ota but not the new op-amp. For a mismatch sample Newton found no path from them, so every DC point went to gmin stepping. Large gmin empties the bias-ready timer, which only about 4 nA fills, so the path passes through the held state and gmin stepping and source stepping often failed as well.
- ngspice's last resort is a transient from power-up, 10 us long by default. The timer takes about 0.5 ms to fill, so that point came back with ready low and vout at vss, which the benches then read as an input near zero or a huge offset.

Fix: `make nodeset` now guesses the op-amp's inner nets too (the net that the range guard switches is left to the solver), and the sign-off's start-up file sets the fallback transient to 3 ms. With the guesses, the offset bench at ss_cold ran its 50 samples in 34 s on 8 cores with no gmin stepping, sigma 5.90 mV over the row's 30 (signoff sim, offset, ss_cold). A population deck whose 27 C sweep had fallen back to the transient read 0.736 V at vin 0.737 V with the 3 ms fallback (0.0 V before).

Tried and dropped, each on the same decks:
- Skipping gmin or source stepping, so that the transient comes first. The block-fit decks of the model then took 170 to 350 s instead of 25 s, and one ss_cold channel deck failed outright in the transient (time step too small at the PNP).
- Fewer, larger gmin steps (gminsteps 4 and 6): slower, no fewer fallbacks.
- Looser tolerances (abstol up to 1e-8, reltol 1e-3): the same points still fell back.

Not solved. The CI run on a clean clone of 6fc45b4 (these guesses and the 3 ms fallback) took about 30 minutes and failed four rows, all through DC points that had fallen back:
- gain_trim at ss_cold: the code-zero point at vd = +0.2 V read 1.0999 V, about 8 mV under the line through codes 1 to 4, so gain_trim_down read -8.31 % and gain_trim_pins 8.72 steps (-10.03 % and 0.017 steps at tt).
- model_temperature at tt sample 16: one point of the 27 C channel sweep read about 2.7 mV off the line through its neighbours (0.288 C against 0.05).
- population at ss_cold sample 9: the power-up transient itself stopped with time step too small at the bias PNP.
Scratch runs of the wide_input deck at ss_cold found the same kind of second state: from 0.40 to 0.75 V the sweep read 8 mV above a fresh operating point at each vin, with the bias's CTAT resistor string 1.3 mV lower, and only after the fallbacks had run; the transient alone and gmin stepping without source stepping both gave the fresh points. Which of the two is the circuit's own DC state, and whether the bias has a second state, was not settled.

Points far from the guesses still fall back and cost several seconds each: the wide_input sweep outside the span (guard tripped below about 0.43 V, OTA limited above about 1.2 V) took about 15 minutes at ss_cold in that CI run, and the model's die sweeps at 0 and 70 C, whose guesses are fitted at the corners' own temperatures, fall back at most points. In scratch runs the op-amp's hold inverter, whose gates sit on bias_ready, changed how often Newton failed from the previous point (0 against 13 fallbacks on one 11-point sweep with its gates tied to vdd), but over four samples no wiring of it removed the fallbacks. The wide_input sweep now steps by 18 mV, under the 20 mV that its post script accepts, and runs first in the configuration.

## With the start-up's live device

Changing the start-up (doc/failures/bias-dropout-no-restart.md) moved which DC points fall back. Two changes cut the fallbacks that the gain trim rows had missed on:
- The gain switch tree's nets are guessed (benches/nodeset.sp, 171 guesses). Every tree node sits on a tap of the string at every code, so the code-zero guesses hold at each gain code. A scratch copy of the gain_trim deck at ss_cold went from 47,576 Newton iterations and four power-up transients to 352 iterations and none (start-up of that time, guesses at their ss_cold values).
- The gain_trim deck and the bias loop's deck include the guesses; before, they started every operating point from nothing.
The CI run on a clean clone of 5a61d7a met gain_trim_down and gain_trim_pins at ss_cold (-10.04 % and 0.019 steps) and the population at ss_cold and ff_hot, and missed three population rows at tt through fallbacks in the die sweeps at 0 and 70 C, whose guesses are fitted at 27 C: sample 3's deck failed outright (gmin stepping, source stepping and the power-up transient all failed), samples 4 and 17 read the first point of the 70 C sweep about 13 mV high and sample 6 one point of the 0 C sweep about 7 mV high, each deck after one power-up transient. A nested sweep that walks the die temperature from 27 C in 5 C steps was tried on samples 3 and 17 and not kept (doc/failures/bias-dropout-no-restart.md, DC points).
The wide_input deck lets each sweep point take 500 Newton iterations before gmin stepping (9.7 minutes at ss_cold in that run).
