# Supply-gain peak frequency from a meas at the maximum

The first psrr bench printed the frequency of the supply-to-vout peak with `meas ac ... when supply_db = supply_peak_db`, the level taken from `meas ac ... max supply_db`.
It gave 53 kHz at tt and 40 kHz at ss_cold, and at ff_hot it printed none, so the run would have been voided.

Cause: a when measure looks for a crossing of the level between two points. At the maximum the curve only touches the level, so whether a crossing is found depends on rounding in the last digit.

Fix: the bench prints the peak gain alone (supply_peak_db). Its frequency is in the run log after "at=" (40 to 71 kHz over the three corners) and is read off the datasheet plot, and no other figure rests on it.
