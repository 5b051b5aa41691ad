# A slope step in the transfer from the input pFET's DIBL clamp

The transfer residual at tt has a slope step near vd = -105 mV.
A 1 mV sweep of the OTA alone (output held at 0.9 V, 13.8 nA into ib) shows gm falling from 92.78 nS at vd = -108 mV to 92.55 nS at -100 mV, a step of 0.25 %, with a smooth gm on either side.
At that point the vin device's source sits 66 mV above its well.

Cause: the kit's model, not the circuit.
The vin devices (pfet_01v8, L = 1 um) fall in the bin of the card for L = 1 to 2 um, whose DIBL coefficient eta = eta0 + etab Vbs is 0.518 - 7.86 Vbs with Vbs the forward body bias.
BSIM4 floors eta at 1e-4, and this card reaches the floor at 65.9 mV of forward bias.
Beyond it the DIBL term no longer depends on the body, so gmbs, which is the input transconductance of a well-driven device, changes its slope within a few microvolts.
A sweep of one W/L 250/1 device against its well confirms it: the kink sits at 65.6 mV forward bias at tt, ss_cold and ff_hot alike, and its size scales with Vds (0.34 % of gmbs at 0.65 V, 0.16 % at 0.30 V), as a DIBL term does.
Every L from 1 to 2 um has the floor at 66 mV. The bins above 2 um keep eta above it for more than 1 V of forward bias, and the 0.5 to 1 um bin reaches it at 108 mV for L = 0.75 um.

Status: kept as it is.
The step is 0.23 nS of gm at tt and moves with the corner in vd (near vd = 0 at ss_cold, at the span's low end at ff_hot), and it adds far less than 0.1 % of span to the INL.
We do not expect it in silicon, so no figure is tuned to it.
If it ever mattered, input devices with L of 2.5 um or more would move the floor out of the operating range, at about six times the input area for the same W/L.
