# OTA layout split the tail diode below the model's width bin

The first OTA layout split the tail mirror's diode (pfet_01v8, W = 10 um, L = 20 um) into two 5 um fingers placed on both sides of the nine tail units, and the cascodes (W = 20 um) into 5 um fingers.
With that layout in the channel (transfer bench of a scratch configuration with the extracted core, tt) the gain fell from 0.997 to 0.851 and the OTA's gm from 92 to 79 nS, and the block's own gm bench gave 66.5 nS at ss_cold, under its bound.
LVS passed, because the drawn widths added up to the schematic's.

Cause: the kit's models are binned in W, and the pfet_01v8 bins change at 7 um.
Two 5 um devices carried 1.66 times the subthreshold current of one 10 um device at the same gate voltage at tt, and 1.96 times at ss_cold, so the diode took the bias current at a lower VSG and the tail gave less than nine times ib.

Fix: every finger is 7 um wide or more, which is the bin that the schematic's devices use.
The diode is one 10 um unit in the middle of the tail row, and each cascode is two 10 um units.
The extracted core now gives gm = 91.8, 79.5 and 108.5 nS at tt, ss_cold and ff_hot against 92.0, 79.7 and 108.7 nS for the schematic (ota_gm bench).
