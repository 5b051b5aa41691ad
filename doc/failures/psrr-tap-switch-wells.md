# The tap switches' wells carried the supply into the string

With the nFET-driver op-amp the channel's supply rejection was 31.2 dB at 1 kHz at tt (psrr bench), and ripple on jt_feedback alone gave 0.0146 of it (see the note "Supply rejection from 1 Hz to 1 kHz is held by the OTA and the feedback switches").

Cause: the 63 pFET switches of the tap tree had their wells on vdd. Their drain and source junctions, about 0.3 pF in all, couple the ripple into the taps, and the transimpedance turns that current into vout like the signal.

Fix: the wells go to the summing node (a), which the loop holds at vref within a few millivolts. Every switch terminal lies within about 50 mV of it, so the junctions sit near zero bias and carry no ripple, and the switches conduct better because their body no longer sits 0.9 V above their source. The psrr bench at tt gave 37.4 dB at 1 kHz (from 31.2), and the gain trim rows at tt held (gain_trim and gain_taps benches, steps 0.309 to 0.314 %).

This was the third attempt at the psrr_low row (40 dB from 1 Hz to 1 kHz). It leaves the OTA's output mirror as the only path, so the row stays pending.
