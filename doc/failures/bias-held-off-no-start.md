# Bias core did not leave a held-off state

With the supply already up and the core held off (gate_p at vdd, gate_n at 0 V, released at t = 0), the capacitor start-up did nothing.
The core left the off state by leakage only, after 1.55 ms at ss_cold and not within the 3 ms run at tt and ff_hot (startup_held bench on the capacitor start-up).

Cause: the capacitor from vdd couples start high only while the supply ramps, so a core that is dead with a steady supply is never kicked.

Fix: a static start-up.
A long hvt pFET detector from gate_p, with its gate on gate_n, conducts only while gate_p - gate_n is near vdd, which is the dead core.
It lifts start, an injector passes current from gate_p into gate_n, and a copy of the core current pulls start back to vss once the core runs.
Running, the detector sees 0.23 to 0.80 V with its source about 1 V below its well, and the group takes at most 9 pA from gate_p (ff_hot at 1.98 V, default gmin included), against 18 nA in each core branch.
The settled bias moved by 0.05 % or less at every corner and supply (startup bench against the capacitor start-up).

The first static version let the injector pull gate_p to vss.
It started the held-off core within 0.35 ms, but the bias overshot 30 to 90 times its settled value, because gate_p fell far below its operating point while gate_n, with about 30 pF of gate area and only the follower load to discharge it, then took 0.3 ms to come back.
The op-amp loop has no phase margin at ten times its nominal bias (loop bench on a scratch copy with the op-amp bias from an ideal sink: -4 deg at ss_cold, -8 deg at tt), so vout rang at about 1 MHz for the first 20 to 50 us after every kick.
Ending the injector on gate_n lets the kick fade as the two gates meet, and a short sense device (L = 1 um) ends it earlier.
The peak bias after a 100 us ramp is now 1.1 times its settled value at tt, 3.5 at ss_cold and 1.0 at ff_hot, and the held-off release peaks at 12 times at ss_cold (startup and startup_held benches).

The block runs quoted here were signoff sim runs of scratch configurations under build/, with zero-volt sources added to a copy of the cell to read the start-up currents.
