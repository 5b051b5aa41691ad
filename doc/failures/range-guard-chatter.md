# Range guard chattered at its trip and lifted vout back into the span

The first range guard had no hysteresis and drove vout low with a clamp on vout and about 140 nA injected into the summing node.
A transient with vin held 1 mV under the trip (0.4518 V, tt) toggled the guard's flag 1,020 times in 1 ms, and vout reached 0.756 V, against at most 0.622 V.
A ramp of vin through the trip at 0.2 V/ms gave 31 to 71 flag edges at every locked and crossing corner, and vout reached 0.637 V at sf_tt and 0.744 V at ff_hot_low_rchigh.
The DC wide_input sweep cannot show any of this.

Cause: the injection's current source (W/L 100/8) sat in triode with no drain voltage while the guard was off.
When the injection switched on, its channel charge pulled the guard's bias node ib_range down by about 35 mV, which made the threshold's pull-up stronger and released the flag again.
Each release with the summing node near 1 V let vout jump up.

Fix: the guard no longer touches the summing node or vout.
Its output (enable) parks the op-amp: six op-amp bias units pull the driver's gate up, so the class-A sinks take vout to vss.
No large device switches, so the bias node holds still, and two pull-up units that drop to one once the guard trips give about 25 mV of hysteresis.
The guard_cross bench ramps vin through the trip and back, and its own rows hold the flag to one trip and one release and the readings below 0.60 V to 30 mV under the reading at 0.65 V.

A first cut of the park used a switch from vdd to the driver's gate.
Its fast edge coupled through the compensation capacitor and lifted vout to 2.06 V, 80 mV above vdd, during power-up at ff_hot (battery at -20 C, vin = 0.654 V).
The park is now a 21 nA current, which keeps the coupled current under the sinks, and the same run peaks at 1.96 V.

During power-up at ff_hot with vin at 0.654 V the guard's flag still rises to about half the supply for some tens of microseconds, because ib_range has no current before the bias core runs and the detector's leakage then holds the threshold node low.
It only parks the op-amp, so vout reads below the span for that time and settles normally afterwards.
The output is not valid before the bias and the 1 kHz filter settle (about 1 ms), so this is kept.

The runs quoted here were signoff sim runs of scratch decks under build/ that hold or ramp vin and power the channel up, at the locked and crossing corners.
