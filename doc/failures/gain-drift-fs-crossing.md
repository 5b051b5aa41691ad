# Gain drift at the fs crossing

`make crossings` (doc/crossings.md) runs the gain_drift bench at eight crossings besides the locked corners. At fs_tt (fs process, 1.8 V, typical passives) the gain rises +3.8 % from 27 to 70 C (0.9796 to 1.0167), against the own row's 1.5 %, while from 0 to 27 C it moves only -0.3 %. Every other crossing holds within 1.1 %, and the gain stays within 0.981 to 1.006 at every crossing. The trim step at fs_tt moves -2.9 % at 70 C, because the gain that it is divided by rose.

Cause: the OTA's g, not the bias. jt_bias alone gives the same current at fs as at tt within 0.3 % at 0, 27 and 70 C. The OTA alone with a fixed bias shows g rising 6.5 % from 27 to 70 C at fs against 2.8 % at tt, most of it above 50 C. At fs the source-degeneration diode (pfet_01v8_lvt, W/L 12) sits at only 78 mV at 70 C, against 217 mV at tt and 135 mV at ff, so it runs below 3 UT, leaves weak-inversion saturation, and degenerates less. These runs were scratch decks of the OTA with a probed tail and of jt_bias alone, at each process at 0, 27, 50 and 70 C, and were not kept.

One trial: a source-degeneration diode at W/L 6 (W = 60 um, L = 10 um, same area) brought fs to +1.75 % at 70 C in a scratch copy of the channel (schematic OTA), still over the row, and lowered the gain 2.5 % at every corner and the tail's headroom at ss_cold by about 25 mV, which is 90 mV over 4 UT today. A W/L near 3 would be needed, and the headroom at ss_cold does not allow it without another arrangement of the arm. Not done in this release. The miss stands listed in doc/crossings.md and the README. The locked corners meet the row (+0.26, +0.17 and +0.69 %).

## With the gain trim and the compensated bias

The gain_drift bench now runs every pair of 0, 27 and 70 C and 1.62, 1.8 and 1.98 V. At fs_tt on the cells of the gain-trim release (`signoff sim crossings/julep_therm.toml gain_drift --corner fs_tt`) the gain rises +3.8 % from 27 to 70 C at 1.8 V and +4.1 % at 70 C and 1.98 V against 27 C and 1.8 V, as before. The gain trim does not help, since it is set at 27 C. A part at fs process would read a 60 C battery about 1.5 C high at 70 C of die. The locked corners hold the box within 1.04 %.
