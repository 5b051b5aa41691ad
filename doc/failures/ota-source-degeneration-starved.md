# Source-degeneration diode too wide at ff_hot

With the planned source-degeneration diodes at W/L about 100, the block sweep at ff_hot gave gm Rf of 1.22, over the 1.2 limit.
The diode carried half of 159 nA with only 48 mV (1.6 UT) across it, so it left weak inversion's exponential law and degenerated less than its kappa_p predicts, which raised g by 13 %.

Fix: W/L 12 (W = 85 um, L = 7 um), which keeps at least 130 mV across the diode at ff_hot.
gm Rf in the block sweep is now 1.00 at tt, 0.94 at ss_cold and 1.07 at ff_hot.
The gate-degeneration diodes went from W/L 30 to 60 (4.8 UT at ff_hot), which also lowers the input sources and the well forward bias.

The block runs quoted here were scratch ngspice decks with ideal bias sinks, run outside the project; they are not kept, and the channel figures come from signoff runs.
