# vout above vdd after a supply dip

A dip of vdd to 0 V at ff_hot, with 1 us edges, put vout at 2.32 V on the supply's return, 0.34 V above vdd, and 10 us edges gave 2.09 V.

Cause: the figure is numerical.
The capacitor start-up kicked the bias to 1.5 to 2.6 uA (80 to 140 times nominal) on the return, and at that bias the op-amp loop rings at about 1 MHz with vout swinging between 0.74 and 1.96 V.
Trapezoidal integration at its default step turns those edges into overshoot.
With the step limited to 20 ns the peak falls to 53 mV above vdd, at 5 ns it is 21 mV below vdd, and gear gives 14 to 16 mV below vdd at every step (scratch copies of the brown-out bench at ff_hot on the capacitor start-up).
The start-up benches and the brown-out bench now use gear.

Fix: none is needed for the return.
With the static start-up the bias peaks at 1.06 to 1.24 times nominal after the return edge, and vout stays at or below 1.61 V after it at every corner (brown-out bench).

What is real is the fall.
vout holds its charge on Cf and the 2 pF load while vdd collapses, so it stands up to 0.56 V above vdd at ff_hot (0.68 V at ss_cold) for about 1 us.
The drain of the op-amp's output driver (xdrive in jt_opamp) is then forward biased into its n-well and returns that charge to the supply, about 14 uA at ff_hot for about 1 us through a junction of 8.7 um2.
No device sees more than vdd across it, so the transient is safe.
A 10 us fall gives 0.42 V for about 10 us, at a tenth of the current.
