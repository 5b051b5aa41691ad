# A pull-up boost alone did not shorten the kickback recovery

The second nFET-driver op-amp added a boost: a driver unit copies the driver current against one bias unit, and when the driver current falls below about a third of its value an inverter closes a switch that passes a limiter's current into out.
In the kickback bench at tt vout was 92 mV away 3 us after the sample instead of 475 mV, but the worst case still took 198 us (60 C battery, capacitor reset to vss), and 192 us at ff_hot.

Cause: the slow part was the error left on Cf, not the slewing. vout and the summing node still moved 0.72 V while the sampling switch was closed, which the boost cannot prevent, and the Cf error of about 1 mV at 80 us then decayed with the string's 160 us.

Fix: a reservoir of 4.4 pF (three cap_mim_m3_1 units) from out to vss takes most of the kick, so vout and the summing node move about 0.34 V, and the Cf error falls under 0.2 mV.
With it the worst recovery is 54 us at tt, 68 us at ss_cold and 41 us at ff_hot (kickback bench).

The reservoir loads the loop: with Rz at 22 segments the phase margin fell to 58.2 degrees at tt (gain code -32, vd = +250 mV), and Rz at 34 segments gave 63.3 degrees but 68 us of recovery at tt. 28 segments give 60.8 to 61.0 degrees at the three corners.
A fourth tail unit (more gm and slew in the first stage) gave 51 us but 56.3 degrees, and a fourth reservoir unit 66 us (with a longer limiter), so neither was kept.
Without the boost, with the reservoir, the worst case took 137 us at tt.
The runs were scratch copies of the kickback and loop benches at tt, ss_cold and ff_hot with the op-amp replaced.
