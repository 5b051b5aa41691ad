# The op-amp's pFET driver passed the supply to vout

With the two-stage op-amp of the releases before (nFET input pair, pFET mirror load, pFET common-source driver from vdd, 76 nA class-A nFET sink, Miller Cc from the driver's gate to out), the psrr bench gave 42 to 44 dB of output-referred rejection at 1 Hz and 24 to 30 dB at 1 kHz, but between about 11 and 100 kHz the supply reached vout with no rejection at all (0.03 dB of gain at worst, near 30 kHz at tt).
20 mV of ripple at 50 kHz on vdd reached vout almost whole.

Cause: above the loop's crossover Cc ties the driver's gate (first) to out, so the driver works as a diode from vdd to out.
Its gate no longer follows vdd, the ripple appears whole as source-gate voltage, and the driver's current ripple flows into its own 1/gm.

The runs were scratch copies of the psrr bench at tt that put some devices on a second, quiet supply of the same DC level, or put the ripple on some devices alone (|vout / vdd| at 50 kHz):

| Run | 50 kHz | 1 kHz |
|---|---|---|
| Every block on the ripple (the bench) | 0.899 | 0.048 |
| Only the driver's source and well on the ripple | 0.917 | 0.059 |
| Only the op-amp on the ripple | 0.898 | 0.058 |
| The driver's source and well quiet, the rest on the ripple | 0.083 | 0.033 |
| The op-amp quiet, the rest on the ripple | 0.082 | 0.027 |

Fix: the driver is an nFET from vss, fed by a pFET input pair (lvt, well on the tail) with an nFET mirror load.
Above the crossover it is a diode from out to vss, and the supply reaches out only through the class-A pFET sources, whose gates sit on ib and follow vdd.
With the op-amp of this release, the ripple on the op-amp alone gives 0.0034 at 50 kHz and 0.00003 at 1 kHz at tt (0.004 at worst from 1 Hz to 10 MHz), and the psrr bench gives at least 25.4 dB from 1 kHz to 10 MHz at the three locked corners.
What remains is the path through the OTA and the feedback switches (see the note "Supply rejection from 1 Hz to 1 kHz is held by the OTA and the feedback switches").
