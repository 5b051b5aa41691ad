# An open NTC read as a cold battery

The sensor_fault bench settles the channel with the NTC open and with it shorted.
With the first sensor network (NTC with 7.15 kOhm in parallel from vntc to vin, 3.74 kOhm to ground, -20 to +60 C on the span), a shorted NTC put vin at 1.8 V and vout at 1.59 V or more, clear of every valid reading.
An open NTC left the two resistors, so vin sat at 0.618 V, only 32 mV below the span.
The untrimmed channel then read 0.620 V at tt and 0.657 V at ss_cold, inside the band that a valid reading can occupy with the function row's 70 mV of error, and only ff_hot (0.576 V) was clear of the ntc_open row's 0.58 V.

Cause: the parallel resistor that compressed -20 to +60 C onto the 0.5 V span also held the divider near the span when the NTC opened.
Any linear network gives vin as a bilinear function of the NTC resistance, so the cross ratio of (short, 60 C, 0 C, open) is fixed by the NTC's R0/R60 (9.6 for B = 3435 K).
A parallel resistor alone cannot put the open case below 0.54 V once 0 to 60 C fills the span, and a series resistor alone leaves the short near 1.26 V.
With both margins in vin measured beyond 0.65 and 1.15 V, they obey m_short m_open - 0.058 (m_short + m_open) = 0.029, so neither can exceed about 0.24 V if they are equal.

Fix: the network is now three resistors, with the NTC (10 kOhm, B = 3435 K) and 21.5 kOhm in parallel, 2.1 kOhm in series from that pair to vin, and 8.25 kOhm from vin to ground (E96 values).
Only 0 to 60 C is mapped, as a charger's JEITA windows need, with 0 C at 0.656 V and 60 C at 1.145 V.
An open NTC gives 0.466 V and a shorted one 1.435 V.

The balance between the two margins is set by the channel, not by the divider.
The first candidate (Rs = 3.83 kOhm, Rp = 37.9 kOhm, Rb = 11.5 kOhm) put the open case at 0.39 V, under the range guard's trip, and the short at 1.35 V.
Above the span the channel's gain at ss_cold falls to about 0.80 V/V, and the wide_input DC curve at ss_cold reads only 1.295 V at vin = 1.35 V, which misses the ntc_short row's 1.3 V.
The open case, on the other hand, only needs to read under 0.58 V, and the linear reading at ss_cold stays under it for vin up to about 0.53 V whether or not the guard trips.
The chosen network moves the short up to 1.435 V and lets the open case sit at 0.466 V, inside the guard's trip band (0.39 to 0.48 V), so it reads low in either state.
At ff_hot the guard trips during power-up and stays tripped, so vout reads 0.022 V. At tt and ss_cold it stays released, and vout reads 0.472 and 0.521 V.

| Corner | vout, open | vout, 0 C | vout, 60 C | vout, short | Open margin | Short margin |
|---|---|---|---|---|---|---|
| tt | 0.472 V | 0.658 V | 1.144 V | 1.407 V | 186 mV | 264 mV |
| ss_cold | 0.521 V | 0.690 V | 1.127 V | 1.359 V | 169 mV | 232 mV |
| ff_hot | 0.022 V | 0.618 V | 1.162 V | 1.463 V | 596 mV | 302 mV |

The figures come from `signoff sim signoff/julep_therm.toml sensor_fault` at each corner, which powers the channel up into an open NTC and then connects it at 0 C, at 60 C and shorted, in one transient.
The candidates were compared on the wide_input DC curves of the last full `signoff run`.
The source impedance grows from 1.87 to 4.12 kOhm at vin = 0.9 V (5.27 kOhm at the cold end of the span).
The n-well inputs draw almost no current, and the transfer (tt, ss_cold), ac and wide_input (ss_cold) benches give the same figures as with the first network.
The function bench, now stepped at 0, 15, 30, 45 and 60 C, gives 2.19, 34.8 and 38.2 mV at tt, ss_cold and ff_hot, against 2.2, 34.9 and 38.4 mV before.
