# A current into the summing node alone lifted vout back into range

The first range guard only sourced a current into the summing node when vin fell below its threshold.
A scratch channel with an ideal current into sum at vin = 0 showed that this cannot work.
At tt vout falls to 0.25 V with 60 nA, but with 80 nA it jumps back to 0.98 V, and at vin = 0.41 V, where the OTA itself sources about 40 nA, the loop is lost at 30 to 40 nA.
The bound is lower at ss_cold (between 50 and 60 nA).

Cause: the op-amp's output stage is class A, and its 20-unit sink carries only 55 to 65 nA.
When the current into sum exceeds what the sink can take through Rf, the loop loses control, the summing node rises to the rail and vout settles one sink current times Rf below it, near 1 V.
A guard current small enough to stay under the sink with the OTA's own 40 nA added is too small to pull vout out of range at vin = 0, where the OTA gives nothing.

A second cut added a clamp nFET from vout to vss but injected only 60 nA at tt.
The loop then held vout at 0.24 V and the op-amp's driver fed the clamp 50 uA.

Fix: the injection is about 140 nA at tt (20 times the guard's leg), more than vref / Rf at every corner, so the loop always gives up.
The clamp outruns both the op-amp's sink and the injection, and it is switched on before the injection and off after it.
