# OTA systematic offset moves with the corner

The block sweep puts the OTA's systematic offset at +4.4 mV at tt, +30.4 mV at ss_cold and -25.4 mV at ff_hot.

Cause: the pFET output mirror's diode node sits one VSG below vdd, 0.63 V at ss_cold and 1.12 V at ff_hot, while out is held at 0.9 V.
The two output paths then see different drain voltages, and the output conductance of the nfet_01v8_lvt copies (about 16 %/V in subthreshold, hardly better at long L) and of the pFET mirror turns that into a current error, amplified about 18 times to the input.

Status: open. The offset stays inside the function row's 70 mV at the corners and is within the trim range, but it takes most of that range.
Matching the drain voltages (a cascode on the output branch or a replica that moves the diode node with out) is the cure we expect to need for the hard-core release.
