# CI time in DC points and in the ff_hot power-up

The spec check of the first whole run of this release (`signoff run signoff/julep_therm.toml --only faults`, which runs the spec clean first) added up to 69 CPU-minutes of bench runs, against an aim of about 60 for the whole of CI.

Two costs were found.
Every DC point of a sweep started again with dynamic gmin stepping, so the 101-point transfer sweep took 68 s at tt.
The same deck run in plain ngspice took 4 s with one gmin stepping at its first point, and gave vout within 0.05 uV of the slow run.
The difference is the HSPICE compatibility mode (ngbehavior=hsa) that the sign-off's ngspice init sets. With it, no option that we tried (itl1, itl2, reltol, vntol, abstol, in the deck or in the control section) stopped the restart.
Second, the function bench at ff_hot spent most of its 55 to 85 s in the first 25 us of the 100 us supply ramp, where Newton took 27 iterations a point and a quarter of the points were rejected. Larger itl4, trtol and chgtol did not help.

Fix: the sign-off's mode is kept, since the figures depend on its model handling, and the sweeps of the model and population benches are sized by their points (21 for the OTA in the population, 51 for the channel in the model bench).
The function bench uses gear integration and a 10 us ramp, which halves its ff_hot time and gives the same settled readings (38.234, 34.753 and 2.1855 mV nominal at ff_hot, ss_cold and tt, against 38.234, 34.757 and 2.1855 mV with 100 us).
The sensor_fault bench became one transient with a 20 us step (11 s a corner instead of about 60 s).
The start-up row keeps its 100 us ramp in its own bench.
