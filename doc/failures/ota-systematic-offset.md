# OTA systematic offset moved with the corner

The first channel runs (transfer bench through signoff sim at each corner) put the OTA's systematic offset at -4.8 mV at tt, -30.6 mV at ss_cold and +24.5 mV at ff_hot, input-referred (transfer bench, line crossing of vout with vref).
The function row's worst error at the corners was 52 mV at ss_cold and 56 mV at ff_hot, most of it this offset.

Cause: the nFET copies of the two gate-degeneration diodes had their drains at out (held at 0.9 V) and at the pFET mirror's diode, which sits one VSG below vdd (0.63 V at ss_cold, 1.12 V at ff_hot).
The nfet_01v8_lvt output conductance in weak inversion is about 16 %/V and hardly improves with L, so a drain difference of 0.27 V became a current error of about 4 %, amplified about 18 times to the input.

Fix: nfet_01v8 cascodes (W = 20 um, L = 1 um) on both copies, gated from the reference input, hold both copy drains one VGS below 0.9 V.
The offset is now -1.8, -11.3 and +8.8 mV at tt, ss_cold and ff_hot.
The copies lost the extra current that their high drain voltage had given them, which lowered the gain by 8 %, so Rf went from 100 to 108 unit segments (Rf/Rb = 108/39) and Cf from 15.8 to 14.7 pF to keep the 1 kHz pole.
The function row's worst error is now 2.2 mV at tt, 34.5 mV at ss_cold and 38.0 mV at ff_hot (signoff run of the schematic).
The remaining ss_cold and ff_hot error is mostly the gain spread (0.90 to 1.12), which follows g over the corners.
