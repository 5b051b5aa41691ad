# Trim weights from series stacks were not binary

The first trim DAC made its small weights from series stacks of unit devices.
In the kit's weak-inversion model a stack of sixteen units carried 48 % more than 1/16 of a unit, so the weights were far from binary.

Fix: the weights are parallel copies of one unit (16, 8, 4, 2, 1), and the unit carries one LSB.
The reference diode has thirteen units instead of twelve, because the copies sit at higher drain voltages than their diodes and gain about 8 % on the way to the legs.
Full scale is 5.06 nA up and 5.14 nA down at tt (block run), flat within 1.1 % over out = 0.8 to 1.0 V.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.
