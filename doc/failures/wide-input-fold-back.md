# A grounded sensor pin read as a mid-range temperature

The wide_input bench sweeps the divider from vss to vdd through its Thevenin resistance.
On the channel without a range guard, vout followed vin down to about 0.41 V and then rose again, to 0.898 V at vin = 0 at tt, which is the reading of a battery near 31 C.
Every vin from 0 to 0.29 V (0.30 V at ff_hot) read higher than 30 mV under the channel's reading at 0.65 V, so a sensor pin shorted to ground would have let the charger run.
The wide_input margins below the span were -246 mV at tt, -213 mV at ss_cold and -283 mV at ff_hot, against the 30 mV that the bench's own row asks for.
Above the span the transfer stays monotonic at every corner (high margin 47.8, 42.5 and 54.0 mV).

Cause: the vin input devices of jt_ota (xwell_b1 and xwell_b2) have their n-well on vin and their p+ source on source_b.
When vin falls about 0.35 to 0.45 V below source_b, the source-to-well junction takes the whole tail current.
At vin = 0 the vin pin sources 122 nA into the divider at tt (94 nA at ss_cold, 167 nA at ff_hot), which equals the tail current.
The tail node then falls to 0.82 V at tt, below the vref well, so arm a is cut off as well, both gate-degeneration diodes starve (gate_a and gate_b near 0.1 V) and the OTA output current drops to 0.3 nA.
In silicon the vertical PNP formed by the same source, the n-well and the substrate takes part of that current to the substrate, with the same effect on the arms.
The kit's MOSFET card models only the junction.

Fix: a range guard (jt_range) forces vout to its low end whenever vin is below about 0.43 V.
A detector nFET with its gate on vref and its source on vin trips against a copy of a new leg of jt_bias, a half-width stack that carries 7 nA at tt.
Once tripped it parks the op-amp: a 21 nA pull-up turns the output driver off and the class-A sinks take vout to vss.
The first cut injected current into the summing node and clamped vout instead, which chattered (see the note on the guard's chatter).
The trip moves with the corner and sits between the fold-back below 0.31 V and the span, with about 25 mV of hysteresis.
Over the span the guard is off and connects to nothing but vin, vref and the op-amp's park input, and it takes 7 nA from the supply when idle, so the power at tt goes from 0.661 to 0.673 uW.
A first leg of four full units in series added about 5 pF to gate_n and slowed the start-up t90 from 0.38 to 0.44 ms at tt, and the half-width stack brings it back to 0.40 ms.

The figures come from signoff sim of the wide_input, startup, power and function benches on the schematic, with and without the guard.
