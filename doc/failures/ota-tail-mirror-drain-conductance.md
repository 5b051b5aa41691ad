# The OTA's pFET mirrors moved the gain with supply and temperature

With the bias legs cascoded, so that jt_bias gave the same current from 1.62 to 1.98 V, the channel gain still rose 4.4 % over that supply range at tt.
The OTA alone, fed an ideal 13.78 nA, showed why: its tail current rose from 118.4 to 122.2 nA over the range at 27 C, and from 0 to 70 C the tail-to-bias ratio went from 8.56 to 8.95.
g rises with the tail current (0.05925 to 0.05989 over the supply range), so gm rose about 4 %.

Cause: the kit's pfet_01v8 cards for L of 8 um and more give a weak-inversion drain conductance of about 9 %/V, against about 1 %/V at L = 4 um and 3 %/V at L = 2 um (a W = 10 um mirror at 13.78 nA, source-drain voltage stepped from 0.3 to 0.9 V).
The tail's source-drain voltage is vdd less the tail node, which the arm stack sets from below, so it follows vdd one for one and grows 0.33 V from 0 to 70 C as the arm's VGS fall, while the diode's stays at its own VSG.
The output mirror had the same fault: its out side sits at vref and its diode side one VSG below vdd, which took another 1.6 % of gain over the supply range.
A cascode on the tail does not fit at ss_cold, where the tail keeps 193 mV.

Fix: the tail mirror (diode and nine tails) is five fingers of 10 um at L = 4 um a device, and the output mirror 2 x 5 fingers of 27.5 um at L = 4 um, with the same gate area as before so that the offset budget holds.
The drawn cell keeps its floorplan, since five L = 4 fingers take the width of one L = 20 finger, and DRC and LVS stay clean (`signoff run signoff/jt_ota.toml`).
The gain over 1.62 to 1.98 V now moves -0.45 to +0.38 % at tt (gain_drift bench).
The runs behind the cause were scratch decks of the OTA and of one mirror, not kept in the project.
