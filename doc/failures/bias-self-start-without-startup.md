# Beta multiplier starts without its start-up device at ff_hot

With the start-up injector's drain left open, the core stays off for the whole 5 ms start-up run at tt and ss_cold, but at ff_hot it starts by itself and reaches t90 at 0.93 ms (startup bench on a patched copy, 2026-12-23).
A 30 ms block run at tt shows the faulted core starting by itself at about 13 ms.

Cause: in weak inversion the zero-current state is not stable.
At a few picoamperes the drop across Rb is negligible, so the loop gain is the nFET ratio K = 8, and the leakage of the eight wide stacks pulls gate_p down until the core runs.

Three fixes were tried at block level, none with a capacitor added for the fault's sake:
- a larger pFET gate area, which stopped the ramp from coupling the core on at tt and ss_cold;
- normal-threshold core nFETs, which still started at ff_hot and raised Iref by 13 %;
- smaller core nFETs, which did not help at ff_hot.

Status: the circuit is kept, since starting late without help is benign.
The planted start-up fault is still caught, at tt and ss_cold, where its startup row reads the full 5 ms run.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.

The capacitor start-up has since been replaced by a static one (see the note on the held-off start), and the planted fault now leaves that start-up's injector open. It fails the held-off start row at every corner.
