# The trim leg's CTAT device carried 4.5 units, not 3.5

The trim leg of jt_bias is 24/40 of a unit stack plus a share of CTAT current from the units gated by ctat_base.
Its CTAT part was one nfet_01v8_lvt of W = 14 um, L = 8 um, described as 3.5 units of the W = 4 um, L = 8 um diode units.
In the kit's models a narrow lvt nFET does not scale with W, and an operating point of the channel (scratch deck through the sign-off header, device currents read at each point) showed 4.53 units at tt, 4.71 at ss_cold and 4.38 at ff_hot.
The trim rows were met because they had been tuned on the simulated device, not on the stated ratio.

We rebuilt the device from repeated units and chose the count from the trim bench (`signoff sim signoff/julep_therm.toml trim --corner C` on scratch copies under build/).

| CTAT units | trim_up / trim_down, tt (mV) | step_drift_pct, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| W = 14 um device (4.5 units) | 57.2 / 58.3 | +1.07 | | |
| 4 units | 54.7 / 55.8 | +2.59 | | |
| 5 units | 60.2 / 61.4 | +0.87 | +1.32 | -0.36 |

Four units left the full-scale step 2.6 % higher at 70 C than at 27 C, close to the 3 % row, so we kept five.
Five repeated units carry 5.1 times a diode unit's current at tt (the trim leg's drain sits 70 mV above ctat_base), 46 % of the leg.
