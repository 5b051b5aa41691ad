# An open NTC reads as a cold battery

The sensor_fault bench settles the channel with the NTC open and with it shorted.
A shorted NTC puts vin at 1.8 V and vout at 1.59 V or more, clear of every valid reading.
An open NTC leaves the 7.15 kOhm parallel resistor and the 3.74 kOhm bottom resistor, so vin sits at 0.618 V, only 32 mV below the span.
The untrimmed channel then reads 0.620 V at tt and 0.656 V at ss_cold, inside the band that a valid reading can occupy with the function row's 70 mV of error, and only ff_hot (0.577 V) is clear (signoff run of the schematic).

Cause: the parallel resistor that compresses -20 to +60 C onto the 0.5 V span also holds the divider near the span when the NTC opens, and the channel's gain and offset spread at ss_cold (0.90 and +10 mV) move the reading up.

Status: open, listed as the project's ntc_open row.
Narrowing the temperature range moves the open-NTC voltage further out (0 to 60 C gives 0.54 V), but only a smaller gain and offset spread, or a trim per corner, clears ss_cold.
The window comparators of later work are the natural place to flag it.
