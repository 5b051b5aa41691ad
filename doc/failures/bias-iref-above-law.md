# Bias current above UT ln(K)/Rb

The first beta multiplier, with core nFETs of W/L below 5, gave Iref of about 17 nA at tt against 13.7 nA from UT ln(8)/Rb, and its output copies ran 9 % above Iref.

Cause: the nfet_01v8_lvt units were in moderate inversion, where the beta multiplier law no longer holds, and the lvt devices' drain conductance skewed K and the copies because their drains sat at different voltages.

Fix: every core, output and sense nFET is one stack of two lvt devices (W = 40 um, L = 4 um each, W/L 5), and the unit's diode loop is closed through a normal-threshold follower that holds its drain near 0.8 V, close to gate_p and the output pins.
Iref is now 13.72 nA at tt, and the outputs lie within -3.4 % and +3.3 % of it over the corners.
The follower costs about 1.2 nA.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.
