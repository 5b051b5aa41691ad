# Cascoding the bias slowed its start-up and stalled it after a brown-out

The first cascoded jt_bias gave a start-up t90 of 2.3 ms at tt (startup bench, limit 1 ms), and after a 100 us brown-out at ss_cold the core did not restart within 1 ms.

Cause: every nFET cascode took its gate from drain_unit, the unit's own cascode diode, and the cascodes were copies of the W = 40 um, L = 4 um stack device.
That put about 17 pF of gate on drain_unit, which the pFET copy charges with a few nanoamperes.
Worse, the wide branch could only pull gate_p down once drain_unit was up.
After a brown-out gate_n kept its charge, so the unit conducted and held drain_unit low with the pFET mirror still off, and the detector, which compared gate_p with gate_n, saw gate_n high and stayed off.
The start-up injector then only crept in through leakage.

Fix: the cascodes are W = 8 um, L = 1 um devices (4 um on the half leg), which cuts the gate on drain_unit by about 15 times.
The detector and the sense device now watch drain_unit instead of gate_n, because a dead or stalled core is one with gate_p near vdd and drain_unit low, whatever gate_n holds.
The detector is a long pfet_01v8, since running it sees at most 0.45 V and passes under 0.1 pA.
The sense device is a normal-threshold nFET, so it ends the kick only once drain_unit is near 0.5 V.
Start-up t90 is now 0.25, 0.19 and 0.09 ms at tt, ss_cold and ff_hot, the held-off start 0.22 to 0.29 ms and the brown-out 0.36 to 0.44 ms (startup, startup_held and brownout benches).
The start-up fault (injector drain left open) still fails startup_held at every corner.
