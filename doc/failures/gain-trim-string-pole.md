# The tap string cost the op-amp loop its phase margin

With the gain trim in jt_feedback, Cf runs across the whole string from the summing node (a) to vout, and the op-amp's inverting input is switched to one of 64 taps near a.
With the op-amp's Cc at 0.77 pF the loop bench gave 52.1 degrees at tt with code zero and vd = -250 mV, and 47.6 degrees with code -32, against the specification's 55 (`signoff sim signoff/julep_therm.toml loop --corner tt`).
Code +31, whose tap is a itself, gave 62.6 degrees.

Cause: between Cf's node and the op-amp input lie up to 63 tap segments (2.1 MOhm at code -32, 1.05 MOhm at code zero).
With the capacitance of the summing node and of the op-amp input this adds a pole near 80 kHz at code -32, against a loop crossover of 22 kHz.

Two fixes were tried in scratch copies of the channel:

- Cf moved to the tap port, so that it sits on the op-amp input whatever the code. This gave 60.2 to 62.8 degrees at tt, ss_cold and ff_hot, but the switches then carry Cf's current and their resistance (up to 125 kOhm at ss, 0 C, 1.62 V) enters the feedback. It was dropped.
- Cc raised to 1.2 pF with Cf at a. This lowers the crossover to 13 to 20 kHz and gives 62.3 to 63.1 degrees at the worst of the three codes and vd = -250, 0 and +250 mV at tt, ss_cold and ff_hot. It was kept.

Because Cf spans the whole string, the 1 kHz pole does not move with the code. Cf is 9 units (13.2 pF) across 118.4 units of string, against 10 units across 108 before. The ac bench gives 1.005 to 1.018 kHz at tt over codes -32, 0 and +31.
