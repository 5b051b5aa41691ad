# A class-A nFET driver left the ADC's kickback to settle for hundreds of microseconds

The first nFET-driver op-amp had a class-A pull-up of 20 bias units (68 nA) and nothing else on out.
In the kickback bench (2 pF reset to vss or vdd, on vout through 1 kOhm for 2 us) vout was still 0.62 mV away at 300 us at tt with a 60 C battery and the capacitor reset to vss, so the bench failed, and the two cases with a 0 C battery took 73 and 75 us.
Reset to vdd, the strong nFET driver pulled vout 450 mV below its value, and the 68 nA pull-up then recovered it at a few V/ms.

Cause: vout takes the sampling capacitor's charge almost alone (about 0.5 pF of its own), so it and the summing node behind Cf move 0.7 V.
The summing node's capacitance to ground then leaves Cf a few tens of millivolts wrong while the string conducts, and once vout returns that error decays with the string's 160 us (2.3 mV at 100 us at tt).
Every microsecond that vout stays away adds to it.

Fix: a pull-up boost and an output reservoir (see the note "A pull-up boost alone did not shorten the kickback recovery").
The runs were scratch copies of the kickback bench at tt with the op-amp replaced.
