# Op-amp mirror ratios set by width were wrong

The first op-amp bias copied the reference with wider devices of the same length.
A pfet_01v8 of W = 8 um against W = 2 um mirrored 2 times instead of 4, and an nfet_01v8 of W = 66 um against W = 3 um gave 30 times instead of 22.
The kit's narrow-width effects on threshold are large in weak inversion, where a few millivolts of threshold move the current by several percent.

Fix: every ratio in the op-amp and OTA mirrors is made of repeated unit devices of one width and length.
The tail is 3 units and the second-stage sink 20 units of one nFET unit (W = 3 um, L = 2 um), which gives 10.5 nA and 76 nA at tt.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.
