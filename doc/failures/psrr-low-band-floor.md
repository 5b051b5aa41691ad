# Supply rejection from 1 Hz to 1 kHz is held by the OTA and the feedback switches

The psrr_low row asks for 40 dB of output-referred rejection at every frequency from 1 Hz to 1 kHz.
With the nFET-driver op-amp the psrr bench gives 42.4 to 43.6 dB at 1 Hz but 30.9 to 31.7 dB at 1 kHz, and the rejection falls under 40 dB above 168 Hz (ss_cold), 211 Hz (tt) and 251 Hz (ff_hot).
The old op-amp crossed 40 dB at 133 to 316 Hz, so in this band the op-amp was never the limit.

Cause: the supply injects current into the summing node and the feedback string, and the transimpedance turns it into vout like the signal.
Scratch copies of the psrr bench with the ripple on one block alone, the others on a quiet supply of the same DC level, gave at tt (|vout / vdd|):

| Ripple on | 1 Hz | 1 kHz | 50 kHz | 1 MHz |
|---|---|---|---|---|
| jt_ota alone | 0.0056 | 0.0127 | 0.029 | 0.054 |
| jt_feedback alone | 0.0013 | 0.0146 | 0.053 | 0.027 |
| jt_bias alone | 0.000001 | 0.0006 | 0.0017 | 0.00001 |
| every block but the op-amp | 0.0070 | 0.0272 | 0.082 | 0.077 |
| the op-amp of this release alone | 0.00001 | 0.00003 | 0.0034 | 0.0027 |

The OTA's part comes through its output mirror from vdd (drain conductance at DC, its drain and gate capacitance above).
The feedback's part is the junction capacitance of the 63 pFET switches of the tap tree, whose wells sit on vdd, about 0.3 pF into the string's taps. Its part at 1 Hz is the simulator's gmin across those junctions.
No op-amp can reject a current that enters the summing node, so with an ideal op-amp supply the channel still gives 31.3 dB at 1 kHz.

Attempts in the op-amp: the class-A nFET driver alone (31.2 dB at 1 kHz, tt) and the same with the output reservoir and the pull-up boost (31.2 dB). Neither moves the band, as the table predicts.

The third attempt, in jt_feedback, is in the note "The tap switches' wells carried the supply into the string".
What is left after it is the OTA's output mirror, 0.0127 at 1 kHz alone (37.9 dB), which no change outside the OTA can remove. It needs a cascode or a filtered gate on the output mirror of the drawn core, with its layout, which this release does not do. After the three attempts the row stays in signoff/pending with its figure and this analysis, and carries out_of_reach for this release.
