# DC runs found a second state at ss_cold after the op-amp and the bias-ready were joined

The first CI run with jt_bias's ready wired to the op-amp took 47 minutes and failed: the model bench at ss_cold and 15 of 20 population samples found vout near vss at some DC points, and gain_drift read a gain of -0.06 at 27 C and 1.62 V at ss_cold. The transfer bench took 425 s at tt against 47 s on the op-amp's own branch.

Cause: `make nodeset` fits its guesses from a plain operating point, and at ss_cold that operating point had landed in a second state, with the op-amp's output at 0.013 V and its bias pin at 1.54 V while the bias itself ran. The guesses fitted through it were wrong at every corner, so every DC point of every bench started far from its answer. The model's channel deck carries no guesses of its own and the harness's op-amp took ready from the timer, and both found held states at ss_cold.

Fix: the operating_point bench starts from the last committed guesses, and `make nodeset` was run from the op-amp branch's guesses. The model's channel deck includes the same guesses, and the harness ties the op-amp's ready high, since it fits the running op-amp. Transfer at tt took 62 s with other runs on the machine, and the model row at ss_cold gave 0.038 mV.
