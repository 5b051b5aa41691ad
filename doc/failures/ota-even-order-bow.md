# OTA even-order bow with a symmetric bump pair

The first OTA had the planned bump pair of two equal devices, each twice a gate-degeneration diode (w = 2).
Its block sweep (inp at 0.9 V, inn swept 0.65 to 1.15 V through 5 kOhm, out held at 0.9 V, ideal bias sink at the corner's UT ln 8 / Rb) gave an INL of 2.29 % at tt, 2.60 % at ss_cold and 1.79 % at ff_hot, against 1.5 %.
The even part of the residual alone was 2.1 to 2.4 %.

Cause: only vin moves, so the vin device's source-to-well bias swings by about 0.4 V over the span and its well coupling (1 - kappa) changes with it.
The transconductance was about 13 % higher at vin = 0.65 V than at 1.15 V.
The bump pair is symmetric and cancels odd terms only.

Fix: the bump pair is skewed, with five unit devices on gate_a (the vref arm) and one on gate_b (the vin arm).
An unequal pair adds an even-order term of the opposite sign, and the geometric mean of the two strengths (about 2.2) keeps the cubic term near zero.
The same block sweep then gave 0.35 % at tt, 0.44 % at ss_cold and 0.25 % at ff_hot.
We chose this over driving the reference well with an inverted copy of vin, because that needs an inverting amplifier with its own power, noise and offset, and halves the trim range at the input.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.
